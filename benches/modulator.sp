Second-order CT sigma-delta modulator on transistors: calibration, then a -3 dBFS tone
.include ../levels/sdm.spice

.param period=31.25n
.param clocks=4300
.param tstop={clocks*period}
.param tconv={200*period}
* Tone on bin 13 of 4096 clocks, 101.5625 kHz; -3 dBFS of the 1 V differential full scale.
.param fin={13/(4096*period)}
.param ain={0.5*0.70795}

* SUPPLY AND REFERENCES
* Source resistances of the bench's supply and reference buffers.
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
* Generator of 2 x 200 Ohm.
vip in_p 0 sin({vcm} {ain} {fin})
vin in_n 0 sin({vcm} {-ain} {fin})
rsp in_p inp 200
rsn in_n inn 200

* DEVICE
xdut vdd 0 inp inn vcm vrefp vrefn clk rst_n cal out t4 t3 t2 t1 t0 done sdm

* LOADS
* Input pin of the decimation filter, and the trim and done readback pins.
xload_out out 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xload_done done 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2

.save v(clk) v(out) v(done) v(xdut.qp) v(xdut.qn) i(vsup) i(vrefp_source) i(vrefn_source)
.csparam tstop={tstop}
.csparam tconv={tconv}
.csparam vsupply={vdd}
.csparam vrefplus={vcm+vref}
.csparam vrefminus={vcm-vref}

* SIMULATOR
* KLU factors the 1773 equations faster than the default sparse solver, and bypass skips the
* evaluation of a device whose terminal voltages and currents moved by less than reltol since its
* last one (the trim switches, the idle calibration path): together 1.37 times faster over 600
* clocks at tt, with the same time points. The finest setting (xtrtol 1, reltol 1e-4, no bypass)
* is compared with this one in doc/failures/quantizer_time_step.md.
.options klu bypass=1

