Third-order CT sigma-delta modulator sdm3 on transistors: calibration, an overload burst and its recovery
.include ../levels/sdm3.spice
.include sdm3_bench.spice

.param period=31.25n
* CLOCKS
* Calibration ends near clock 100. A burst from clock 160 to 360, 300 clocks of recovery, then the
* 256 clocks that the post measures, from clock 660.
.param clocks=917
.param tstop={clocks*period}
.param ttone={660*period}
* The modulator3 bench's tone, -6 dBFS on bin 7 of 2048, and on top of it for 200 clocks a
* differential step of the full scale, 1 V, which drives the loop far beyond its stable range.
.param fin={7/(2048*period)}
.param ain={0.5*0.50119}
.param vburst=1
.param tburst={160*period}
.param tburst_end={360*period}

.control
set xtrtol=1
set wr_singlescale
tran 1n $&tstop 0 3n
wrdata out.txt v(clk) v(out) v(done)
wrdata ovl.txt v(ovl)
let vq = v(xdut.qp) - v(xdut.qn)
wrdata quant.txt vq
.endc
.end
