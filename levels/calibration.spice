* Replica RC, its trim bank, the calibration comparator and the search logic in d_cosim.

* REPLICA BANK
* Base = loop C1 base (1868 fF) - half a unit (28 fF), so the keep-while-passed search
* rounds to the nearest code, - the replica node's own load (74 fF: comparator input,
* R_rep's distributed capacitance, reset drain, wire; fitted from the search transient
* at tt) + the loop's own excess at code 12 (56 fF: finite GBW and the network's
* parasitics; from the resonance at tt) = 1821 fF. The tap stays at 37/68, since one
* unit of it moves f0 by 4%, and the excess scales with the MIM unit over corners,
* which a base corrects and a tap does not.
.subckt replica_bank a b t4 t3 t2 t1 t0 vss
xbank a b t4 t3 t2 t1 t0 vss trim_bank s=1 wb=30.03 lb=30.03
.ends replica_bank

* ANALOG PART
.subckt calibration_analog vcm vdd vss charge reset cal_clk comp t4 t3 t2 t1 t0
xreplica vdd vss vcm charge reset cap vth replica
xbank cap vcm t4 t3 t2 t1 t0 vss replica_bank
xcomparator cap vth cal_clk comp comp_b vdd vss comparator

* WIRE LOADS
* The cap and vth routes are drawn alike, so they load the comparator's inputs equally.
xw_cap cap vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xw_vth vth vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xw_charge charge vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xw_reset reset vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xw_cal_clk cal_clk vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xw_comp comp vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xw_comp_b comp_b vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
.ends calibration_analog

.subckt calibration clk rst_n cal vcm vdd vss t4 t3 t2 t1 t0 done
xanalog vcm vdd vss charge reset cal_clk comp t4 t3 t2 t1 t0 calibration_analog

* SEARCH LOGIC
* Inputs and outputs are packed as in cal_sar_cosim: clk rst_n cal comp, and
* trim[4:0] charge reset cal_clk done. The bridges stand for the registers' own
* input threshold and clock to output; every pin passes a standard cell.
aadc [clk_l rst_n_l cal_l comp_l] [d_clk d_rst_n d_cal d_comp] logic_in
aspice_logic [d_clk d_rst_n d_cal d_comp] [d_t4 d_t3 d_t2 d_t1 d_t0 d_charge d_reset d_cal_clk d_done] cal_sar
adac [d_t4 d_t3 d_t2 d_t1 d_t0 d_charge d_reset d_cal_clk d_done] [t4_l t3_l t2_l t1_l t0_l charge_l reset_l cal_clk_l done_l] logic_out

.model logic_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=50p fall_delay=50p
.model cal_sar d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/cal_sar.vvp"] delay=150p
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} input_load=1.5f t_rise=100p t_fall=100p

* INPUT BUFFERS
xbuf_clk clk vss vss vdd vdd clk_l sky130_fd_sc_hd__buf_1
xbuf_rst_n rst_n vss vss vdd vdd rst_n_l sky130_fd_sc_hd__buf_1
xbuf_cal cal vss vss vdd vdd cal_l sky130_fd_sc_hd__buf_1
xbuf_comp comp vss vss vdd vdd comp_l sky130_fd_sc_hd__buf_1

* OUTPUT BUFFERS
* Each trim line reaches the switch gates of eleven banks: 22.6 units of 0.75 um at
* l = 0.5 per code step, about 620 fF of 3.3 V gate on t4. Drive is scaled so that
* every line rises 10 to 90% in under 4 ns at tt (2.5 ns on t4), far inside the two
* clocks of a trial's discharge.
xbuf_t4 t4_l vss vss vdd vdd t4 sky130_fd_sc_hd__buf_4
xbuf_t3 t3_l vss vss vdd vdd t3 sky130_fd_sc_hd__buf_2
xbuf_t2 t2_l vss vss vdd vdd t2 sky130_fd_sc_hd__buf_1
xbuf_t1 t1_l vss vss vdd vdd t1 sky130_fd_sc_hd__buf_1
xbuf_t0 t0_l vss vss vdd vdd t0 sky130_fd_sc_hd__buf_1
* charge and reset each drive one small gate in the replica
xbuf_charge charge_l vss vss vdd vdd charge sky130_fd_sc_hd__buf_1
xbuf_reset reset_l vss vss vdd vdd reset sky130_fd_sc_hd__buf_1
* the comparator's clock inverter and the done pin want sharp edges
xbuf_cal_clk cal_clk_l vss vss vdd vdd cal_clk sky130_fd_sc_hd__buf_2
xbuf_done done_l vss vss vdd vdd done sky130_fd_sc_hd__buf_2

.ends calibration
