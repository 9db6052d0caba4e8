Third-order CT sigma-delta modulator sdm3 on transistors: calibration, then a -6 dBFS tone
.include ../levels/sdm3.spice
.include sdm3_bench.spice

.param period=31.25n
* CLOCKS
* Calibration ends near clock 100. The tone runs from the start, and the post measures the last
* 2048 clocks whose bit can be read, from edge 167, 66 clocks after calibration.
.param clocks=2216
.param tstop={clocks*period}
.param ttone={167*period}
* Tone on bin 7 of 2048 clocks, 109.375 kHz; -6 dBFS of the 1 V differential full scale. No burst.
.param fin={7/(2048*period)}
.param ain={0.5*0.50119}
.param vburst=0
.param tburst={160*period}
.param tburst_end={360*period}

.control
set xtrtol=1
set wr_singlescale
* SUPPLY CURRENT OF EACH BLOCK
* The channel current of every device whose source or drain is on vdd, vrefp or vrefn, by block,
* and the replica divider's top resistor. BSIM4's id runs from the channel's higher end: the rail
* for vdd and vrefp, the switch's output for vrefn. Capacitive and junction currents average to
* their charge's change over the window and are left to the rest.
* The op-amp's devices go by the names of its merged extraction, which a new extraction must list again.
* op-amp #1, resonator
save @m.xdut.xloop.xop1.x1.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xdut.xloop.xop1.x2.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xdut.xloop.xop1.x6.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xdut.xloop.xop1.x20.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xdut.xloop.xop1.x27.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xdut.xloop.xop1.x33.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xdut.xloop.xop1.x34.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xdut.xloop.xop1.x40.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xdut.xloop.xop1.x144.msky130_fd_pr__pfet_01v8_lvt[id]
* op-amp #2, integrator
save @m.xdut.xloop.xop2.x1.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xdut.xloop.xop2.x2.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xdut.xloop.xop2.x6.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xdut.xloop.xop2.x20.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xdut.xloop.xop2.x27.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xdut.xloop.xop2.x33.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xdut.xloop.xop2.x34.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xdut.xloop.xop2.x40.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xdut.xloop.xop2.x144.msky130_fd_pr__pfet_01v8_lvt[id]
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
* loop DAC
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
* loop DAC, from vrefp
save @m.xdut.xdac.xmsw_pp.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xdac.xmsw_np.msky130_fd_pr__pfet_01v8[id]
* loop DAC, from vrefn
save @m.xdut.xdac.xmsw_pn.msky130_fd_pr__nfet_01v8[id]
save @m.xdut.xdac.xmsw_nn.msky130_fd_pr__nfet_01v8[id]
* bypass DAC
save @m.xdut.xdacb.xmc1p.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xdacb.xmc2p.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xdacb.xmin_p.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xdacb.xmdm_p.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xdacb.xflop_p.xmm2p.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xdacb.xflop_p.xmm3p.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xdacb.xflop_p.xms2p.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xdacb.xflop_p.xms3p.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xdacb.xflop_p.xmd1p.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xdacb.xflop_p.xmd2p.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xdacb.xflop_n.xmm2p.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xdacb.xflop_n.xmm3p.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xdacb.xflop_n.xms2p.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xdacb.xflop_n.xms3p.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xdacb.xflop_n.xmd1p.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xdacb.xflop_n.xmd2p.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xdacb.xmq1p.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xdacb.xmq2p.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xdacb.xmqd_p.msky130_fd_pr__pfet_01v8[id]
* bypass DAC, from vrefp
save @m.xdut.xdacb.xmsw_pp.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xdacb.xmsw_np.msky130_fd_pr__pfet_01v8[id]
* bypass DAC, from vrefn
save @m.xdut.xdacb.xmsw_pn.msky130_fd_pr__nfet_01v8[id]
save @m.xdut.xdacb.xmsw_nn.msky130_fd_pr__nfet_01v8[id]
* op-amp #1's bias cell
save @m.xdut.xbias1.xmp1.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xbias1.xmp2.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xbias1.xmp3.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xbias1.xms1.msky130_fd_pr__pfet_01v8[id]
* op-amp #2's bias cell
save @m.xdut.xbias2.xmp1.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xbias2.xmp2.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xbias2.xmp3.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xbias2.xms1.msky130_fd_pr__pfet_01v8[id]
* calibration replica
save @m.xdut.xcal.xreplica.xminvp.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xcal.xreplica.xmcharge.msky130_fd_pr__pfet_01v8[id]
save @r.xdut.xcal.xreplica.xrup1.rhead[i]
* calibration comparator
save @m.xdut.xcal.xcomparator.xmck1p.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xcal.xcomparator.xmck2p.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xcal.xcomparator.xmlpp.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xcal.xcomparator.xmlpn.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xcal.xcomparator.xmrlp.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xcal.xcomparator.xmrln.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xcal.xcomparator.xmrdp.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xcal.xcomparator.xmrdn.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xcal.xcomparator.xmb1pp.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xcal.xcomparator.xmb2pp.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xcal.xcomparator.xmb1np.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xcal.xcomparator.xmb2np.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xcal.xcomparator.xmsqp1.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xcal.xcomparator.xmsqp2.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xcal.xcomparator.xmsnp1.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xcal.xcomparator.xmsnp2.msky130_fd_pr__pfet_01v8[id]
* logic's standard-cell buffers
save @m.xdut.xbuf_clk.x1.msky130_fd_pr__pfet_01v8_hvt[id]
save @m.xdut.xbuf_clk.x3.msky130_fd_pr__pfet_01v8_hvt[id]
save @m.xdut.xbuf_rst_n.x1.msky130_fd_pr__pfet_01v8_hvt[id]
save @m.xdut.xbuf_rst_n.x3.msky130_fd_pr__pfet_01v8_hvt[id]
save @m.xdut.xbuf_cal.x1.msky130_fd_pr__pfet_01v8_hvt[id]
save @m.xdut.xbuf_cal.x3.msky130_fd_pr__pfet_01v8_hvt[id]
save @m.xdut.xbuf_comp.x1.msky130_fd_pr__pfet_01v8_hvt[id]
save @m.xdut.xbuf_comp.x3.msky130_fd_pr__pfet_01v8_hvt[id]
save @m.xdut.xbuf_bit.x1.msky130_fd_pr__pfet_01v8_hvt[id]
save @m.xdut.xbuf_bit.x3.msky130_fd_pr__pfet_01v8_hvt[id]
save @m.xdut.xbuf_t4.x4.msky130_fd_pr__pfet_01v8_hvt[id]
save @m.xdut.xbuf_t4.x6.msky130_fd_pr__pfet_01v8_hvt[id]
save @m.xdut.xbuf_t4.x7.msky130_fd_pr__pfet_01v8_hvt[id]
save @m.xdut.xbuf_t4.x8.msky130_fd_pr__pfet_01v8_hvt[id]
save @m.xdut.xbuf_t4.x9.msky130_fd_pr__pfet_01v8_hvt[id]
save @m.xdut.xbuf_t3.x1.msky130_fd_pr__pfet_01v8_hvt[id]
save @m.xdut.xbuf_t3.x3.msky130_fd_pr__pfet_01v8_hvt[id]
save @m.xdut.xbuf_t3.x4.msky130_fd_pr__pfet_01v8_hvt[id]
save @m.xdut.xbuf_t2.x1.msky130_fd_pr__pfet_01v8_hvt[id]
save @m.xdut.xbuf_t2.x3.msky130_fd_pr__pfet_01v8_hvt[id]
save @m.xdut.xbuf_t1.x1.msky130_fd_pr__pfet_01v8_hvt[id]
save @m.xdut.xbuf_t1.x3.msky130_fd_pr__pfet_01v8_hvt[id]
save @m.xdut.xbuf_t0.x1.msky130_fd_pr__pfet_01v8_hvt[id]
save @m.xdut.xbuf_t0.x3.msky130_fd_pr__pfet_01v8_hvt[id]
save @m.xdut.xbuf_charge.x1.msky130_fd_pr__pfet_01v8_hvt[id]
save @m.xdut.xbuf_charge.x3.msky130_fd_pr__pfet_01v8_hvt[id]
save @m.xdut.xbuf_reset.x1.msky130_fd_pr__pfet_01v8_hvt[id]
save @m.xdut.xbuf_reset.x3.msky130_fd_pr__pfet_01v8_hvt[id]
save @m.xdut.xbuf_cal_clk.x1.msky130_fd_pr__pfet_01v8_hvt[id]
save @m.xdut.xbuf_cal_clk.x3.msky130_fd_pr__pfet_01v8_hvt[id]
save @m.xdut.xbuf_cal_clk.x4.msky130_fd_pr__pfet_01v8_hvt[id]
save @m.xdut.xbuf_done.x1.msky130_fd_pr__pfet_01v8_hvt[id]
save @m.xdut.xbuf_done.x3.msky130_fd_pr__pfet_01v8_hvt[id]
save @m.xdut.xbuf_done.x4.msky130_fd_pr__pfet_01v8_hvt[id]
save @m.xdut.xbuf_rst.x1.msky130_fd_pr__pfet_01v8_hvt[id]
save @m.xdut.xbuf_rst.x3.msky130_fd_pr__pfet_01v8_hvt[id]
save @m.xdut.xbuf_rst.x4.msky130_fd_pr__pfet_01v8_hvt[id]
save @m.xdut.xinv_rstb.x2.msky130_fd_pr__pfet_01v8_hvt[id]
save @m.xdut.xinv_rstb.x5.msky130_fd_pr__pfet_01v8_hvt[id]
save @m.xdut.xinv_rstb.x6.msky130_fd_pr__pfet_01v8_hvt[id]
save @m.xdut.xinv_rstb.x7.msky130_fd_pr__pfet_01v8_hvt[id]
save @m.xdut.xbuf_ovl.x1.msky130_fd_pr__pfet_01v8_hvt[id]
save @m.xdut.xbuf_ovl.x3.msky130_fd_pr__pfet_01v8_hvt[id]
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

