* Top level of the third-order modulator sdm3: sdm's quantizer, DAC, bias and calibration around the
* third-order loop filter, and the overload reset's logic.

.include loopfilter3.spice
.include calibration.spice

.subckt sdm3 vdd vss inp inn vcm vrefp vrefn clk rst_n cal out t4 t3 t2 t1 t0 done ovl

* LOOP
* Each op-amp has a bias cell of its own: the cell sources one op-amp's 10 uA into its diode.
xloop inp inn dacp dacn dbp dbn outp outn qp qn rst rstb t4 t3 t2 t1 t0 vcm ibias1 ibias2 vdd vss loopfilter3
xquant qp qn clk dec decb vdd vss comparator
* Two DACs of the same cell on the same decision and clock. xdac drives Rd1 and Ri2 (dacp, dacn)
* and gives the bitstream; xdacb drives the bypass Rb alone (dbp, dbn), so that the current from the
* resonator's output through Rq-Rb flows in switches of its own and makes no voltage at Rd1's node,
* which fed it back into the integrator (design failure note, the DAC node's feedback around sdm3's
* integrator). xdacb's bit output outb is unused and carries the load of xdac's out pin, so that
* both cells' gate lines switch alike.
xdac dec decb clk vrefp vrefn dacp dacn out vdd vss dac
xdacb dec decb clk vrefp vrefn dbp dbn outb vdd vss dac
xbias1 vdd vss ibias1 bias
xbias2 vdd vss ibias2 bias

* CALIBRATION
* sdm's replica, bank and comparator (levels/calibration.spice); one code sets every bank.
xcal vcm vdd vss charge reset cal_clk comp t4 t3 t2 t1 t0 calibration_analog

* LOGIC
* rtl/sdm3_logic.sv, the calibration search and the overload reset, the module that the flow
* builds, in one co-simulation (rtl/sdm3_logic_cosim.sv): Icarus runs one simulation a process. Packed as
* [clk rst_n cal comp bit] in and [trim[4:0] charge reset cal_clk done ovl] out. The bridges stand
* for the registers' input threshold and clock to output; every pin passes a standard cell. The
* bit is the DAC's output, stable on the rising edge (it changes half a period after it).
aadc [clk_l rst_n_l cal_l comp_l bit_l] [d_clk d_rst_n d_cal d_comp d_bit] logic_in
alogic [d_clk d_rst_n d_cal d_comp d_bit] [d_t4 d_t3 d_t2 d_t1 d_t0 d_charge d_reset d_cal_clk d_done d_ovl] sdm3_logic
adac [d_t4 d_t3 d_t2 d_t1 d_t0 d_charge d_reset d_cal_clk d_done d_ovl] [t4_l t3_l t2_l t1_l t0_l charge_l reset_l cal_clk_l done_l ovl_l] logic_out

.model logic_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=50p fall_delay=50p
.model sdm3_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/sdm3_logic.vvp"] delay=150p
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} input_load=1.5f t_rise=100p t_fall=100p

* INPUT BUFFERS
xbuf_clk clk vss vss vdd vdd clk_l sky130_fd_sc_hd__buf_1
xbuf_rst_n rst_n vss vss vdd vdd rst_n_l sky130_fd_sc_hd__buf_1
xbuf_cal cal vss vss vdd vdd cal_l sky130_fd_sc_hd__buf_1
xbuf_comp comp vss vss vdd vdd comp_l sky130_fd_sc_hd__buf_1
xbuf_bit out vss vss vdd vdd bit_l sky130_fd_sc_hd__buf_1

* OUTPUT BUFFERS
* The trim lines reach eleven banks of 18.7 units in all (sdm: eleven of 22.6), so sdm's drives,
* sized for 22.6 units, keep their edges.
xbuf_t4 t4_l vss vss vdd vdd t4 sky130_fd_sc_hd__buf_4
xbuf_t3 t3_l vss vss vdd vdd t3 sky130_fd_sc_hd__buf_2
xbuf_t2 t2_l vss vss vdd vdd t2 sky130_fd_sc_hd__buf_1
xbuf_t1 t1_l vss vss vdd vdd t1 sky130_fd_sc_hd__buf_1
xbuf_t0 t0_l vss vss vdd vdd t0 sky130_fd_sc_hd__buf_1
xbuf_charge charge_l vss vss vdd vdd charge sky130_fd_sc_hd__buf_1
xbuf_reset reset_l vss vss vdd vdd reset sky130_fd_sc_hd__buf_1
xbuf_cal_clk cal_clk_l vss vss vdd vdd cal_clk sky130_fd_sc_hd__buf_2
xbuf_done done_l vss vss vdd vdd done sky130_fd_sc_hd__buf_2
* rst reaches the six NMOS gates (8/0.15 um, about 80 fF with overlap) and 30 fF of wire; rstb the
* six PMOS gates (16/0.35 um, about 330 fF) and 30 fF: a buf_2 on the lighter line and an inv_4 on
* the heavier. Measured at ss_cold in a copy of the modulator3 bench cut to 420 clocks (five pulses),
* 10 to 90%: rst rises in 0.81 to 0.85 ns and falls in 0.25 ns, rstb falls in 0.19 to 0.24 ns and
* rises in 0.58 ns, each under 3% of the 2-clock pulse. The pin ovl is the same line, buffered for
* the readback.
xbuf_rst ovl_l vss vss vdd vdd rst sky130_fd_sc_hd__buf_2
xinv_rstb ovl_l vss vss vdd vdd rstb sky130_fd_sc_hd__inv_4
xbuf_ovl ovl_l vss vss vdd vdd ovl sky130_fd_sc_hd__buf_1

* WIRE LOADS
* Trim lines run past eleven banks, as sdm's; the clock reaches the quantizer, both DACs
* and the logic; dec and decb run from the quantizer to both DACs, side by side (about 15 fF each).
xw_t4 t4 vss sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7
xw_t3 t3 vss sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7
xw_t2 t2 vss sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7
xw_t1 t1 vss sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7
xw_t0 t0 vss sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7
xw_clk clk vss sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7
xw_dec dec vss sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
xw_decb decb vss sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
* the bypass DAC's unused bit: the modulator bench's pin load on out (2 x 2 um)
xw_outb outb vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xw_ibias1 ibias1 vss sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xw_ibias2 ibias2 vss sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xw_bit_l bit_l vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xw_ovl_l ovl_l vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
.ends sdm3
