* Top level of the modulator.

.include loopfilter.spice
.include calibration.spice

.subckt sdm vdd vss inp inn vcm vrefp vrefn clk rst_n cal out t4 t3 t2 t1 t0 done

* LOOP
xloop inp inn dacp dacn outp outn qp qn t4 t3 t2 t1 t0 vcm ibias vdd vss loopfilter
xquant qp qn clk dec decb vdd vss comparator
xdac dec decb clk vrefp vrefn dacp dacn out vdd vss dac
xbias vdd vss ibias bias

* CALIBRATION
xcal clk rst_n cal vcm vdd vss t4 t3 t2 t1 t0 done calibration

* WIRE LOADS
* Trim lines run past eleven banks; the clock reaches the quantizer, the DAC and the logic.
xw_t4 t4 vss sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7
xw_t3 t3 vss sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7
xw_t2 t2 vss sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7
xw_t1 t1 vss sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7
xw_t0 t0 vss sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7
xw_clk clk vss sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7
xw_dec dec vss sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xw_decb decb vss sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xw_ibias ibias vss sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
.ends sdm
