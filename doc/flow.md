# Logic: place, route and timing

The logic goes through the stock OpenROAD flow scripts on sky130hd, and is then timed on its routed layout at two Liberty corners. There are two designs, each a folder under flow/ with its config.mk and constraint.sdc: cal_sar, the calibration search of sdm (rtl/cal_sar.sv), and sdm3_logic, the calibration search and the overload reset of the third-order variant sdm3 (section sdm3's logic below). flow/run.sh takes the design as its argument (cal_sar when none is given). `make flow` and sdm's sign-off bench `flow` run cal_sar; `make flow-sdm3` and sdm3's bench `logic_flow` run sdm3_logic.

## What the script does

1. Runs the flow from scratch into build/flow/DESIGN (WORK_HOME), with flow/DESIGN/config.mk (which includes the settings that both designs share, flow/sky130hd.mk) and flow/DESIGN/constraint.sdc, so that the two designs can run side by side. Yosys reads the SystemVerilog through read_slang (SYNTH_HDL_FRONTEND = slang). The flow repairs both corners (CORNERS = slow fast) with a 0.1 ns hold margin, on at most four cores.
2. Times 6_final.odb in one OpenROAD session per corner (flow/time.tcl), so that no latency mixes the two views:

   | corner | Liberty | parasitics |
   |---|---|---|
   | slow | sky130_fd_sc_hd ss, -40 C, 1.60 V (the kit's only ss view at 1.60 V) | OpenRCX, sky130A max rules (calibre) |
   | fast | sky130_fd_sc_hd ff, -40 C, 1.95 V | OpenRCX, sky130A min rules (calibre) |

   Each session reads the committed SDC, propagates the clocks, derates cells and nets by 5% (early 0.95, late 1.05), and writes its paths to build/flow/DESIGN/timing/CORNER.rpt.
3. Prints the worst setup and hold slack of both corners and the detailed router's violation count (flow/figures.py). The count is the router's own metric, and must equal the entries of its DRC report. A failed flow or timing run, a missing report, an unparsed line or an infinite slack (no constrained path) stops the script with no figure.

## Constraints of cal_sar

- clk at 31.25 ns, 0.2 ns uncertainty. Inputs (rst_n, cal, comp) from a buf_2, 6.25 ns late at most and 1 ns at least; outputs loaded with 50 fF (gates of the trim switches and their wires), 6.25 ns budget.
- cal_clk is a forwarded clock: a combinational generated clock on its port, with no output delay. The comparator that it clocks returns comp one clock later, which the input delay of comp covers.
- The AND that gates cal_clk gets explicit data checks in flow/time.tcl: its enable must settle before the rising edge of clk at the gate and hold past the falling one. OpenSTA infers no gating check on a gate that drives a port rather than a register, so without these the enable would go untimed. The script finds the enable as the one net named clock_enable or *.clock_enable (search.clock_enable once sdm3_logic is flattened), and stops if it finds none or more than one.
- rst_n is timed as a synchronous input (recovery and removal). The RTL does not synchronise its release; the block that drives it must release it in step with clk.

## Figures of cal_sar

Run: `signoff sim signoff/sdm.toml flow` in this branch, routed layout, parasitics extracted by OpenRCX from the routed database. Wall time of the bench 1 min 48 s on four cores (flow/run.sh alone: 1 min 10 s).

| figure | slow | fast | reported (worst) | limit |
|---|---|---|---|---|
| setup slack | 8.63 ns | 8.95 ns | 8.6305 ns | ≥ 0 |
| hold slack | 0.112 ns | 0.081 ns | 0.0809 ns | ≥ 0 |
| detailed-route violations | | | 0 | 0 |

- Worst setup at slow: rst_n's recovery at the falling-edge enable register (half a period after the 6.25 ns input budget). Worst hold: at slow, cal into its synchroniser; at fast, the enable at the clock gate (0.08 ns, after the 0.2 ns uncertainty).
- 186 cells (29 registers, 80 logic cells, 12 clock buffers, 19 repair buffers, 46 taps), 1775 um² of cells; die 70 × 70 um (4900 um²), core 3363 um², 53% used. The die carries two straps of the platform's met4 and met5 grid.
- The router needed four passes (66, 10, 26, 0 violations).
- The same bench on revision 1baaa69, after flow/run.sh took its design argument, time.tcl its net search and the two designs' shared settings moved to flow/sky130hd.mk, gave the same three figures (setup 8.6305 ns, hold 0.0809 ns, 0 violations) in 1 min 55 s.

![routed block](plots/cal_sar_layout.png)

The picture comes from the last flow run, by `make flow-plot` (flow/plot_layout.py, KLayout).

## sdm3's logic

sdm3_logic (rtl/sdm3_logic.sv) holds the calibration search, unchanged, and the overload reset (rtl/ovl_reset.sv) on one clock and one rst_n.

### The overload reset

On each rising edge of clk, ovl_reset samples the modulator's output bit and counts the equal bits in a row. On the edge that samples the 16th equal bit, ovl rises, and it stays high for exactly 2 clocks, closing the switches across Cint and the resonator capacitors (architecture, Third-order variant, Overload: a stable loop's longest run is 13 at −2.5 dBFS and 15 at −2.25 dBFS, a runaway's about 40). The two bits sampled while ovl is high come from a loop held in reset and are not counted; the count starts from zero with the first bit after the pulse, so a constant bitstream pulses ovl every 18 clocks. rst_n, asserted asynchronously as in cal_sar, clears the count and holds ovl low. Its registers: the last bit, a 4-bit run count, ovl and one bit that holds ovl for its second clock.

sdm3's transient runs the overload reset inside sdm3_logic, packed for ngspice's d_cosim by rtl/sdm3_logic_cosim.sv and compiled into build/cosim/sdm3_logic.vvp, since Icarus runs one simulation a process. A wrapper of the overload reset alone, which an earlier top level used, was removed when sdm3_logic took its place.

### Its bench

tests/rtl/ovl_reset_tb.sv (sdm3's bench `ovl_logic`, Icarus, `make ovl-reset-test`) drives 8157 clocks and computes the expected ovl after every rising edge from the whole stimulus with a reference of its own: the 16th bit of a run that begins no earlier than the first bit after a reset or the third after an overload edge. Directed runs: 40 alternating bits; runs of 15, 16, 17 and 40 equal bits of each value; back-to-back runs (16 ones then 16 zeros, 16 then 18, 15 then 16, 18 then 16); a reset in the middle of a run; a reset in the first and in the second clock of a pulse. The reference's 18 pulses over the directed runs are checked against a count made by hand, so a reference that drifts with the design is caught. Then about 8000 clocks of random runs of 1 to 24 bits from a fixed-seed LFSR, with a reset about every 60 runs. ovl is compared with the reference half a period after each rising edge, checked low 1 ns after rst_n falls (asynchronous), and counted as an unknown output whenever it is neither 0 nor 1, in reset and at every clock.

Run: `signoff sim signoff/sdm3.toml ovl_logic --corner tt` on revision 1baaa69, RTL in Icarus: 8157 clocks, 240 pulses, failures = 0, unknown_outputs = 0, in about 1 s.

The planted fault tests/faults/ovl_run_length.patch makes ovl rise on the 15th equal bit. Applied by hand to a copy of revision 1baaa69 and built with the bench, the bench gave failures = 577 and unknown_outputs = 0, and `signoff sim signoff/sdm3.toml ovl_logic --corner tt` in that copy missed the row ovl_reset_bench. The fault's build now remakes build/cosim/sdm3_logic.vvp, the logic that sdm3's transient runs, and the bench.

### Constraints of sdm3_logic

cal_sar's, with one input and one output more:

- bitstream is the modulator's output bit, the DAC's retimed q, which changes after the falling edge of clk by the DAC's clock to output (0.255 to 0.401 ns over the corners, 0.5 ns by its specification). It arrives by T/2 + 1 ns (16.625 ns) at most. Its earliest change, 0.5 ns after the rising edge, also covers a bit taken from the quantizer's SR latch, whose fastest decision is 0.79 ns (100 mV at ff_hot).
- ovl drives the gates of the reset switches behind buffers, like the trim lines: 50 fF and a 6.25 ns budget.
- Die 80 × 80 um (core 4692 um²), since cal_sar's 70 um die held 53% and the overload reset adds seven registers; it keeps two straps of each of the platform's met4 and met5.

### Figures of sdm3_logic

Run: `signoff sim signoff/sdm3.toml logic_flow --corner tt` on revision 1baaa69, routed layout, parasitics extracted by OpenRCX from the routed database. Wall time of the bench 2 min 4 s on four cores.

| figure | slow | fast | reported (worst) | limit |
|---|---|---|---|---|
| setup slack | 9.01 ns | 9.07 ns | 9.0079 ns | ≥ 0 |
| hold slack | 0.191 ns | 0.082 ns | 0.0820 ns | ≥ 0 |
| detailed-route violations | | | 0 | 0 |

- Worst setup at both corners: rst_n's recovery at the search's falling-edge enable register, as in cal_sar. The overload reset's worst setup path runs from bitstream, which arrives half a period late, to pulse_left: 11.69 ns at slow. Worst hold at fast: the gate of cal_clk, 0.082 ns after the 0.2 ns uncertainty, then the search's register-to-register loops (trim[1], 0.087 ns).
- 222 cells (36 registers, 91 logic cells, 9 inverters, 11 clock buffers, 21 repair buffers, 54 taps), 2042 um² of cells, 44% of the core.
- The router needed four passes (65, 7, 12, 0 violations).

![routed sdm3_logic](plots/sdm3_logic_layout.png)

The picture comes from the flow run above, by `make flow-plot-sdm3`.

## Not done

- For either design: no gate-level simulation of the routed netlist and no equivalence check against the RTL.
- No DRC or LVS of the GDS outside the flow; the router's count is the only layout check here.
