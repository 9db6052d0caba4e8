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
