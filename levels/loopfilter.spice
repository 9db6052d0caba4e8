* CXX resonator of one op-amp with relocated feed-in zero, and the bypass to the quantizer.
* Side a: virtual ground vga (op-amp inn), fed back from outp. Side b: vga <-> vgb, outp <-> outn.

.subckt lf_network inp inn dacp dacn vga vgb outp outn qp qn t4 t3 t2 t1 t0 vss

* FEED-IN
* Rin = Ri = 25k sets the input-referred noise; 75.79 um of 1 um res_high_po.
xrin_a inp vga vss sky130_fd_pr__res_high_po w=1 l=75.79
xrin_b inn vgb vss sky130_fd_pr__res_high_po w=1 l=75.79
xri_a dacn vga vss sky130_fd_pr__res_high_po w=1 l=75.79
xri_b dacp vgb vss sky130_fd_pr__res_high_po w=1 l=75.79

* ZERO RELOCATION
* Rx*Cx = 1/(2*pi*500 kHz) into the opposite virtual ground moves the zero to 2.25 MHz.
* The input takes the same cross branch as the DAC, so the signal transfer stays flat
* to the band edge and a tone at 450 kHz does not overload the loop.
xrx_da dacp xda vss sky130_fd_pr__res_high_po w=1 l=97.65
xcx_da xda vga t4 t3 t2 t1 t0 vss trim_bank s=3.895 wb=60.16 lb=60.16
xrx_db dacn xdb vss sky130_fd_pr__res_high_po w=1 l=97.65
xcx_db xdb vgb t4 t3 t2 t1 t0 vss trim_bank s=3.895 wb=60.16 lb=60.16
xrx_ia inn xia vss sky130_fd_pr__res_high_po w=1 l=97.65
xcx_ia xia vga t4 t3 t2 t1 t0 vss trim_bank s=3.895 wb=60.16 lb=60.16
xrx_ib inp xib vss sky130_fd_pr__res_high_po w=1 l=97.65
xcx_ib xib vgb t4 t3 t2 t1 t0 vss trim_bank s=3.895 wb=60.16 lb=60.16

* RESONATOR
* R2 = R3 = R0/2 = 125k of the replica's unit; C1 = C2 = C3 = 2C/sqrt(3) = 2.546 pF at code 12.
* Switches sit on the virtual-ground or output side of each bank, where the swing is small.
xr2_a vga ma vss sky130_fd_pr__res_high_po w=1 l=383.7
xr3_a ma outp vss sky130_fd_pr__res_high_po w=1 l=383.7
xc1_a outp vga t4 t3 t2 t1 t0 vss trim_bank
xc2_a ma vgb t4 t3 t2 t1 t0 vss trim_bank
xc3_a ma outn t4 t3 t2 t1 t0 vss trim_bank
xr2_b vgb mb vss sky130_fd_pr__res_high_po w=1 l=383.7
xr3_b mb outn vss sky130_fd_pr__res_high_po w=1 l=383.7
xc1_b outn vgb t4 t3 t2 t1 t0 vss trim_bank
xc2_b mb vga t4 t3 t2 t1 t0 vss trim_bank
xc3_b mb outp t4 t3 t2 t1 t0 vss trim_bank

* BYPASS TO THE QUANTIZER
* The DAC output, weighted against the op-amp output by about Rq/Rb, subtracts the bit in force,
* which compensates the half-period DAC delay (loop-delay bypass of the thesis, Section 3.6). The
* weight is the resonator's high-frequency gain times T/2, 2.3e6/s * 15.6 ns = 0.036. The model
* bench fits 0.037 to 0.039 over the corners with Rb of 259 um (0.032 with 311 um, the first cut);
* the real-number model's peak SNDR is best there (doc/model.md, Attempts). Rq and Rb both at 0.79
* of these lengths, which shortened the quantizer node's time constant to 0.8 of its 0.33 to 0.47 ns,
* lowered that peak at every corner (attempt 3), so the sizes stay.
xrq_p outn qp vss sky130_fd_pr__res_high_po w=1 l=29.6
xrb_p dacn qp vss sky130_fd_pr__res_high_po w=0.35 l=259.2
xrq_n outp qn vss sky130_fd_pr__res_high_po w=1 l=29.6
xrb_n dacp qn vss sky130_fd_pr__res_high_po w=0.35 l=259.2

* WIRE LOADS
* Estimated routing to the op-amp, the DAC and the quantizer, 15 fF a net.
xw_vga vga vss sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
xw_vgb vgb vss sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
xw_outp outp vss sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
xw_outn outn vss sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
xw_dacp dacp vss sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
xw_dacn dacn vss sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
xw_qp qp vss sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
xw_qn qn vss sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
.ends lf_network

.subckt loopfilter inp inn dacp dacn outp outn qp qn t4 t3 t2 t1 t0 vcm ibias vdd vss
xnet inp inn dacp dacn vga vgb outp outn qp qn t4 t3 t2 t1 t0 vss lf_network
xop vgb vga outp outn vcm ibias vdd vss opamp
.ends loopfilter
