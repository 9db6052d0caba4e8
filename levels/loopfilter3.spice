* Third-order loop filter of sdm3: an integrator (op-amp #2) ahead of sdm's CXX resonator (op-amp #1),
* the bypass to the quantizer, and the overload reset's switches across Cint and the resonator capacitors.
* Integrator: virtual grounds via (op-amp #2 inn) and vib, outputs intp and intn. Resonator as in sdm:
* virtual grounds vga (op-amp #1 inn) and vgb, outputs outp and outn, midpoints ma and mb.
* Every capacitor is a trim_bank on the one trim code; every resistor is res_high_po.
* Lengths for w = 1: R = 324.8 Ohm/um * l + 386 Ohm (sdm's 25k at 75.79 um and 125k at 383.7 um).
*
* ELEMENT VALUES (first cut)
* The DAC paths are fitted to the target NTF (zero at DC and a pair at 387.3 kHz, Butterworth poles at
* an out-of-band gain of 1.40) by matching sampled pulse responses, ideal op-amps, the DAC delayed
* T/2 + 0.5 ns (architecture, Third-order variant; residual 6e-9). The loop's scale is set by keeping
* sdm's bypass weight Rq/Rb = 0.040, so the resonator output swings as in sdm. The integrator's cross
* branch cancels 0.8 of Rc's feed at high frequency (Rc/Rc' = 0.8): with the architecture's 0.56 the
* fit asks for Cx2 = 157 fF on 1.5 MOhm, below the smallest trim bank whose switches meet the kit's
* 0.42 um width; at 0.8 the integrator path's zero moves from 670 kHz to 3.4 MHz and Cx2 is 1.54 pF.

.subckt lf3_network inp inn dacp dacn via vib intp intn vga vgb outp outn qp qn rst rstb t4 t3 t2 t1 t0 vdd vss

* INTEGRATOR, OP-AMP #2
* Rin1 = Rd1 = 25k per side, as sdm's Rin and Ri: input noise, and an in-band gain of 1.
xrin1_a inp via vss sky130_fd_pr__res_high_po w=1 l=75.79
xrin1_b inn vib vss sky130_fd_pr__res_high_po w=1 l=75.79
xrd1_a dacn via vss sky130_fd_pr__res_high_po w=1 l=75.79
xrd1_b dacp vib vss sky130_fd_pr__res_high_po w=1 l=75.79
* Cint = 7.00 pF at code 12 (2.75 of the resonator's bank): T/(Rin1*Cint) = 0.18 V a clock, so the
* integrator swings about 3.4 of those, 0.3 V per side, at -3.5 dBFS with any tone in band.
xcint_a intp via t4 t3 t2 t1 t0 vss trim_bank s=2.75 wb=50.53 lb=50.53
xcint_b intn vib t4 t3 t2 t1 t0 vss trim_bank s=2.75 wb=50.53 lb=50.53

* INTEGRATOR INTO THE RESONATOR
* Rc*Cint = 391 ns from the fit: Rc = 55.8k. intn feeds vga, so the input reaches outn with its own sign.
xrc_a intn vga vss sky130_fd_pr__res_high_po w=1 l=170.72
xrc_b intp vgb vss sky130_fd_pr__res_high_po w=1 l=170.72
* Cross branch Rc' = Rc/0.8 = 69.8k with Rc'*Cc' = R2*C1 = 235.7 ns, the resonator's intrinsic zero:
* Cc' = 3.38 pF (1.3265 of the bank). Tracks the resonator through the same code and the same poly.
xrcx_a intp xca vss sky130_fd_pr__res_high_po w=1 l=213.70
xccx_a xca vga t4 t3 t2 t1 t0 vss trim_bank s=1.3265 wb=35.05 lb=35.05
xrcx_b intn xcb vss sky130_fd_pr__res_high_po w=1 l=213.70
xccx_b xcb vgb t4 t3 t2 t1 t0 vss trim_bank s=1.3265 wb=35.05 lb=35.05

* DAC INTO THE RESONATOR
* Ri2 = 59.7k from the fit.
xri2_a dacn vga vss sky130_fd_pr__res_high_po w=1 l=182.73
xri2_b dacp vgb vss sky130_fd_pr__res_high_po w=1 l=182.73
* Cross Rx2-Cx2: Cx2 = 1.539 pF (0.6045 of the bank, switches 0.45 um per unit, above the 0.42 um
* minimum), Rx2*Cx2 = R2*C1 = 235.7 ns, Rx2 = 153k.
xrx2_a dacp xda vss sky130_fd_pr__res_high_po w=1 l=470.5
xcx2_a xda vga t4 t3 t2 t1 t0 vss trim_bank s=0.6045 wb=23.61 lb=23.61
xrx2_b dacn xdb vss sky130_fd_pr__res_high_po w=1 l=470.5
xcx2_b xdb vgb t4 t3 t2 t1 t0 vss trim_bank s=0.6045 wb=23.61 lb=23.61

* RESONATOR, OP-AMP #1
* sdm's CXX resonator with R2 = R3 at 0.740 of sdm's 383.7 um: 387.3 kHz from the same code, with
* the op-amp's GBW pull and the reset switches' load on ma and mb taken out (architecture, table).
* C1 = C2 = C3 = 2.546 pF at code 12, sdm's banks.
xr2_a vga ma vss sky130_fd_pr__res_high_po w=1 l=283.94
xr3_a ma outp vss sky130_fd_pr__res_high_po w=1 l=283.94
xc1_a outp vga t4 t3 t2 t1 t0 vss trim_bank
xc2_a ma vgb t4 t3 t2 t1 t0 vss trim_bank
xc3_a ma outn t4 t3 t2 t1 t0 vss trim_bank
xr2_b vgb mb vss sky130_fd_pr__res_high_po w=1 l=283.94
xr3_b mb outn vss sky130_fd_pr__res_high_po w=1 l=283.94
xc1_b outn vgb t4 t3 t2 t1 t0 vss trim_bank
xc2_b mb vga t4 t3 t2 t1 t0 vss trim_bank
xc3_b mb outp t4 t3 t2 t1 t0 vss trim_bank

* BYPASS TO THE QUANTIZER
* sdm's weight Rq/Rb = 0.040, which the fit keeps by its choice of scale.
xrq_p outn qp vss sky130_fd_pr__res_high_po w=1 l=29.6
xrb_p dacn qp vss sky130_fd_pr__res_high_po w=0.35 l=259.2
xrq_n outp qn vss sky130_fd_pr__res_high_po w=1 l=29.6
xrb_n dacp qn vss sky130_fd_pr__res_high_po w=0.35 l=259.2

* OVERLOAD RESET
* Switches across Cint, C1 and C3 on each side. Closed, each op-amp sits in unity-gain negative
* feedback (vga = outp = mb, vgb = outn = ma), which also empties C2 (ma to vgb), so C2 needs no
* switch and each midpoint carries one switch's side b. Cc' and Cx2 have none: their states decay
* through their resistors in a few clocks. rst high closes them, rstb is its complement.
xsw_int_a intp via rst rstb vdd vss reset_switch
xsw_int_b intn vib rst rstb vdd vss reset_switch
xsw_c1_a outp vga rst rstb vdd vss reset_switch
xsw_c3_a outn ma rst rstb vdd vss reset_switch
xsw_c1_b outn vgb rst rstb vdd vss reset_switch
xsw_c3_b outp mb rst rstb vdd vss reset_switch

* WIRE LOADS
* Estimated routing to the op-amps, the DAC and the quantizer, 15 fF a net, as in sdm; the
* integrator's outputs also run to the resonator's inputs.
xw_via via vss sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
xw_vib vib vss sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
xw_intp intp vss sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
xw_intn intn vss sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
xw_vga vga vss sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
xw_vgb vgb vss sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
xw_outp outp vss sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
xw_outn outn vss sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
xw_dacp dacp vss sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
xw_dacn dacn vss sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
xw_qp qp vss sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
xw_qn qn vss sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
* the reset lines run past the six switches, about 30 fF each
xw_rst rst vss sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7
xw_rstb rstb vss sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7
.ends lf3_network

.subckt loopfilter3 inp inn dacp dacn outp outn qp qn rst rstb t4 t3 t2 t1 t0 vcm ibias1 ibias2 vdd vss
xnet inp inn dacp dacn via vib intp intn vga vgb outp outn qp qn rst rstb t4 t3 t2 t1 t0 vdd vss lf3_network
* op-amp #2, the integrator, and op-amp #1, the resonator: the same cell, each with its own bias line
xop2 vib via intp intn vcm ibias2 vdd vss opamp
xop1 vgb vga outp outn vcm ibias1 vdd vss opamp
.ends loopfilter3
