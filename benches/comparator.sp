comparator and dac: decision time, retimed DAC edges, switch resistance

* The bypass resistor Rb ends at vcm here instead of at the comparator inputs, so the
* overdrive at the comparator is set by the input sources alone.

.include ../levels/loopfilter.spice

.param period = 31.25n

* SUPPLIES
Vdd_comp vdd_comp 0 {vdd}
Vdd_dac vdd_dac 0 {vdd}
Vvcm vcm 0 {vcm}
Vrefp_src vrefp_src 0 {vcm + vref}
Vrefn_src vrefn_src 0 {vcm - vref}
Rrefp vrefp_src vrefp 10
Rrefn vrefn_src vrefn 10

* CLOCK
* First rising edge at 5 ns; each falling edge is half a period after a rising one.
Vclk clk_src 0 PULSE(0 {vdd} 5n 100p 100p 15.525n {period})
Rclk clk_src clk 100
XCclk clk 0 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5  $ clock wire to both cells

* INPUTS
* Differential overdrive per rising edge: -100m, +1m, -1m, +10m, -10m, +100m, -100m.
* Each value is set at the falling edge before its rising edge.
Vin_cm in_cm 0 {vcm}
Vin_p in_p_src in_cm PWL(0 -50m 20.6n -50m 20.7n 0.5m 51.85n 0.5m 51.95n -0.5m 83.1n -0.5m 83.2n 5m
+ 114.35n 5m 114.45n -5m 145.6n -5m 145.7n 50m 176.85n 50m 176.95n -50m 208.1n -50m 208.2n 0.5m)
Vin_n in_n_src in_cm PWL(0 50m 20.6n 50m 20.7n -0.5m 51.85n -0.5m 51.95n 0.5m 83.1n 0.5m 83.2n -5m
+ 114.35n -5m 114.45n 5m 145.6n 5m 145.7n -50m 176.85n -50m 176.95n 50m 208.1n 50m 208.2n -0.5m)
XRin_p in_p_src inp 0 sky130_fd_pr__res_high_po w=1 l=31  $ 10 kOhm, as the loop's Rq
XRin_n in_n_src inn 0 sky130_fd_pr__res_high_po w=1 l=31
XCinp inp 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1  $ input wires
XCinn inn 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1

* COMPARATOR
Xcomp inp inn clk q qn vdd_comp 0 comparator
XCq q 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1  $ wire to the dac
XCqn qn 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1

* DAC AND ITS NETWORK
* Every node of the loop filter network but the DAC's is held at vcm, as the op-amp holds its
* virtual grounds. Trim code 12 is the nominal one.
Xdac q qn clk vrefp vrefn outp outn bit vdd_dac 0 dac
Xnet vcm vcm outp outn vcm vcm vcm vcm vcm vcm 0 trim_high trim_high 0 0 0 lf_network
Vtrim trim_source 0 {vdd}
Rtrim trim_source trim_high 1k

* KNOWN START
* q = 0 and both flip-flops holding d = 0
.ic v(q)=0 v(qn)={vdd} v(xdac.xflop_p.master_in)={vdd} v(xdac.xflop_p.slave_in)=0
+ v(xdac.xflop_n.master_in)=0 v(xdac.xflop_n.slave_in)={vdd}

.options method=gear
.tran 5p 215n
.save v(clk) v(q) v(qn) v(outp) v(outn) v(vrefp) v(vrefn) i(vdd_comp) i(vdd_dac) i(vrefp_src) i(vrefn_src)

