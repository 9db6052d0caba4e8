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
xw_cal_clk cal_clk vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xw_comp comp vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xw_comp_b comp_b vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
.ends calibration_analog

.subckt calibration clk rst_n cal vcm vdd vss t4 t3 t2 t1 t0 done
xanalog vcm vdd vss charge reset cal_clk comp t4 t3 t2 t1 t0 calibration_analog

* SEARCH LOGIC
* Inputs and outputs are packed as in cal_sar_cosim: clk rst_n cal comp, and
* trim[4:0] charge reset cal_clk done. The delays stand for an input buffer and a
* register's clock to output.
aadc [clk rst_n cal comp] [d_clk d_rst_n d_cal d_comp] logic_in
aspice_logic [d_clk d_rst_n d_cal d_comp] [d_t4 d_t3 d_t2 d_t1 d_t0 d_charge d_reset d_cal_clk d_done] cal_sar
adac [d_t4 d_t3 d_t2 d_t1 d_t0 d_charge d_reset d_cal_clk d_done] [t4 t3 t2 t1 t0 charge reset cal_clk done] logic_out

.model logic_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=50p fall_delay=50p
.model cal_sar d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/cal_sar.vvp"] delay=150p
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} input_load=1.5f t_rise=100p t_fall=100p

.ends calibration