.control
set wr_singlescale
* SUPPLY CURRENT OF EACH BLOCK
* The channel current of every device whose source or drain is on vdd, vrefp or vrefn, by block,
* and the replica divider's top resistor. BSIM4's id runs from the channel's higher end: the rail
* for vdd and vrefp, the switch's output for vrefn. Capacitive and junction currents average to
* their charge's change over the window and are left to the rest.
* The op-amp's devices go by the names of its merged extraction, which a new extraction must list again.
* op-amp
save @m.xdut.xloop.xop.x1.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xdut.xloop.xop.x2.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xdut.xloop.xop.x6.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xdut.xloop.xop.x20.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xdut.xloop.xop.x27.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xdut.xloop.xop.x33.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xdut.xloop.xop.x34.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xdut.xloop.xop.x40.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xdut.xloop.xop.x144.msky130_fd_pr__pfet_01v8_lvt[id]
* quantizer
save @m.xdut.xquant.xmck1p.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xquant.xmck2p.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xquant.xmlpp.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xquant.xmlpn.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xquant.xmrlp.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xquant.xmrln.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xquant.xmrdp.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xquant.xmrdn.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xquant.xmb1pp.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xquant.xmb2pp.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xquant.xmb1np.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xquant.xmb2np.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xquant.xmsqp1.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xquant.xmsqp2.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xquant.xmsnp1.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xquant.xmsnp2.msky130_fd_pr__pfet_01v8[id]
* DAC
save @m.xdut.xdac.xmc1p.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xdac.xmc2p.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xdac.xmin_p.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xdac.xmdm_p.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xdac.xflop_p.xmm2p.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xdac.xflop_p.xmm3p.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xdac.xflop_p.xms2p.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xdac.xflop_p.xms3p.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xdac.xflop_p.xmd1p.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xdac.xflop_p.xmd2p.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xdac.xflop_n.xmm2p.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xdac.xflop_n.xmm3p.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xdac.xflop_n.xms2p.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xdac.xflop_n.xms3p.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xdac.xflop_n.xmd1p.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xdac.xflop_n.xmd2p.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xdac.xmq1p.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xdac.xmq2p.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xdac.xmqd_p.msky130_fd_pr__pfet_01v8[id]
* DAC, from vrefp
save @m.xdut.xdac.xmsw_pp.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xdac.xmsw_np.msky130_fd_pr__pfet_01v8[id]
* DAC, from vrefn
save @m.xdut.xdac.xmsw_pn.msky130_fd_pr__nfet_01v8[id]
save @m.xdut.xdac.xmsw_nn.msky130_fd_pr__nfet_01v8[id]
* bias cell
save @m.xdut.xbias.xmp1.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xbias.xmp2.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xbias.xmp3.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xbias.xms1.msky130_fd_pr__pfet_01v8[id]
* calibration replica
save @m.xdut.xcal.xanalog.xreplica.xminvp.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xcal.xanalog.xreplica.xmcharge.msky130_fd_pr__pfet_01v8[id]
save @r.xdut.xcal.xanalog.xreplica.xrup1.rhead[i]
* calibration comparator
save @m.xdut.xcal.xanalog.xcomparator.xmck1p.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xcal.xanalog.xcomparator.xmck2p.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xcal.xanalog.xcomparator.xmlpp.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xcal.xanalog.xcomparator.xmlpn.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xcal.xanalog.xcomparator.xmrlp.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xcal.xanalog.xcomparator.xmrln.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xcal.xanalog.xcomparator.xmrdp.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xcal.xanalog.xcomparator.xmrdn.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xcal.xanalog.xcomparator.xmb1pp.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xcal.xanalog.xcomparator.xmb2pp.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xcal.xanalog.xcomparator.xmb1np.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xcal.xanalog.xcomparator.xmb2np.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xcal.xanalog.xcomparator.xmsqp1.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xcal.xanalog.xcomparator.xmsqp2.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xcal.xanalog.xcomparator.xmsnp1.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xcal.xanalog.xcomparator.xmsnp2.msky130_fd_pr__pfet_01v8[id]
* calibration logic's standard-cell buffers
save @m.xdut.xcal.xbuf_clk.x1.msky130_fd_pr__pfet_01v8_hvt[id]
save @m.xdut.xcal.xbuf_clk.x3.msky130_fd_pr__pfet_01v8_hvt[id]
save @m.xdut.xcal.xbuf_rst_n.x1.msky130_fd_pr__pfet_01v8_hvt[id]
save @m.xdut.xcal.xbuf_rst_n.x3.msky130_fd_pr__pfet_01v8_hvt[id]
save @m.xdut.xcal.xbuf_cal.x1.msky130_fd_pr__pfet_01v8_hvt[id]
save @m.xdut.xcal.xbuf_cal.x3.msky130_fd_pr__pfet_01v8_hvt[id]
save @m.xdut.xcal.xbuf_comp.x1.msky130_fd_pr__pfet_01v8_hvt[id]
save @m.xdut.xcal.xbuf_comp.x3.msky130_fd_pr__pfet_01v8_hvt[id]
save @m.xdut.xcal.xbuf_t4.x4.msky130_fd_pr__pfet_01v8_hvt[id]
save @m.xdut.xcal.xbuf_t4.x6.msky130_fd_pr__pfet_01v8_hvt[id]
save @m.xdut.xcal.xbuf_t4.x7.msky130_fd_pr__pfet_01v8_hvt[id]
save @m.xdut.xcal.xbuf_t4.x8.msky130_fd_pr__pfet_01v8_hvt[id]
save @m.xdut.xcal.xbuf_t4.x9.msky130_fd_pr__pfet_01v8_hvt[id]
save @m.xdut.xcal.xbuf_t3.x1.msky130_fd_pr__pfet_01v8_hvt[id]
save @m.xdut.xcal.xbuf_t3.x3.msky130_fd_pr__pfet_01v8_hvt[id]
save @m.xdut.xcal.xbuf_t3.x4.msky130_fd_pr__pfet_01v8_hvt[id]
save @m.xdut.xcal.xbuf_t2.x1.msky130_fd_pr__pfet_01v8_hvt[id]
save @m.xdut.xcal.xbuf_t2.x3.msky130_fd_pr__pfet_01v8_hvt[id]
save @m.xdut.xcal.xbuf_t1.x1.msky130_fd_pr__pfet_01v8_hvt[id]
save @m.xdut.xcal.xbuf_t1.x3.msky130_fd_pr__pfet_01v8_hvt[id]
save @m.xdut.xcal.xbuf_t0.x1.msky130_fd_pr__pfet_01v8_hvt[id]
save @m.xdut.xcal.xbuf_t0.x3.msky130_fd_pr__pfet_01v8_hvt[id]
save @m.xdut.xcal.xbuf_charge.x1.msky130_fd_pr__pfet_01v8_hvt[id]
save @m.xdut.xcal.xbuf_charge.x3.msky130_fd_pr__pfet_01v8_hvt[id]
save @m.xdut.xcal.xbuf_reset.x1.msky130_fd_pr__pfet_01v8_hvt[id]
save @m.xdut.xcal.xbuf_reset.x3.msky130_fd_pr__pfet_01v8_hvt[id]
save @m.xdut.xcal.xbuf_cal_clk.x1.msky130_fd_pr__pfet_01v8_hvt[id]
save @m.xdut.xcal.xbuf_cal_clk.x3.msky130_fd_pr__pfet_01v8_hvt[id]
save @m.xdut.xcal.xbuf_cal_clk.x4.msky130_fd_pr__pfet_01v8_hvt[id]
save @m.xdut.xcal.xbuf_done.x1.msky130_fd_pr__pfet_01v8_hvt[id]
save @m.xdut.xcal.xbuf_done.x3.msky130_fd_pr__pfet_01v8_hvt[id]
save @m.xdut.xcal.xbuf_done.x4.msky130_fd_pr__pfet_01v8_hvt[id]
* A .tran card would run a second time here, where the logic's simulation can't restart.
tran 1n $&tstop 0 3n
wrdata out.txt v(clk) v(out) v(done)
* Quantizer input, for its decisions against the bits on out.
let vq = v(xdut.qp) - v(xdut.qn)
wrdata quant.txt vq

