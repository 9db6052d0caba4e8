sdm3: loop gain of each op-amp through its own network, differential and common mode
.include ../levels/loopfilter3.spice

* SUPPLY AND REFERENCES
vsup vdd 0 {vdd}
rsup vdd vdda 1
vcmsrc vcmb 0 {vcm}
rcm vcmb vcm 100

* BIAS AND OP-AMPS
* op-amp #2 integrates (virtual grounds via, vib), op-amp #1 resonates (vga, vgb); each has its own bias cell
xbias1 vdda 0 ibias1 bias
xbias2 vdda 0 ibias2 bias
xop2 vib via o2p o2n vcm ibias2 vdda 0 opamp
xop1 vgb vga o1p o1n vcm ibias1 vdda 0 opamp
* wires from the bias cells, about 20 fF each
xwib1 ibias1 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xwib2 ibias2 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* NETWORK AT TRIM CODE 12
* Inputs idle at vcm through the 200 ohm source, the outputs of both DACs (the loop's dacp, dacn and
* the bypass's dbp, dbn) each through its own 250 ohm switch from vbal_p and vbal_n, their average
* over a bitstream, which the balance search sets (benches/balance3.inc); the reset line low, its
* switches open.
.csparam vcm_v={vcm}
.csparam vref_v={vref}
vbal_p dac_avg_p 0 {vcm}
vbal_n dac_avg_n 0 {vcm}
rsi1 vcm inp 200
rsi2 vcm inn 200
rsd1 dac_avg_p dacp 250
rsd2 dac_avg_n dacn 250
rsb1 dac_avg_p dbp 250
rsb2 dac_avg_n dbn 250
vrst rst 0 0
vrstb rstb 0 {vdd}
vlogic high 0 {vdd}
rt4 0 t4 1k
rt3 high t3 1k
rt2 high t2 1k
rt1 0 t1 1k
rt0 0 t0 1k
xnet inp inn dacp dacn dbp dbn via vib intp intn vga vgb outp outn qp qn rst rstb t4 t3 t2 t1 t0 vdda 0 lf3_network
* The integrator has no DC path of its own: in the modulator the quantizer and DAC close it. Here
* 245 kOhm across each Cint (bench only) sets its operating point with a DC gain of 10, and the
* balance search its offset; its pole at 73 kHz leaves the loop near its crossover untouched. With
* 10 MOhm (a DC gain of 400) mismatch samples railed both op-amps, and near the balance the operating
* point jumped between a balanced and a railed solution.
rdc_a intp via 245k
rdc_b intn vib 245k
* quantizer, held in precharge: its input pair's gates load qp and qn
vclkq clkq 0 0
xquant qp qn clkq q qb vdda 0 comparator

* LOOP-BREAKING PROBES
* Zero-volt sources in series with each op-amp output and current injection on the network side
* (double injection). They carry no DC, so the operating point stays that of the closed loops.
* The two loops share no path back while the DAC idles, so each is broken alone.
vp1p intp o2p dc 0 ac 0
vp1n intn o2n dc 0 ac 0
ip1p 0 intp dc 0 ac 0
ip1n 0 intn dc 0 ac 0
vp2p outp o1p dc 0 ac 0
vp2n outn o1n dc 0 ac 0
ip2p 0 outp dc 0 ac 0
ip2n 0 outn dc 0 ac 0
* CM loops: current into each op-amp's CMFB control net, reached by its flattened name
icm2 0 xop2.cmfb dc 0 ac 0
icm1 0 xop1.cmfb dc 0 ac 0

.control
save v(vcm) v(o2p) v(o2n) v(intp) v(intn) v(via) v(vib) i(vp1p) i(vp1n) v(xop2.cmfb)
save v(o1p) v(o1n) v(outp) v(outn) v(vga) v(vgb) i(vp2p) i(vp2n) v(xop1.cmfb)
.include balance3.inc
op
* OPERATING POINT: the outputs' offsets, each op-amp's input offset held by its loop
let int_offset_mv = 1000*(v(o2p) - v(o2n))
let res_offset_mv = 1000*(v(o1p) - v(o1n))
print int_offset_mv res_offset_mv

* OP-AMP #2 IN THE INTEGRATOR
* differential, voltage injection, then current injection; each plot that a later line reads is
* named by its variable, since the balance search's operating points take the plots' numbers
alter @vp1p[acmag]=1
alter @vp1n[acmag]=1
alter @vp1n[acphase]=180
ac dec 40 1k 2g
let tv = -(v(o2p) - v(o2n))/(v(intp) - v(intn))
set int_tv = $curplot
alter @vp1p[acmag]=0
alter @vp1n[acmag]=0
alter @ip1p[acmag]=1
alter @ip1n[acmag]=1
alter @ip1n[acphase]=180
ac dec 40 1k 2g
let id = -(i(vp1p) - i(vp1n))/2
let ti = -id/(id + 1)
* Middlebrook: 1/(1+T) = 1/(1+Tv) + 1/(1+Ti)
let t = ({$int_tv}.tv*ti - 1)/({$int_tv}.tv + ti + 2)
let loop_mag = mag(t)
let phase_margin = 180/pi*ph(-t)
* op-amp gain under its load: T over the network's return ratio to its inputs
let beta = (v(vib) - v(via))/(v(intp) - v(intn))
let gain_mag = mag(t/beta)
let fmhz = frequency/1e6
meas ac int_ugf_mhz find fmhz when gain_mag=1 fall=last
meas ac int_crossover_mhz find fmhz when loop_mag=1 fall=last
meas ac int_pm_deg find phase_margin when loop_mag=1 fall=last
* common mode: T = -Z12*Z21/(Z11*Z22) between the outputs and the CMFB net
alter @ip1n[acphase]=0
ac dec 40 1k 2g
let ra = v(xop2.cmfb)/((v(o2p) + v(o2n))/2)
set int_ra = $curplot
alter @ip1p[acmag]=0
alter @ip1n[acmag]=0
alter @icm2[acmag]=1
ac dec 40 1k 2g
let rb = ((v(o2p) + v(o2n))/2)/v(xop2.cmfb)
let tcm = -{$int_ra}.ra*rb
let cm_loop_mag = mag(tcm)
let cm_phase_margin = 180/pi*ph(-tcm)
let fmhz = frequency/1e6
meas ac int_cm_ugf_mhz find fmhz when cm_loop_mag=1 fall=last
meas ac int_cm_pm_deg find cm_phase_margin when cm_loop_mag=1 fall=last
alter @icm2[acmag]=0

* OP-AMP #1 IN THE RESONATOR
* differential
alter @vp2p[acmag]=1
alter @vp2n[acmag]=1
alter @vp2n[acphase]=180
ac dec 40 1k 2g
let tv = -(v(o1p) - v(o1n))/(v(outp) - v(outn))
set res_tv = $curplot
alter @vp2p[acmag]=0
alter @vp2n[acmag]=0
alter @ip2p[acmag]=1
alter @ip2n[acmag]=1
alter @ip2n[acphase]=180
ac dec 40 1k 2g
let id = -(i(vp2p) - i(vp2n))/2
let ti = -id/(id + 1)
let t = ({$res_tv}.tv*ti - 1)/({$res_tv}.tv + ti + 2)
let loop_mag = mag(t)
let phase_margin = 180/pi*ph(-t)
let beta = (v(vgb) - v(vga))/(v(outp) - v(outn))
let gain_mag = mag(t/beta)
let fmhz = frequency/1e6
meas ac res_ugf_mhz find fmhz when gain_mag=1 fall=last
meas ac res_crossover_mhz find fmhz when loop_mag=1 fall=last
meas ac res_pm_deg find phase_margin when loop_mag=1 fall=last
* common mode
alter @ip2n[acphase]=0
ac dec 40 1k 2g
let ra = v(xop1.cmfb)/((v(o1p) + v(o1n))/2)
set res_ra = $curplot
alter @ip2p[acmag]=0
alter @ip2n[acmag]=0
alter @icm1[acmag]=1
ac dec 40 1k 2g
let rb = ((v(o1p) + v(o1n))/2)/v(xop1.cmfb)
let tcm = -{$res_ra}.ra*rb
let cm_loop_mag = mag(tcm)
let cm_phase_margin = 180/pi*ph(-tcm)
let fmhz = frequency/1e6
meas ac res_cm_ugf_mhz find fmhz when cm_loop_mag=1 fall=last
meas ac res_cm_pm_deg find cm_phase_margin when cm_loop_mag=1 fall=last
.endc
.end