* DECISION TIME
* Each decision is done when the later of q and qn crosses vdd/2.
.meas tran clk_rise1 when v(clk)='vdd/2' rise=2
.meas tran clk_rise2 when v(clk)='vdd/2' rise=3
.meas tran clk_rise3 when v(clk)='vdd/2' rise=4
.meas tran clk_rise4 when v(clk)='vdd/2' rise=5
.meas tran clk_rise5 when v(clk)='vdd/2' rise=6
.meas tran clk_rise6 when v(clk)='vdd/2' rise=7
.meas tran q_up1 when v(q)='vdd/2' rise=1 td=36n
.meas tran qn_down1 when v(qn)='vdd/2' fall=1 td=36n
.meas tran q_down2 when v(q)='vdd/2' fall=1 td=67n
.meas tran qn_up2 when v(qn)='vdd/2' rise=1 td=67n
.meas tran q_up3 when v(q)='vdd/2' rise=1 td=98n
.meas tran qn_down3 when v(qn)='vdd/2' fall=1 td=98n
.meas tran q_down4 when v(q)='vdd/2' fall=1 td=130n
.meas tran qn_up4 when v(qn)='vdd/2' rise=1 td=130n
.meas tran q_up5 when v(q)='vdd/2' rise=1 td=161n
.meas tran qn_down5 when v(qn)='vdd/2' fall=1 td=161n
.meas tran q_down6 when v(q)='vdd/2' fall=1 td=192n
.meas tran qn_up6 when v(qn)='vdd/2' rise=1 td=192n
.meas tran delay_pos_1mv param='max(q_up1, qn_down1) - clk_rise1'
.meas tran delay_neg_1mv param='max(q_down2, qn_up2) - clk_rise2'
.meas tran delay_pos_10mv param='max(q_up3, qn_down3) - clk_rise3'
.meas tran delay_neg_10mv param='max(q_down4, qn_up4) - clk_rise4'
.meas tran delay_pos_100mv param='max(q_up5, qn_down5) - clk_rise5'
.meas tran delay_neg_100mv param='max(q_down6, qn_up6) - clk_rise6'
.meas tran delay_ns param='max(delay_pos_1mv, delay_neg_1mv) * 1e9'
.meas tran delay_10mv_ns param='max(delay_pos_10mv, delay_neg_10mv) * 1e9'
.meas tran delay_100mv_ns param='max(delay_pos_100mv, delay_neg_100mv) * 1e9'

* DECISIONS
* q 10 ns after each of the six edges against the sign of its overdrive: +1, -1, +10, -10, +100, -100 mV.
.meas tran q_held1 find v(q) at=46.25n
.meas tran q_held2 find v(q) at=77.5n
.meas tran q_held3 find v(q) at=108.75n
.meas tran q_held4 find v(q) at=140n
.meas tran q_held5 find v(q) at=171.25n
.meas tran q_held6 find v(q) at=202.5n
.meas tran wrong_high param='(q_held1 < vdd/2) + (q_held3 < vdd/2) + (q_held5 < vdd/2)'
.meas tran wrong_low param='(q_held2 > vdd/2) + (q_held4 > vdd/2) + (q_held6 > vdd/2)'
.meas tran wrong_decisions param='wrong_high + wrong_low'

* DAC EDGES
* The edge is the crossing of outp and outn, timed from the falling clock edge at the dac pin.
.meas tran clk_fall1 when v(clk)='vdd/2' fall=2
.meas tran clk_fall2 when v(clk)='vdd/2' fall=3
.meas tran clk_fall3 when v(clk)='vdd/2' fall=4
.meas tran clk_fall4 when v(clk)='vdd/2' fall=5
.meas tran clk_fall5 when v(clk)='vdd/2' fall=6
.meas tran clk_fall6 when v(clk)='vdd/2' fall=7
.meas tran cross1 when v(outp)=v(outn) cross=1 td=51n
.meas tran cross2 when v(outp)=v(outn) cross=1 td=82n
.meas tran cross3 when v(outp)=v(outn) cross=1 td=114n
.meas tran cross4 when v(outp)=v(outn) cross=1 td=145n
.meas tran cross5 when v(outp)=v(outn) cross=1 td=176n
.meas tran cross6 when v(outp)=v(outn) cross=1 td=207n
.meas tran edge1 param='cross1 - clk_fall1'
.meas tran edge2 param='cross2 - clk_fall2'
.meas tran edge3 param='cross3 - clk_fall3'
.meas tran edge4 param='cross4 - clk_fall4'
.meas tran edge5 param='cross5 - clk_fall5'
.meas tran edge6 param='cross6 - clk_fall6'
.meas tran dac_edge_1mv_ns param='max(edge1, edge2) * 1e9'
.meas tran dac_edge_10mv_ns param='max(edge3, edge4) * 1e9'
.meas tran dac_edge_100mv_ns param='max(edge5, edge6) * 1e9'
* Spread over all six edges, so a rise against fall difference counts too
.meas tran edge_latest param='max(max(max(edge1, edge2), max(edge3, edge4)), max(edge5, edge6))'
.meas tran edge_earliest param='min(min(min(edge1, edge2), min(edge3, edge4)), min(edge5, edge6))'
.meas tran dac_edge_spread_ps param='(edge_latest - edge_earliest) * 1e12'

