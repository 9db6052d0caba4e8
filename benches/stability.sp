op-amp loop gain through the resonator network, differential and common mode
.include ../levels/loopfilter.spice

* SUPPLY AND REFERENCES
vsup vdd 0 {vdd}
rsup vdd vdda 1
vcmsrc vcmb 0 {vcm}
rcm vcmb vcm 100

* BIAS AND OP-AMP
xbias vdda 0 ibias bias
xop vgb vga oap oan vcm ibias vdda 0 opamp
* wire from the bias cell, about 20 fF
xwib ibias 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* NETWORK AT TRIM CODE 12
* Inputs idle at vcm through the 200 ohm source. The DAC outputs idle at vcm through
* 250 ohm, its switch resistance, since their average over a bitstream is mid-scale.
rsi1 vcm inp 200
rsi2 vcm inn 200
rsd1 vcm dacp 250
rsd2 vcm dacn 250
vlogic high 0 {vdd}
rt4 0 t4 1k
rt3 high t3 1k
rt2 high t2 1k
rt1 0 t1 1k
rt0 0 t0 1k
xnet inp inn dacp dacn vga vgb outp outn qp qn t4 t3 t2 t1 t0 0 lf_network
* quantizer, held in precharge: its input pair's gates load qp and qn
vclkq clkq 0 0
xquant qp qn clkq q qb vdda 0 comparator

* LOOP-BREAKING PROBES
* Zero-volt sources in series with each output and current injection on the network side
* (double injection). They carry no DC, so the operating point stays that of the closed loop.
vpp outp oap dc 0 ac 0
vpn outn oan dc 0 ac 0
ipp 0 outp dc 0 ac 0
ipn 0 outn dc 0 ac 0
* CM loop: current into the op-amp's CMFB control net, reached by its flattened name
icm 0 xop.cmfb dc 0 ac 0

* PAIR HEADROOM PROBES
* An extracted op-amp renumbers its devices, so the pair's Vdsat is read from copies of
* each half (cells/opamp.spice, xm1 and xm2) on nodes of their own, held after the operating
* point at the pair's gate, drain and tail voltages. Same model, size and bias: the same
* Vdsat. Vds comes from the nets x1n, x1p and tail, labelled in the layout.
vh1g h1g 0 0
vh1d h1d 0 0
vh1s h1s 0 0
xh1 h1d h1g h1s 0 sky130_fd_pr__nfet_01v8_lvt w=120 l=1 nf=24 ad=17.4 as=18.0 pd=135 ps=141
vh2g h2g 0 0
vh2d h2d 0 0
vh2s h2s 0 0
xh2 h2d h2g h2s 0 sky130_fd_pr__nfet_01v8_lvt w=120 l=1 nf=24 ad=17.4 as=18.0 pd=135 ps=141

.control
save v(vcm) v(oap) v(oan) v(outp) v(outn) v(vga) v(vgb) i(vpp) i(vpn) v(xop.cmfb)
save v(xop.x1n) v(xop.x1p) v(xop.tail) v(h1d) v(h1s) v(h2d) v(h2s)
op
let output_cm_error_mv = 1000*((v(oap) + v(oan))/2 - v(vcm))
print output_cm_error_mv
* INPUT-REFERRED OFFSET
* The differential input that the closed loop holds at the op-amp, inp - inn: the offset within
* 1/(1 + T0), about 1% (DC noise gain 21 against A0 near 64 dB).
let offset_mv = 1000*(v(vgb) - v(vga))
print offset_mv

* INPUT PAIR HEADROOM
* xm1: gate inp (vgb), drain x1n; xm2: gate inn (vga), drain x1p
let vg1 = v(vgb)
let vd1 = v(xop.x1n)
let vg2 = v(vga)
let vd2 = v(xop.x1p)
let vt = v(xop.tail)
alter vh1g dc = vg1
alter vh1d dc = vd1
alter vh1s dc = vt
alter vh2g dc = vg2
alter vh2d dc = vd2
alter vh2s dc = vt
* (read after the AC runs, at the end, so that the plots keep their names)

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

* Middlebrook: 1/(1+T) = 1/(1+Tv) + 1/(1+Ti). T is positive at DC for negative feedback.
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let loop_mag = mag(t)
let phase_margin = 180/pi*ph(-t)
* op-amp gain under the network's load: T over the network's return ratio to the inputs
let beta = (v(vgb) - v(vga))/(v(outp) - v(outn))
let gain_mag = mag(t/beta)
let gain_db = db(t/beta)
let fmhz = frequency/1e6
meas ac ugf_mhz find fmhz when gain_mag=1 fall=last
meas ac loop_crossover_mhz find fmhz when loop_mag=1 fall=last
meas ac pm_deg find phase_margin when loop_mag=1 fall=last
meas ac a0_db find gain_db at=1e3

* COMMON-MODE LOOP
* Two nodes of the CM loop, the outputs and the CMFB control net, each driven by a current
* in turn. With Z the 2x2 transfer impedances, T = -Z12*Z21/(Z11*Z22) is the return ratio
* whose zeros of 1 + T are the loop's poles.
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

* INPUT PAIR HEADROOM, READ
op
let m1 = v(h1d) - v(h1s) - @m.xh1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let m2 = v(h2d) - v(h2s) - @m.xh2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
if m1 < m2
  let pair_vds_margin_v = m1
else
  let pair_vds_margin_v = m2
end
print pair_vds_margin_v
.endc
.end
