op-amp alone: loop gain through the resonator network of kit passives at trim code 12
* The modulator's stability bench (benches/stability.sp) loads the op-amp with the loop
* filter, the bias cell and the quantizer. Judged alone, the op-amp sees the same network
* drawn from kit passives: each trim bank at code 12 is its base plate and its two closed
* weights (4 and 8 units), without the switches (Ron*C at most 0.27 ns, a pole above
* 590 MHz), and the quantizer's input is its 15 fF (comparator datasheet, tt).

* SUPPLY AND REFERENCES
vsup vdd 0 {vdd}
rsup vdd vdda 1
vcmsrc vcmb 0 {vcm}
rcm vcmb vcm 100

* BIAS
* 10 uA at tt from vdda through a kit resistor into the op-amp's diode; like the bias
* cell's, the current follows 1/R over the corners
xrib vdda ibr 0 sky130_fd_pr__res_high_po w=1 l=315
vib ibr ibias 0
* wire from the bias cell, about 20 fF
xwib ibias 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* OP-AMP
xop vgb vga oap oan vcm ibias vdda 0 opamp

* TRIM BANK AT CODE 12
* the plates of cells/trim_bank.spice that code 12 connects
.subckt bank12 a b s=1 wb=30.41 lb=30.41
xcb a b sky130_fd_pr__cap_mim_m3_1 w={wb} l={lb}
xc2 a b sky130_fd_pr__cap_mim_m3_1 w={5.315*sqrt(4*s)-0.15} l={5.315*sqrt(4*s)-0.15}
xc3 a b sky130_fd_pr__cap_mim_m3_1 w={5.315*sqrt(8*s)-0.15} l={5.315*sqrt(8*s)-0.15}
.ends bank12

* NETWORK
* levels/loopfilter.spice, lf_network, with the banks above
xrin_a inp vga 0 sky130_fd_pr__res_high_po w=1 l=75.79
xrin_b inn vgb 0 sky130_fd_pr__res_high_po w=1 l=75.79
xri_a dacn vga 0 sky130_fd_pr__res_high_po w=1 l=75.79
xri_b dacp vgb 0 sky130_fd_pr__res_high_po w=1 l=75.79
xrx_da dacp xda 0 sky130_fd_pr__res_high_po w=1 l=97.65
xcx_da xda vga bank12 s=3.895 wb=60.16 lb=60.16
xrx_db dacn xdb 0 sky130_fd_pr__res_high_po w=1 l=97.65
xcx_db xdb vgb bank12 s=3.895 wb=60.16 lb=60.16
xrx_ia inn xia 0 sky130_fd_pr__res_high_po w=1 l=97.65
xcx_ia xia vga bank12 s=3.895 wb=60.16 lb=60.16
xrx_ib inp xib 0 sky130_fd_pr__res_high_po w=1 l=97.65
xcx_ib xib vgb bank12 s=3.895 wb=60.16 lb=60.16
xr2_a vga ma 0 sky130_fd_pr__res_high_po w=1 l=383.7
xr3_a ma outp 0 sky130_fd_pr__res_high_po w=1 l=383.7
xc1_a outp vga bank12
xc2_a ma vgb bank12
xc3_a ma outn bank12
xr2_b vgb mb 0 sky130_fd_pr__res_high_po w=1 l=383.7
xr3_b mb outn 0 sky130_fd_pr__res_high_po w=1 l=383.7
xc1_b outn vgb bank12
xc2_b mb vga bank12
xc3_b mb outp bank12
xrq_p outn qp 0 sky130_fd_pr__res_high_po w=1 l=29.6
xrb_p dacn qp 0 sky130_fd_pr__res_high_po w=0.35 l=259.2
xrq_n outp qn 0 sky130_fd_pr__res_high_po w=1 l=29.6
xrb_n dacp qn 0 sky130_fd_pr__res_high_po w=0.35 l=259.2
* estimated routing, 15 fF a net
xw_vga vga 0 sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
xw_vgb vgb 0 sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
xw_outp outp 0 sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
xw_outn outn 0 sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
xw_dacp dacp 0 sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
xw_dacn dacn 0 sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
xw_qp qp 0 sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
xw_qn qn 0 sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
* quantizer input, 15 fF a side
xq_p qp 0 sky130_fd_pr__cap_mim_m3_1 w=2.59 l=2.59
xq_n qn 0 sky130_fd_pr__cap_mim_m3_1 w=2.59 l=2.59

* Inputs idle at vcm through the 200 ohm source, the DAC outputs through 250 ohm
rsi1 vcm inp 200
rsi2 vcm inn 200
rsd1 vcm dacp 250
rsd2 vcm dacn 250

* LOOP-BREAKING PROBES
* as in benches/stability.sp: zero-volt sources in series with each output and current
* injection on the network side, and a current into the CMFB control net
vpp outp oap dc 0 ac 0
vpn outn oan dc 0 ac 0
ipp 0 outp dc 0 ac 0
ipn 0 outn dc 0 ac 0
icm 0 xop.cmfb dc 0 ac 0

.control
save v(vcm) v(oap) v(oan) v(outp) v(outn) v(vga) v(vgb) i(vpp) i(vpn) v(xop.cmfb) i(vib)
op
let ibias_ua = 1e6*i(vib)
print ibias_ua
let output_cm_error_mv = 1000*((v(oap) + v(oan))/2 - v(vcm))
print output_cm_error_mv

* DIFFERENTIAL LOOP, VOLTAGE INJECTION
alter @vpp[acmag]=1
alter @vpn[acmag]=1
alter @vpn[acphase]=180
ac dec 40 1k 2g
let tv = -(v(oap) - v(oan))/(v(outp) - v(outn))

* DIFFERENTIAL LOOP, CURRENT INJECTION
alter @vpp[acmag]=0
alter @vpn[acmag]=0
alter @ipp[acmag]=1
alter @ipn[acmag]=1
alter @ipn[acphase]=180
ac dec 40 1k 2g
let id = -(i(vpp) - i(vpn))/2
let ti = -id/(id + 1)

* Middlebrook: 1/(1+T) = 1/(1+Tv) + 1/(1+Ti)
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let loop_mag = mag(t)
* angle of -T, wrapped: the continuous phase can carry 360 degrees through the notch at f0
let phase_margin = 180/pi*ph(-t)
let beta = (v(vgb) - v(vga))/(v(outp) - v(outn))
let gain_mag = mag(t/beta)
let fmhz = frequency/1e6
meas ac ugf_mhz find fmhz when gain_mag=1 fall=last
meas ac loop_crossover_mhz find fmhz when loop_mag=1 fall=last
meas ac pm_deg find phase_margin when loop_mag=1 fall=last

* COMMON-MODE LOOP
* T = -Z12*Z21/(Z11*Z22) from the outputs and the CMFB control net driven in turn
alter @ipn[acphase]=0
ac dec 40 1k 2g
let ra = v(xop.cmfb)/((v(oap) + v(oan))/2)
alter @ipp[acmag]=0
alter @ipn[acmag]=0
alter @icm[acmag]=1
ac dec 40 1k 2g
let rb = ((v(oap) + v(oan))/2)/v(xop.cmfb)
let tcm = -ac3.ra*rb
let cm_loop_mag = mag(tcm)
let cm_phase_margin = 180/pi*ph(-tcm)
let fmhz = frequency/1e6
meas ac cm_ugf_mhz find fmhz when cm_loop_mag=1 fall=last
meas ac cm_pm_deg find cm_phase_margin when cm_loop_mag=1 fall=last
.endc
.end