* POWER WHILE CONVERTING
meas tran isupply avg i(vsup) from=$&tconv to=$&tstop
meas tran irefp avg i(vrefp_source) from=$&tconv to=$&tstop
meas tran irefn avg i(vrefn_source) from=$&tconv to=$&tstop
let power_mw = 1e3*(abs(vsupply*isupply) + abs(vrefplus*irefp) + abs(vrefminus*irefn))
print power_mw

* SUPPLY CURRENT OF EACH BLOCK WHILE CONVERTING
* Current drawn from the pin named, and its power as power_mw counts it.
* op-amp
let i_opamp = 0
let i_opamp = i_opamp + @m.xdut.xloop.xop.x1.msky130_fd_pr__pfet_01v8_lvt[id]
let i_opamp = i_opamp + @m.xdut.xloop.xop.x2.msky130_fd_pr__pfet_01v8_lvt[id]
let i_opamp = i_opamp + @m.xdut.xloop.xop.x6.msky130_fd_pr__pfet_01v8_lvt[id]
let i_opamp = i_opamp + @m.xdut.xloop.xop.x20.msky130_fd_pr__pfet_01v8_lvt[id]
let i_opamp = i_opamp + @m.xdut.xloop.xop.x27.msky130_fd_pr__pfet_01v8_lvt[id]
let i_opamp = i_opamp + @m.xdut.xloop.xop.x33.msky130_fd_pr__pfet_01v8_lvt[id]
let i_opamp = i_opamp + @m.xdut.xloop.xop.x34.msky130_fd_pr__pfet_01v8_lvt[id]
let i_opamp = i_opamp + @m.xdut.xloop.xop.x40.msky130_fd_pr__pfet_01v8_lvt[id]
let i_opamp = i_opamp + @m.xdut.xloop.xop.x144.msky130_fd_pr__pfet_01v8_lvt[id]
* quantizer
let i_quantizer = 0
let i_quantizer = i_quantizer + @m.xdut.xquant.xmck1p.msky130_fd_pr__pfet_01v8[id]
let i_quantizer = i_quantizer + @m.xdut.xquant.xmck2p.msky130_fd_pr__pfet_01v8[id]
let i_quantizer = i_quantizer + @m.xdut.xquant.xmlpp.msky130_fd_pr__pfet_01v8[id]
let i_quantizer = i_quantizer + @m.xdut.xquant.xmlpn.msky130_fd_pr__pfet_01v8[id]
let i_quantizer = i_quantizer + @m.xdut.xquant.xmrlp.msky130_fd_pr__pfet_01v8[id]
let i_quantizer = i_quantizer + @m.xdut.xquant.xmrln.msky130_fd_pr__pfet_01v8[id]
let i_quantizer = i_quantizer + @m.xdut.xquant.xmrdp.msky130_fd_pr__pfet_01v8[id]
let i_quantizer = i_quantizer + @m.xdut.xquant.xmrdn.msky130_fd_pr__pfet_01v8[id]
let i_quantizer = i_quantizer + @m.xdut.xquant.xmb1pp.msky130_fd_pr__pfet_01v8[id]
let i_quantizer = i_quantizer + @m.xdut.xquant.xmb2pp.msky130_fd_pr__pfet_01v8[id]
let i_quantizer = i_quantizer + @m.xdut.xquant.xmb1np.msky130_fd_pr__pfet_01v8[id]
let i_quantizer = i_quantizer + @m.xdut.xquant.xmb2np.msky130_fd_pr__pfet_01v8[id]
let i_quantizer = i_quantizer + @m.xdut.xquant.xmsqp1.msky130_fd_pr__pfet_01v8[id]
let i_quantizer = i_quantizer + @m.xdut.xquant.xmsqp2.msky130_fd_pr__pfet_01v8[id]
let i_quantizer = i_quantizer + @m.xdut.xquant.xmsnp1.msky130_fd_pr__pfet_01v8[id]
let i_quantizer = i_quantizer + @m.xdut.xquant.xmsnp2.msky130_fd_pr__pfet_01v8[id]
* DAC
let i_dac = 0
let i_dac = i_dac + @m.xdut.xdac.xmc1p.msky130_fd_pr__pfet_01v8[id]
let i_dac = i_dac + @m.xdut.xdac.xmc2p.msky130_fd_pr__pfet_01v8[id]
let i_dac = i_dac + @m.xdut.xdac.xmin_p.msky130_fd_pr__pfet_01v8[id]
let i_dac = i_dac + @m.xdut.xdac.xmdm_p.msky130_fd_pr__pfet_01v8[id]
let i_dac = i_dac + @m.xdut.xdac.xflop_p.xmm2p.msky130_fd_pr__pfet_01v8[id]
let i_dac = i_dac + @m.xdut.xdac.xflop_p.xmm3p.msky130_fd_pr__pfet_01v8[id]
let i_dac = i_dac + @m.xdut.xdac.xflop_p.xms2p.msky130_fd_pr__pfet_01v8[id]
let i_dac = i_dac + @m.xdut.xdac.xflop_p.xms3p.msky130_fd_pr__pfet_01v8[id]
let i_dac = i_dac + @m.xdut.xdac.xflop_p.xmd1p.msky130_fd_pr__pfet_01v8[id]
let i_dac = i_dac + @m.xdut.xdac.xflop_p.xmd2p.msky130_fd_pr__pfet_01v8[id]
let i_dac = i_dac + @m.xdut.xdac.xflop_n.xmm2p.msky130_fd_pr__pfet_01v8[id]
let i_dac = i_dac + @m.xdut.xdac.xflop_n.xmm3p.msky130_fd_pr__pfet_01v8[id]
let i_dac = i_dac + @m.xdut.xdac.xflop_n.xms2p.msky130_fd_pr__pfet_01v8[id]
let i_dac = i_dac + @m.xdut.xdac.xflop_n.xms3p.msky130_fd_pr__pfet_01v8[id]
let i_dac = i_dac + @m.xdut.xdac.xflop_n.xmd1p.msky130_fd_pr__pfet_01v8[id]
let i_dac = i_dac + @m.xdut.xdac.xflop_n.xmd2p.msky130_fd_pr__pfet_01v8[id]
let i_dac = i_dac + @m.xdut.xdac.xmq1p.msky130_fd_pr__pfet_01v8[id]
let i_dac = i_dac + @m.xdut.xdac.xmq2p.msky130_fd_pr__pfet_01v8[id]
let i_dac = i_dac + @m.xdut.xdac.xmqd_p.msky130_fd_pr__pfet_01v8[id]
* DAC, from vrefp
let i_dac_refp = 0
let i_dac_refp = i_dac_refp + @m.xdut.xdac.xmsw_pp.msky130_fd_pr__pfet_01v8[id]
let i_dac_refp = i_dac_refp + @m.xdut.xdac.xmsw_np.msky130_fd_pr__pfet_01v8[id]
* DAC, from vrefn
let i_dac_refn = 0
let i_dac_refn = i_dac_refn - @m.xdut.xdac.xmsw_pn.msky130_fd_pr__nfet_01v8[id]
let i_dac_refn = i_dac_refn - @m.xdut.xdac.xmsw_nn.msky130_fd_pr__nfet_01v8[id]
* bias cell
let i_bias = 0
let i_bias = i_bias + @m.xdut.xbias.xmp1.msky130_fd_pr__pfet_01v8[id]
let i_bias = i_bias + @m.xdut.xbias.xmp2.msky130_fd_pr__pfet_01v8[id]
let i_bias = i_bias + @m.xdut.xbias.xmp3.msky130_fd_pr__pfet_01v8[id]
let i_bias = i_bias + @m.xdut.xbias.xms1.msky130_fd_pr__pfet_01v8[id]
* calibration replica
let i_replica = 0
let i_replica = i_replica + @m.xdut.xcal.xanalog.xreplica.xminvp.msky130_fd_pr__pfet_01v8[id]
let i_replica = i_replica + @m.xdut.xcal.xanalog.xreplica.xmcharge.msky130_fd_pr__pfet_01v8[id]
let i_replica = i_replica + @r.xdut.xcal.xanalog.xreplica.xrup1.rhead[i]
* calibration comparator
let i_cal_comparator = 0
let i_cal_comparator = i_cal_comparator + @m.xdut.xcal.xanalog.xcomparator.xmck1p.msky130_fd_pr__pfet_01v8[id]
let i_cal_comparator = i_cal_comparator + @m.xdut.xcal.xanalog.xcomparator.xmck2p.msky130_fd_pr__pfet_01v8[id]
let i_cal_comparator = i_cal_comparator + @m.xdut.xcal.xanalog.xcomparator.xmlpp.msky130_fd_pr__pfet_01v8[id]
let i_cal_comparator = i_cal_comparator + @m.xdut.xcal.xanalog.xcomparator.xmlpn.msky130_fd_pr__pfet_01v8[id]
let i_cal_comparator = i_cal_comparator + @m.xdut.xcal.xanalog.xcomparator.xmrlp.msky130_fd_pr__pfet_01v8[id]
let i_cal_comparator = i_cal_comparator + @m.xdut.xcal.xanalog.xcomparator.xmrln.msky130_fd_pr__pfet_01v8[id]
let i_cal_comparator = i_cal_comparator + @m.xdut.xcal.xanalog.xcomparator.xmrdp.msky130_fd_pr__pfet_01v8[id]
let i_cal_comparator = i_cal_comparator + @m.xdut.xcal.xanalog.xcomparator.xmrdn.msky130_fd_pr__pfet_01v8[id]
let i_cal_comparator = i_cal_comparator + @m.xdut.xcal.xanalog.xcomparator.xmb1pp.msky130_fd_pr__pfet_01v8[id]
let i_cal_comparator = i_cal_comparator + @m.xdut.xcal.xanalog.xcomparator.xmb2pp.msky130_fd_pr__pfet_01v8[id]
let i_cal_comparator = i_cal_comparator + @m.xdut.xcal.xanalog.xcomparator.xmb1np.msky130_fd_pr__pfet_01v8[id]
let i_cal_comparator = i_cal_comparator + @m.xdut.xcal.xanalog.xcomparator.xmb2np.msky130_fd_pr__pfet_01v8[id]
let i_cal_comparator = i_cal_comparator + @m.xdut.xcal.xanalog.xcomparator.xmsqp1.msky130_fd_pr__pfet_01v8[id]
let i_cal_comparator = i_cal_comparator + @m.xdut.xcal.xanalog.xcomparator.xmsqp2.msky130_fd_pr__pfet_01v8[id]
let i_cal_comparator = i_cal_comparator + @m.xdut.xcal.xanalog.xcomparator.xmsnp1.msky130_fd_pr__pfet_01v8[id]
let i_cal_comparator = i_cal_comparator + @m.xdut.xcal.xanalog.xcomparator.xmsnp2.msky130_fd_pr__pfet_01v8[id]
* calibration logic's standard-cell buffers
let i_buffers = 0
let i_buffers = i_buffers + @m.xdut.xcal.xbuf_clk.x1.msky130_fd_pr__pfet_01v8_hvt[id]
let i_buffers = i_buffers + @m.xdut.xcal.xbuf_clk.x3.msky130_fd_pr__pfet_01v8_hvt[id]
let i_buffers = i_buffers + @m.xdut.xcal.xbuf_rst_n.x1.msky130_fd_pr__pfet_01v8_hvt[id]
let i_buffers = i_buffers + @m.xdut.xcal.xbuf_rst_n.x3.msky130_fd_pr__pfet_01v8_hvt[id]
let i_buffers = i_buffers + @m.xdut.xcal.xbuf_cal.x1.msky130_fd_pr__pfet_01v8_hvt[id]
let i_buffers = i_buffers + @m.xdut.xcal.xbuf_cal.x3.msky130_fd_pr__pfet_01v8_hvt[id]
let i_buffers = i_buffers + @m.xdut.xcal.xbuf_comp.x1.msky130_fd_pr__pfet_01v8_hvt[id]
let i_buffers = i_buffers + @m.xdut.xcal.xbuf_comp.x3.msky130_fd_pr__pfet_01v8_hvt[id]
let i_buffers = i_buffers + @m.xdut.xcal.xbuf_t4.x4.msky130_fd_pr__pfet_01v8_hvt[id]
let i_buffers = i_buffers + @m.xdut.xcal.xbuf_t4.x6.msky130_fd_pr__pfet_01v8_hvt[id]
let i_buffers = i_buffers + @m.xdut.xcal.xbuf_t4.x7.msky130_fd_pr__pfet_01v8_hvt[id]
let i_buffers = i_buffers + @m.xdut.xcal.xbuf_t4.x8.msky130_fd_pr__pfet_01v8_hvt[id]
let i_buffers = i_buffers + @m.xdut.xcal.xbuf_t4.x9.msky130_fd_pr__pfet_01v8_hvt[id]
let i_buffers = i_buffers + @m.xdut.xcal.xbuf_t3.x1.msky130_fd_pr__pfet_01v8_hvt[id]
let i_buffers = i_buffers + @m.xdut.xcal.xbuf_t3.x3.msky130_fd_pr__pfet_01v8_hvt[id]
let i_buffers = i_buffers + @m.xdut.xcal.xbuf_t3.x4.msky130_fd_pr__pfet_01v8_hvt[id]
let i_buffers = i_buffers + @m.xdut.xcal.xbuf_t2.x1.msky130_fd_pr__pfet_01v8_hvt[id]
let i_buffers = i_buffers + @m.xdut.xcal.xbuf_t2.x3.msky130_fd_pr__pfet_01v8_hvt[id]
let i_buffers = i_buffers + @m.xdut.xcal.xbuf_t1.x1.msky130_fd_pr__pfet_01v8_hvt[id]
let i_buffers = i_buffers + @m.xdut.xcal.xbuf_t1.x3.msky130_fd_pr__pfet_01v8_hvt[id]
let i_buffers = i_buffers + @m.xdut.xcal.xbuf_t0.x1.msky130_fd_pr__pfet_01v8_hvt[id]
let i_buffers = i_buffers + @m.xdut.xcal.xbuf_t0.x3.msky130_fd_pr__pfet_01v8_hvt[id]
let i_buffers = i_buffers + @m.xdut.xcal.xbuf_charge.x1.msky130_fd_pr__pfet_01v8_hvt[id]
let i_buffers = i_buffers + @m.xdut.xcal.xbuf_charge.x3.msky130_fd_pr__pfet_01v8_hvt[id]
let i_buffers = i_buffers + @m.xdut.xcal.xbuf_reset.x1.msky130_fd_pr__pfet_01v8_hvt[id]
let i_buffers = i_buffers + @m.xdut.xcal.xbuf_reset.x3.msky130_fd_pr__pfet_01v8_hvt[id]
let i_buffers = i_buffers + @m.xdut.xcal.xbuf_cal_clk.x1.msky130_fd_pr__pfet_01v8_hvt[id]
let i_buffers = i_buffers + @m.xdut.xcal.xbuf_cal_clk.x3.msky130_fd_pr__pfet_01v8_hvt[id]
let i_buffers = i_buffers + @m.xdut.xcal.xbuf_cal_clk.x4.msky130_fd_pr__pfet_01v8_hvt[id]
let i_buffers = i_buffers + @m.xdut.xcal.xbuf_done.x1.msky130_fd_pr__pfet_01v8_hvt[id]
let i_buffers = i_buffers + @m.xdut.xcal.xbuf_done.x3.msky130_fd_pr__pfet_01v8_hvt[id]
let i_buffers = i_buffers + @m.xdut.xcal.xbuf_done.x4.msky130_fd_pr__pfet_01v8_hvt[id]
meas tran iavg_opamp avg i_opamp from=$&tconv to=$&tstop
meas tran iavg_quantizer avg i_quantizer from=$&tconv to=$&tstop
meas tran iavg_dac avg i_dac from=$&tconv to=$&tstop
meas tran iavg_dac_refp avg i_dac_refp from=$&tconv to=$&tstop
meas tran iavg_dac_refn avg i_dac_refn from=$&tconv to=$&tstop
meas tran iavg_bias avg i_bias from=$&tconv to=$&tstop
meas tran iavg_replica avg i_replica from=$&tconv to=$&tstop
meas tran iavg_cal_comparator avg i_cal_comparator from=$&tconv to=$&tstop
meas tran iavg_buffers avg i_buffers from=$&tconv to=$&tstop
let supply_opamp_ua = 1e6*iavg_opamp
let power_opamp_uw = abs(vsupply*supply_opamp_ua)
let supply_quantizer_ua = 1e6*iavg_quantizer
let power_quantizer_uw = abs(vsupply*supply_quantizer_ua)
let supply_dac_ua = 1e6*iavg_dac
let power_dac_uw = abs(vsupply*supply_dac_ua)
let supply_dac_refp_ua = 1e6*iavg_dac_refp
let power_dac_refp_uw = abs(vrefplus*supply_dac_refp_ua)
let supply_dac_refn_ua = 1e6*iavg_dac_refn
let power_dac_refn_uw = abs(vrefminus*supply_dac_refn_ua)
let supply_bias_ua = 1e6*iavg_bias
let power_bias_uw = abs(vsupply*supply_bias_ua)
let supply_replica_ua = 1e6*iavg_replica
let power_replica_uw = abs(vsupply*supply_replica_ua)
let supply_cal_comparator_ua = 1e6*iavg_cal_comparator
let power_cal_comparator_uw = abs(vsupply*supply_cal_comparator_ua)
let supply_buffers_ua = 1e6*iavg_buffers
let power_buffers_uw = abs(vsupply*supply_buffers_ua)
* the blocks summed against the measured total: the rest, at vdd and in power
let supply_total_ua = -1e6*isupply
let supply_blocks_ua = supply_opamp_ua + supply_quantizer_ua + supply_dac_ua + supply_bias_ua + supply_replica_ua + supply_cal_comparator_ua + supply_buffers_ua
let supply_rest_ua = supply_total_ua - supply_blocks_ua
let power_blocks_uw = power_opamp_uw + power_quantizer_uw + power_dac_uw + power_dac_refp_uw + power_dac_refn_uw + power_bias_uw + power_replica_uw + power_cal_comparator_uw + power_buffers_uw
let power_rest_uw = 1e3*power_mw - power_blocks_uw
print supply_opamp_ua power_opamp_uw
print supply_quantizer_ua power_quantizer_uw
print supply_dac_ua power_dac_uw
print supply_dac_refp_ua power_dac_refp_uw
print supply_dac_refn_ua power_dac_refn_uw
print supply_bias_ua power_bias_uw
print supply_replica_ua power_replica_uw
print supply_cal_comparator_ua power_cal_comparator_uw
print supply_buffers_ua power_buffers_uw
print supply_total_ua supply_blocks_ua supply_rest_ua power_blocks_uw power_rest_uw
.endc
.end