* P/N SKEW
* outp against outn, each at vcm, on every transition
.meas tran outp_mid1 when v(outp)='vcm' cross=1 td=51n
.meas tran outn_mid1 when v(outn)='vcm' cross=1 td=51n
.meas tran outp_mid2 when v(outp)='vcm' cross=1 td=82n
.meas tran outn_mid2 when v(outn)='vcm' cross=1 td=82n
.meas tran outp_mid3 when v(outp)='vcm' cross=1 td=114n
.meas tran outn_mid3 when v(outn)='vcm' cross=1 td=114n
.meas tran outp_mid4 when v(outp)='vcm' cross=1 td=145n
.meas tran outn_mid4 when v(outn)='vcm' cross=1 td=145n
.meas tran outp_mid5 when v(outp)='vcm' cross=1 td=176n
.meas tran outn_mid5 when v(outn)='vcm' cross=1 td=176n
.meas tran outp_mid6 when v(outp)='vcm' cross=1 td=207n
.meas tran outn_mid6 when v(outn)='vcm' cross=1 td=207n
.meas tran skew_odd param='max(max(abs(outp_mid1 - outn_mid1), abs(outp_mid3 - outn_mid3)), abs(outp_mid5 - outn_mid5))'
.meas tran skew_even param='max(max(abs(outp_mid2 - outn_mid2), abs(outp_mid4 - outn_mid4)), abs(outp_mid6 - outn_mid6))'
.meas tran dac_skew_ps param='max(skew_odd, skew_even) * 1e12'

* SWITCH RESISTANCE
* Late in the period after the +100 mV decision: outp on vrefp, outn on vrefn.
.meas tran refp_pin find v(vrefp) at=206n
.meas tran refn_pin find v(vrefn) at=206n
.meas tran outp_high find v(outp) at=206n
.meas tran outn_low find v(outn) at=206n
.meas tran refp_current find i(vrefp_src) at=206n
.meas tran refn_current find i(vrefn_src) at=206n
.meas tran ron_pmos param='(refp_pin - outp_high) / (-refp_current)'
.meas tran ron_nmos param='(outn_low - refn_pin) / refn_current'
.meas tran dac_ron_ohm param='max(ron_pmos, ron_nmos)'

* SUPPLY CURRENT
* Six periods with a new decision and a DAC transition in each
.meas tran comp_current avg i(vdd_comp) from=5n to=192.5n
.meas tran dac_current avg i(vdd_dac) from=5n to=192.5n
.meas tran comp_idd_ua param='-comp_current * 1e6'
.meas tran dac_idd_ua param='-dac_current * 1e6'

* REFERENCE DISTURBANCE
* Peak-to-peak at the reference pins behind the 10 Ohm source, all six transitions
.meas tran refp_max max v(vrefp) from=40n to=205n
.meas tran refp_min min v(vrefp) from=40n to=205n
.meas tran refn_max max v(vrefn) from=40n to=205n
.meas tran refn_min min v(vrefn) from=40n to=205n
.meas tran vref_bump_mv param='max(refp_max - refp_min, refn_max - refn_min) * 1e3'

.end
