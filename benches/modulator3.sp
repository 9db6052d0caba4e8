Third-order CT sigma-delta modulator sdm3 on transistors: calibration, an overload burst, then a -6 dBFS tone
.include ../levels/sdm3.spice

.param period=31.25n
* CLOCKS
* Calibration ends near clock 100. A 0 dBFS burst from clock 160 to 360, 300 clocks of recovery,
* then the 2048 clocks that the post measures, from clock 660, and 4 spare.
.param clocks=2712
.param tstop={clocks*period}
.param tburst={160*period}
.param tburst_end={360*period}
.param ttone={660*period}
* Tone on bin 7 of 2048 clocks, 109.375 kHz; -6 dBFS of the 1 V differential full scale.
.param fin={7/(2048*period)}
.param ain={0.5*0.50119}

* SUPPLY AND REFERENCES
* Source resistances of the bench's supply and reference buffers, as for sdm.
vsup vdd_source 0 {vdd}
rsup vdd_source vdd 0.2
vcm_source vcm_s 0 {vcm}
rcm vcm_s vcm 10
vrefp_source vrefp_s 0 {vcm+vref}
rrefp vrefp_s vrefp 5
vrefn_source vrefn_s 0 {vcm-vref}
rrefn vrefn_s vrefn 5

* CLOCK AND CONTROL
vclk clk_s 0 pulse(0 {vdd} {period/2} 100p 100p {period/2-100p} {period})
rclk clk_s clk 50
vrst rst_s 0 pwl(0 0 {4.25*period} 0 {4.25*period+200p} {vdd})
rrst rst_s rst_n 1k
vcal cal_s 0 0
rcal cal_s cal 1k

* INPUT
* Generator of 2 x 200 Ohm: the tone throughout, and on top of it for 200 clocks a differential
* step of the full scale, 1 V, with 10 ns edges, which drives the loop far beyond its stable range.
vip in_p0 0 sin({vcm} {ain} {fin})
vin in_n0 0 sin({vcm} {-ain} {fin})
vbp in_p in_p0 pwl(0 0 {tburst} 0 {tburst+10n} 0.5 {tburst_end} 0.5 {tburst_end+10n} 0)
vbn in_n in_n0 pwl(0 0 {tburst} 0 {tburst+10n} -0.5 {tburst_end} -0.5 {tburst_end+10n} 0)
rsp in_p inp 200
rsn in_n inn 200

* DEVICE
xdut vdd 0 inp inn vcm vrefp vrefn clk rst_n cal out t4 t3 t2 t1 t0 done ovl sdm3

* LOADS
* Input pin of the decimation filter, and the trim, done and ovl readback pins.
xload_out out 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xload_done done 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xload_ovl ovl 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2

.save v(clk) v(out) v(done) v(ovl) v(xdut.qp) v(xdut.qn) i(vsup) i(vrefp_source) i(vrefn_source)
.csparam tstop={tstop}
.csparam ttone={ttone}
.csparam vsupply={vdd}
.csparam vrefplus={vcm+vref}
.csparam vrefminus={vcm-vref}

* SIMULATOR
* As sdm's modulator bench: KLU and bypass (benches/modulator.sp). At the configuration's xtrtol of 2
* the quantizer decided one input of 2.14 mV at ff_hot wrongly in 2610, so this bench runs at 1.
.options klu bypass=1

.control
set xtrtol=1
set wr_singlescale
* A .tran card would run a second time here, where the logic's simulation can't restart.
tran 1n $&tstop 0 3n
wrdata out.txt v(clk) v(out) v(done)
wrdata ovl.txt v(ovl)
* Quantizer input, for its decisions against the bits on out.
let vq = v(xdut.qp) - v(xdut.qn)
wrdata quant.txt vq

* POWER WHILE CONVERTING THE TONE
meas tran isupply avg i(vsup) from=$&ttone to=$&tstop
meas tran irefp avg i(vrefp_source) from=$&ttone to=$&tstop
meas tran irefn avg i(vrefn_source) from=$&ttone to=$&tstop
let power_mw = 1e3*(abs(vsupply*isupply) + abs(vrefplus*irefp) + abs(vrefminus*irefn))
print power_mw
.endc
.end