* SUPPLY CURRENT OF EACH BLOCK WHILE CONVERTING
* Current drawn from the pin named, and its power as power_mw counts it.
* op-amp #1, resonator
let i_opamp1 = 0
let i_opamp1 = i_opamp1 + @m.xdut.xloop.xop1.x1.msky130_fd_pr__pfet_01v8_lvt[id]
let i_opamp1 = i_opamp1 + @m.xdut.xloop.xop1.x2.msky130_fd_pr__pfet_01v8_lvt[id]
let i_opamp1 = i_opamp1 + @m.xdut.xloop.xop1.x6.msky130_fd_pr__pfet_01v8_lvt[id]
let i_opamp1 = i_opamp1 + @m.xdut.xloop.xop1.x20.msky130_fd_pr__pfet_01v8_lvt[id]
let i_opamp1 = i_opamp1 + @m.xdut.xloop.xop1.x27.msky130_fd_pr__pfet_01v8_lvt[id]
let i_opamp1 = i_opamp1 + @m.xdut.xloop.xop1.x33.msky130_fd_pr__pfet_01v8_lvt[id]
let i_opamp1 = i_opamp1 + @m.xdut.xloop.xop1.x34.msky130_fd_pr__pfet_01v8_lvt[id]
let i_opamp1 = i_opamp1 + @m.xdut.xloop.xop1.x40.msky130_fd_pr__pfet_01v8_lvt[id]
let i_opamp1 = i_opamp1 + @m.xdut.xloop.xop1.x144.msky130_fd_pr__pfet_01v8_lvt[id]
* op-amp #2, integrator
let i_opamp2 = 0
let i_opamp2 = i_opamp2 + @m.xdut.xloop.xop2.x1.msky130_fd_pr__pfet_01v8_lvt[id]
let i_opamp2 = i_opamp2 + @m.xdut.xloop.xop2.x2.msky130_fd_pr__pfet_01v8_lvt[id]
let i_opamp2 = i_opamp2 + @m.xdut.xloop.xop2.x6.msky130_fd_pr__pfet_01v8_lvt[id]
let i_opamp2 = i_opamp2 + @m.xdut.xloop.xop2.x20.msky130_fd_pr__pfet_01v8_lvt[id]
let i_opamp2 = i_opamp2 + @m.xdut.xloop.xop2.x27.msky130_fd_pr__pfet_01v8_lvt[id]
let i_opamp2 = i_opamp2 + @m.xdut.xloop.xop2.x33.msky130_fd_pr__pfet_01v8_lvt[id]
let i_opamp2 = i_opamp2 + @m.xdut.xloop.xop2.x34.msky130_fd_pr__pfet_01v8_lvt[id]
let i_opamp2 = i_opamp2 + @m.xdut.xloop.xop2.x40.msky130_fd_pr__pfet_01v8_lvt[id]
let i_opamp2 = i_opamp2 + @m.xdut.xloop.xop2.x144.msky130_fd_pr__pfet_01v8_lvt[id]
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
* loop DAC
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
* loop DAC, from vrefp
let i_dac_refp = 0
let i_dac_refp = i_dac_refp + @m.xdut.xdac.xmsw_pp.msky130_fd_pr__pfet_01v8[id]
let i_dac_refp = i_dac_refp + @m.xdut.xdac.xmsw_np.msky130_fd_pr__pfet_01v8[id]
* loop DAC, from vrefn
let i_dac_refn = 0
let i_dac_refn = i_dac_refn - @m.xdut.xdac.xmsw_pn.msky130_fd_pr__nfet_01v8[id]
let i_dac_refn = i_dac_refn - @m.xdut.xdac.xmsw_nn.msky130_fd_pr__nfet_01v8[id]
* bypass DAC
let i_dacb = 0
let i_dacb = i_dacb + @m.xdut.xdacb.xmc1p.msky130_fd_pr__pfet_01v8[id]
let i_dacb = i_dacb + @m.xdut.xdacb.xmc2p.msky130_fd_pr__pfet_01v8[id]
let i_dacb = i_dacb + @m.xdut.xdacb.xmin_p.msky130_fd_pr__pfet_01v8[id]
let i_dacb = i_dacb + @m.xdut.xdacb.xmdm_p.msky130_fd_pr__pfet_01v8[id]
let i_dacb = i_dacb + @m.xdut.xdacb.xflop_p.xmm2p.msky130_fd_pr__pfet_01v8[id]
let i_dacb = i_dacb + @m.xdut.xdacb.xflop_p.xmm3p.msky130_fd_pr__pfet_01v8[id]
let i_dacb = i_dacb + @m.xdut.xdacb.xflop_p.xms2p.msky130_fd_pr__pfet_01v8[id]
let i_dacb = i_dacb + @m.xdut.xdacb.xflop_p.xms3p.msky130_fd_pr__pfet_01v8[id]
let i_dacb = i_dacb + @m.xdut.xdacb.xflop_p.xmd1p.msky130_fd_pr__pfet_01v8[id]
let i_dacb = i_dacb + @m.xdut.xdacb.xflop_p.xmd2p.msky130_fd_pr__pfet_01v8[id]
let i_dacb = i_dacb + @m.xdut.xdacb.xflop_n.xmm2p.msky130_fd_pr__pfet_01v8[id]
let i_dacb = i_dacb + @m.xdut.xdacb.xflop_n.xmm3p.msky130_fd_pr__pfet_01v8[id]
let i_dacb = i_dacb + @m.xdut.xdacb.xflop_n.xms2p.msky130_fd_pr__pfet_01v8[id]
let i_dacb = i_dacb + @m.xdut.xdacb.xflop_n.xms3p.msky130_fd_pr__pfet_01v8[id]
let i_dacb = i_dacb + @m.xdut.xdacb.xflop_n.xmd1p.msky130_fd_pr__pfet_01v8[id]
let i_dacb = i_dacb + @m.xdut.xdacb.xflop_n.xmd2p.msky130_fd_pr__pfet_01v8[id]
let i_dacb = i_dacb + @m.xdut.xdacb.xmq1p.msky130_fd_pr__pfet_01v8[id]
let i_dacb = i_dacb + @m.xdut.xdacb.xmq2p.msky130_fd_pr__pfet_01v8[id]
let i_dacb = i_dacb + @m.xdut.xdacb.xmqd_p.msky130_fd_pr__pfet_01v8[id]
* bypass DAC, from vrefp
let i_dacb_refp = 0
let i_dacb_refp = i_dacb_refp + @m.xdut.xdacb.xmsw_pp.msky130_fd_pr__pfet_01v8[id]
let i_dacb_refp = i_dacb_refp + @m.xdut.xdacb.xmsw_np.msky130_fd_pr__pfet_01v8[id]
* bypass DAC, from vrefn
let i_dacb_refn = 0
let i_dacb_refn = i_dacb_refn - @m.xdut.xdacb.xmsw_pn.msky130_fd_pr__nfet_01v8[id]
let i_dacb_refn = i_dacb_refn - @m.xdut.xdacb.xmsw_nn.msky130_fd_pr__nfet_01v8[id]
* op-amp #1's bias cell
let i_bias1 = 0
let i_bias1 = i_bias1 + @m.xdut.xbias1.xmp1.msky130_fd_pr__pfet_01v8[id]
let i_bias1 = i_bias1 + @m.xdut.xbias1.xmp2.msky130_fd_pr__pfet_01v8[id]
let i_bias1 = i_bias1 + @m.xdut.xbias1.xmp3.msky130_fd_pr__pfet_01v8[id]
let i_bias1 = i_bias1 + @m.xdut.xbias1.xms1.msky130_fd_pr__pfet_01v8[id]
* op-amp #2's bias cell
let i_bias2 = 0
let i_bias2 = i_bias2 + @m.xdut.xbias2.xmp1.msky130_fd_pr__pfet_01v8[id]
let i_bias2 = i_bias2 + @m.xdut.xbias2.xmp2.msky130_fd_pr__pfet_01v8[id]
let i_bias2 = i_bias2 + @m.xdut.xbias2.xmp3.msky130_fd_pr__pfet_01v8[id]
let i_bias2 = i_bias2 + @m.xdut.xbias2.xms1.msky130_fd_pr__pfet_01v8[id]
* calibration replica
let i_replica = 0
let i_replica = i_replica + @m.xdut.xcal.xreplica.xminvp.msky130_fd_pr__pfet_01v8[id]
let i_replica = i_replica + @m.xdut.xcal.xreplica.xmcharge.msky130_fd_pr__pfet_01v8[id]
let i_replica = i_replica + @r.xdut.xcal.xreplica.xrup1.rhead[i]
* calibration comparator
let i_cal_comparator = 0
let i_cal_comparator = i_cal_comparator + @m.xdut.xcal.xcomparator.xmck1p.msky130_fd_pr__pfet_01v8[id]
let i_cal_comparator = i_cal_comparator + @m.xdut.xcal.xcomparator.xmck2p.msky130_fd_pr__pfet_01v8[id]
let i_cal_comparator = i_cal_comparator + @m.xdut.xcal.xcomparator.xmlpp.msky130_fd_pr__pfet_01v8[id]
let i_cal_comparator = i_cal_comparator + @m.xdut.xcal.xcomparator.xmlpn.msky130_fd_pr__pfet_01v8[id]
let i_cal_comparator = i_cal_comparator + @m.xdut.xcal.xcomparator.xmrlp.msky130_fd_pr__pfet_01v8[id]
let i_cal_comparator = i_cal_comparator + @m.xdut.xcal.xcomparator.xmrln.msky130_fd_pr__pfet_01v8[id]
let i_cal_comparator = i_cal_comparator + @m.xdut.xcal.xcomparator.xmrdp.msky130_fd_pr__pfet_01v8[id]
let i_cal_comparator = i_cal_comparator + @m.xdut.xcal.xcomparator.xmrdn.msky130_fd_pr__pfet_01v8[id]
let i_cal_comparator = i_cal_comparator + @m.xdut.xcal.xcomparator.xmb1pp.msky130_fd_pr__pfet_01v8[id]
let i_cal_comparator = i_cal_comparator + @m.xdut.xcal.xcomparator.xmb2pp.msky130_fd_pr__pfet_01v8[id]
let i_cal_comparator = i_cal_comparator + @m.xdut.xcal.xcomparator.xmb1np.msky130_fd_pr__pfet_01v8[id]
let i_cal_comparator = i_cal_comparator + @m.xdut.xcal.xcomparator.xmb2np.msky130_fd_pr__pfet_01v8[id]
let i_cal_comparator = i_cal_comparator + @m.xdut.xcal.xcomparator.xmsqp1.msky130_fd_pr__pfet_01v8[id]
let i_cal_comparator = i_cal_comparator + @m.xdut.xcal.xcomparator.xmsqp2.msky130_fd_pr__pfet_01v8[id]
let i_cal_comparator = i_cal_comparator + @m.xdut.xcal.xcomparator.xmsnp1.msky130_fd_pr__pfet_01v8[id]
let i_cal_comparator = i_cal_comparator + @m.xdut.xcal.xcomparator.xmsnp2.msky130_fd_pr__pfet_01v8[id]
* logic's standard-cell buffers
let i_buffers = 0
let i_buffers = i_buffers + @m.xdut.xbuf_clk.x1.msky130_fd_pr__pfet_01v8_hvt[id]
let i_buffers = i_buffers + @m.xdut.xbuf_clk.x3.msky130_fd_pr__pfet_01v8_hvt[id]
let i_buffers = i_buffers + @m.xdut.xbuf_rst_n.x1.msky130_fd_pr__pfet_01v8_hvt[id]
let i_buffers = i_buffers + @m.xdut.xbuf_rst_n.x3.msky130_fd_pr__pfet_01v8_hvt[id]
let i_buffers = i_buffers + @m.xdut.xbuf_cal.x1.msky130_fd_pr__pfet_01v8_hvt[id]
let i_buffers = i_buffers + @m.xdut.xbuf_cal.x3.msky130_fd_pr__pfet_01v8_hvt[id]
let i_buffers = i_buffers + @m.xdut.xbuf_comp.x1.msky130_fd_pr__pfet_01v8_hvt[id]
let i_buffers = i_buffers + @m.xdut.xbuf_comp.x3.msky130_fd_pr__pfet_01v8_hvt[id]
let i_buffers = i_buffers + @m.xdut.xbuf_bit.x1.msky130_fd_pr__pfet_01v8_hvt[id]
let i_buffers = i_buffers + @m.xdut.xbuf_bit.x3.msky130_fd_pr__pfet_01v8_hvt[id]
let i_buffers = i_buffers + @m.xdut.xbuf_t4.x4.msky130_fd_pr__pfet_01v8_hvt[id]
let i_buffers = i_buffers + @m.xdut.xbuf_t4.x6.msky130_fd_pr__pfet_01v8_hvt[id]
let i_buffers = i_buffers + @m.xdut.xbuf_t4.x7.msky130_fd_pr__pfet_01v8_hvt[id]
let i_buffers = i_buffers + @m.xdut.xbuf_t4.x8.msky130_fd_pr__pfet_01v8_hvt[id]
let i_buffers = i_buffers + @m.xdut.xbuf_t4.x9.msky130_fd_pr__pfet_01v8_hvt[id]
let i_buffers = i_buffers + @m.xdut.xbuf_t3.x1.msky130_fd_pr__pfet_01v8_hvt[id]
let i_buffers = i_buffers + @m.xdut.xbuf_t3.x3.msky130_fd_pr__pfet_01v8_hvt[id]
let i_buffers = i_buffers + @m.xdut.xbuf_t3.x4.msky130_fd_pr__pfet_01v8_hvt[id]
let i_buffers = i_buffers + @m.xdut.xbuf_t2.x1.msky130_fd_pr__pfet_01v8_hvt[id]
let i_buffers = i_buffers + @m.xdut.xbuf_t2.x3.msky130_fd_pr__pfet_01v8_hvt[id]
let i_buffers = i_buffers + @m.xdut.xbuf_t1.x1.msky130_fd_pr__pfet_01v8_hvt[id]
let i_buffers = i_buffers + @m.xdut.xbuf_t1.x3.msky130_fd_pr__pfet_01v8_hvt[id]
let i_buffers = i_buffers + @m.xdut.xbuf_t0.x1.msky130_fd_pr__pfet_01v8_hvt[id]
let i_buffers = i_buffers + @m.xdut.xbuf_t0.x3.msky130_fd_pr__pfet_01v8_hvt[id]
let i_buffers = i_buffers + @m.xdut.xbuf_charge.x1.msky130_fd_pr__pfet_01v8_hvt[id]
let i_buffers = i_buffers + @m.xdut.xbuf_charge.x3.msky130_fd_pr__pfet_01v8_hvt[id]
let i_buffers = i_buffers + @m.xdut.xbuf_reset.x1.msky130_fd_pr__pfet_01v8_hvt[id]
let i_buffers = i_buffers + @m.xdut.xbuf_reset.x3.msky130_fd_pr__pfet_01v8_hvt[id]
let i_buffers = i_buffers + @m.xdut.xbuf_cal_clk.x1.msky130_fd_pr__pfet_01v8_hvt[id]
let i_buffers = i_buffers + @m.xdut.xbuf_cal_clk.x3.msky130_fd_pr__pfet_01v8_hvt[id]
let i_buffers = i_buffers + @m.xdut.xbuf_cal_clk.x4.msky130_fd_pr__pfet_01v8_hvt[id]
let i_buffers = i_buffers + @m.xdut.xbuf_done.x1.msky130_fd_pr__pfet_01v8_hvt[id]
let i_buffers = i_buffers + @m.xdut.xbuf_done.x3.msky130_fd_pr__pfet_01v8_hvt[id]
let i_buffers = i_buffers + @m.xdut.xbuf_done.x4.msky130_fd_pr__pfet_01v8_hvt[id]
let i_buffers = i_buffers + @m.xdut.xbuf_rst.x1.msky130_fd_pr__pfet_01v8_hvt[id]
let i_buffers = i_buffers + @m.xdut.xbuf_rst.x3.msky130_fd_pr__pfet_01v8_hvt[id]
let i_buffers = i_buffers + @m.xdut.xbuf_rst.x4.msky130_fd_pr__pfet_01v8_hvt[id]
let i_buffers = i_buffers + @m.xdut.xinv_rstb.x2.msky130_fd_pr__pfet_01v8_hvt[id]
let i_buffers = i_buffers + @m.xdut.xinv_rstb.x5.msky130_fd_pr__pfet_01v8_hvt[id]
let i_buffers = i_buffers + @m.xdut.xinv_rstb.x6.msky130_fd_pr__pfet_01v8_hvt[id]
let i_buffers = i_buffers + @m.xdut.xinv_rstb.x7.msky130_fd_pr__pfet_01v8_hvt[id]
let i_buffers = i_buffers + @m.xdut.xbuf_ovl.x1.msky130_fd_pr__pfet_01v8_hvt[id]
let i_buffers = i_buffers + @m.xdut.xbuf_ovl.x3.msky130_fd_pr__pfet_01v8_hvt[id]
meas tran iavg_opamp1 avg i_opamp1 from=$&ttone to=$&tstop
meas tran iavg_opamp2 avg i_opamp2 from=$&ttone to=$&tstop
meas tran iavg_quantizer avg i_quantizer from=$&ttone to=$&tstop
meas tran iavg_dac avg i_dac from=$&ttone to=$&tstop
meas tran iavg_dac_refp avg i_dac_refp from=$&ttone to=$&tstop
meas tran iavg_dac_refn avg i_dac_refn from=$&ttone to=$&tstop
meas tran iavg_dacb avg i_dacb from=$&ttone to=$&tstop
meas tran iavg_dacb_refp avg i_dacb_refp from=$&ttone to=$&tstop
meas tran iavg_dacb_refn avg i_dacb_refn from=$&ttone to=$&tstop
meas tran iavg_bias1 avg i_bias1 from=$&ttone to=$&tstop
meas tran iavg_bias2 avg i_bias2 from=$&ttone to=$&tstop
meas tran iavg_replica avg i_replica from=$&ttone to=$&tstop
meas tran iavg_cal_comparator avg i_cal_comparator from=$&ttone to=$&tstop
meas tran iavg_buffers avg i_buffers from=$&ttone to=$&tstop
let supply_opamp1_ua = 1e6*iavg_opamp1
let power_opamp1_uw = abs(vsupply*supply_opamp1_ua)
let supply_opamp2_ua = 1e6*iavg_opamp2
let power_opamp2_uw = abs(vsupply*supply_opamp2_ua)
let supply_quantizer_ua = 1e6*iavg_quantizer
let power_quantizer_uw = abs(vsupply*supply_quantizer_ua)
let supply_dac_ua = 1e6*iavg_dac
let power_dac_uw = abs(vsupply*supply_dac_ua)
let supply_dac_refp_ua = 1e6*iavg_dac_refp
let power_dac_refp_uw = abs(vrefplus*supply_dac_refp_ua)
let supply_dac_refn_ua = 1e6*iavg_dac_refn
let power_dac_refn_uw = abs(vrefminus*supply_dac_refn_ua)
let supply_dacb_ua = 1e6*iavg_dacb
let power_dacb_uw = abs(vsupply*supply_dacb_ua)
let supply_dacb_refp_ua = 1e6*iavg_dacb_refp
let power_dacb_refp_uw = abs(vrefplus*supply_dacb_refp_ua)
let supply_dacb_refn_ua = 1e6*iavg_dacb_refn
let power_dacb_refn_uw = abs(vrefminus*supply_dacb_refn_ua)
let supply_bias1_ua = 1e6*iavg_bias1
let power_bias1_uw = abs(vsupply*supply_bias1_ua)
let supply_bias2_ua = 1e6*iavg_bias2
let power_bias2_uw = abs(vsupply*supply_bias2_ua)
let supply_replica_ua = 1e6*iavg_replica
let power_replica_uw = abs(vsupply*supply_replica_ua)
let supply_cal_comparator_ua = 1e6*iavg_cal_comparator
let power_cal_comparator_uw = abs(vsupply*supply_cal_comparator_ua)
let supply_buffers_ua = 1e6*iavg_buffers
let power_buffers_uw = abs(vsupply*supply_buffers_ua)
* the blocks summed against the measured total: the rest, at vdd and in power
let supply_total_ua = -1e6*isupply
let supply_blocks_ua = supply_opamp1_ua + supply_opamp2_ua + supply_quantizer_ua + supply_dac_ua + supply_dacb_ua + supply_bias1_ua + supply_bias2_ua + supply_replica_ua + supply_cal_comparator_ua + supply_buffers_ua
let supply_rest_ua = supply_total_ua - supply_blocks_ua
let power_blocks_uw = power_opamp1_uw + power_opamp2_uw + power_quantizer_uw + power_dac_uw + power_dac_refp_uw + power_dac_refn_uw + power_dacb_uw + power_dacb_refp_uw + power_dacb_refn_uw + power_bias1_uw + power_bias2_uw + power_replica_uw + power_cal_comparator_uw + power_buffers_uw
let power_rest_uw = 1e3*power_mw - power_blocks_uw
print supply_opamp1_ua power_opamp1_uw
print supply_opamp2_ua power_opamp2_uw
print supply_quantizer_ua power_quantizer_uw
print supply_dac_ua power_dac_uw
print supply_dac_refp_ua power_dac_refp_uw
print supply_dac_refn_ua power_dac_refn_uw
print supply_dacb_ua power_dacb_uw
print supply_dacb_refp_ua power_dacb_refp_uw
print supply_dacb_refn_ua power_dacb_refn_uw
print supply_bias1_ua power_bias1_uw
print supply_bias2_ua power_bias2_uw
print supply_replica_ua power_replica_uw
print supply_cal_comparator_ua power_cal_comparator_uw
print supply_buffers_ua power_buffers_uw
print supply_total_ua supply_blocks_ua supply_rest_ua power_blocks_uw power_rest_uw
.endc
.end
