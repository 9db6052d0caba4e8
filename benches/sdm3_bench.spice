* The whole sdm3 on transistors as its transient benches drive and load it (benches/modulator3.sp,
* benches/overload3.sp), with the clock, tone and burst that each deck sets by .param.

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
* Generator of 2 x 200 Ohm: the tone throughout, and on top of it from tburst to tburst_end a
* differential step of vburst, with 10 ns edges.
vip in_p0 0 sin({vcm} {ain} {fin})
vin in_n0 0 sin({vcm} {-ain} {fin})
vbp in_p in_p0 pwl(0 0 {tburst} 0 {tburst+10n} {vburst/2} {tburst_end} {vburst/2} {tburst_end+10n} 0)
vbn in_n in_n0 pwl(0 0 {tburst} 0 {tburst+10n} {-vburst/2} {tburst_end} {-vburst/2} {tburst_end+10n} 0)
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
