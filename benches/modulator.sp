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
.endc
.end
