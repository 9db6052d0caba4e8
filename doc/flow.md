# Calibration logic: place, route and timing

The search logic (rtl/cal_sar.sv) goes through the stock OpenROAD flow scripts on sky130hd, and is then timed on its routed layout at two Liberty corners. `make flow` runs it; the sign-off bench `flow` runs the same script, flow/run.sh.

## What the script does

1. Runs the flow from scratch into build/flow (WORK_HOME), with flow/cal_sar/config.mk and flow/cal_sar/constraint.sdc. Yosys reads the SystemVerilog through read_slang (SYNTH_HDL_FRONTEND = slang). The flow repairs both corners (CORNERS = slow fast) with a 0.1 ns hold margin, on at most four cores.
2. Times 6_final.odb in one OpenROAD session per corner (flow/time.tcl), so that no latency mixes the two views:

   | corner | Liberty | parasitics |
   |---|---|---|
   | slow | sky130_fd_sc_hd ss, -40 C, 1.60 V (the kit's only ss view at 1.60 V) | OpenRCX, sky130A max rules (calibre) |
   | fast | sky130_fd_sc_hd ff, -40 C, 1.95 V | OpenRCX, sky130A min rules (calibre) |

   Each session reads the committed SDC, propagates the clocks, derates cells and nets by 5% (early 0.95, late 1.05), and writes its paths to build/flow/timing/CORNER.rpt.
3. Prints the worst setup and hold slack of both corners and the detailed router's violation count (flow/figures.py). The count is the router's own metric, and must equal the entries of its DRC report. A failed flow or timing run, a missing report, an unparsed line or an infinite slack (no constrained path) stops the script with no figure.

## Constraints

- clk at 31.25 ns, 0.2 ns uncertainty. Inputs (rst_n, cal, comp) from a buf_2, 6.25 ns late at most and 1 ns at least; outputs loaded with 50 fF (gates of the trim switches and their wires), 6.25 ns budget.
- cal_clk is a forwarded clock: a combinational generated clock on its port, with no output delay. The comparator that it clocks returns comp one clock later, which the input delay of comp covers.
- The AND that gates cal_clk gets explicit data checks in flow/time.tcl: its enable must settle before the rising edge of clk at the gate and hold past the falling one. OpenSTA infers no gating check on a gate that drives a port rather than a register, so without these the enable would go untimed.
- rst_n is timed as a synchronous input (recovery and removal). The RTL does not synchronise its release; the block that drives it must release it in step with clk.

## Figures

Run: `signoff sim signoff/sdm.toml flow` in this branch, routed layout, parasitics extracted by OpenRCX from the routed database. Wall time of the bench 1 min 48 s on four cores (flow/run.sh alone: 1 min 10 s).

| figure | slow | fast | reported (worst) | limit |
|---|---|---|---|---|
| setup slack | 8.63 ns | 8.95 ns | 8.6305 ns | ≥ 0 |
| hold slack | 0.112 ns | 0.081 ns | 0.0809 ns | ≥ 0 |
| detailed-route violations | | | 0 | 0 |

- Worst setup at slow: rst_n's recovery at the falling-edge enable register (half a period after the 6.25 ns input budget). Worst hold: at slow, cal into its synchroniser; at fast, the enable at the clock gate (0.08 ns, after the 0.2 ns uncertainty).
- 186 cells (29 registers, 80 logic cells, 12 clock buffers, 19 repair buffers, 46 taps), 1775 um² of cells; die 70 × 70 um (4900 um²), core 3363 um², 53% used. The die carries two straps of the platform's met4 and met5 grid.
- The router needed four passes (66, 10, 26, 0 violations).

![routed block](plots/cal_sar_layout.png)

The picture comes from the last flow run, by `make flow-plot` (flow/plot_layout.py, KLayout).

## Not done

- No gate-level simulation of the routed netlist and no equivalence check against the RTL.
- No DRC or LVS of the GDS outside the flow; the router's count is the only layout check here.
