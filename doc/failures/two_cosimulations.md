# Two logic co-simulations in one transient

## What failed

sdm3's first top level connected the overload reset (build/cosim/ovl_reset.vvp) beside the calibration's search (build/cosim/cal_sar.vvp, inside sdm's calibration level), each in a d_cosim of its own under Icarus. The 64-clock pilot at ss_cold stopped at its start: ngspice printed "This VVP simulation has already run and can not be reused" and "mismatched XSPICE/co-simulator input counts: 3/0" for the overload logic.

## Cause

Icarus's simulation library runs one simulation a process, so a second d_cosim under "ivlng" in the same ngspice session gets no model. The overload logic built as a Verilator library through ngspice's vlnggen ran alone (ovl rose on the 16th equal bit and fell 2 clocks later), but beside the Icarus search ngspice crashed with a segmentation fault at the start of the transient, whichever instance came first in the netlist and with the library linked -Bsymbolic.

## Fix

sdm3's transient holds one co-simulation: rtl/sdm3_logic_cosim.sv wraps sdm3_logic (rtl/sdm3_logic.sv, which instantiates cal_sar and ovl_reset) and packs their ports as [clk rst_n cal comp bit] and [trim[4:0] charge reset cal_clk done ovl] (built by make build as build/cosim/sdm3_logic.vvp). levels/sdm3.spice takes the calibration's analog part (calibration_analog) from sdm's level and gives the logic its bridges and standard-cell buffers there, those of the search as in sdm.
