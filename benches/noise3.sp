sdm3: input-referred noise of the loop filter, DAC and bias, 10 Hz to 500 kHz (.noise estimate)
.include ../levels/loopfilter3.spice

* SUPPLY AND REFERENCES
* Both reference pins sit at vcm, so the DAC's output is mid-scale, its average over a
* bitstream, whatever bit its flip-flops hold at the operating point. Its switches still
* carry their on-resistance noise.
vsup vdd_source 0 {vdd}
rsup vdd_source vdd 0.2
vcm_source vcm_s 0 {vcm}
rcm vcm_s vcm 10
rrefp vcm_s vrefp 5
rrefn vcm_s vrefn 5

* INPUT
* Differential source of 2 x 200 Ohm; noise is referred to vin. Its DC, vbal_p less vbal_n, is the
* balance search's (benches/balance3.inc): the offset current that the DAC's average carries in the
* modulator, here through Rin1, whose value Rd1 shares; a few millivolts under mismatch.
.csparam vcm_v={vcm}
.csparam vref_v={vref}
vbal_p in_pb 0 {vcm}
vbal_n in_nb 0 {vcm}
vin in_p in_pb dc 0 ac 1
rsp in_p inp 200
rsn in_nb inn 200

* TRIM AT THE NOMINAL CODE 12, RESET SWITCHES OPEN
vt4 t4 0 0
vt3 t3 0 {vdd}
vt2 t2 0 {vdd}
vt1 t1 0 0
vt0 t0 0 0
vrst rst 0 0
vrstb rstb 0 {vdd}

* DEVICE
* The DAC's clock is held high: with it low, ss_cold's operating point left the DAC's latches
* between their states, both switches of an output off, and the loop at a rail. The quantizer has a
* clock of its own, held low, in precharge, its input pair's gates loading qp and qn.
vclk clk 0 {vdd}
vqclk qclk 0 0
vd d 0 {vdd}
vdn dn 0 0
* Both DACs of sdm3 on the same bit: xdac drives Rd1 and Ri2, xdacb the bypass Rb; each carries the
* noise of its own switches.
xloop inp inn dacp dacn dbp dbn outp outn qp qn rst rstb t4 t3 t2 t1 t0 vcm ibias1 ibias2 vdd 0 loopfilter3
xdac d dn clk vrefp vrefn dacp dacn bit vdd 0 dac
xdacb d dn clk vrefp vrefn dbp dbn bitb vdd 0 dac
xbias1 vdd 0 ibias1 bias
xbias2 vdd 0 ibias2 bias
xquant qp qn qclk q qb vdd 0 comparator
* The integrator has no DC path of its own (in the modulator the DAC closes it): 245 kOhm across
* each Cint, bench only, sets its operating point with a DC gain of 10, and the balance search its
* offset (at 10 MOhm mismatch samples came out railed, at 1 GOhm the ss_cold operating point). Its
* pole sits at 73 kHz; below it the gain of 10 still holds the resonator's noise down, whose share
* of the band's noise comes mostly from above 73 kHz. Noiseless (noisy=0), since it is not the
* circuit's: its 0.26 pA/rtHz would be 6.4 nV/rtHz at the input.
rdc_a xloop.intp xloop.via 245k noisy=0
rdc_b xloop.intn xloop.vib 245k noisy=0
* At ss_cold the DAC, both its outputs on an NMOS switch at vcm (gate drive 0.8 V), barely holds
* dacp and dacn, and the operating point has a railed solution beside the balanced one: the
* solver starts from the balanced one.
.nodeset v(xloop.intp)={vcm} v(xloop.intn)={vcm} v(outp)={vcm} v(outn)={vcm} v(dacp)={vcm} v(dacn)={vcm}
* The held slave latches of both DACs start from the bit that d holds: at ss_cold gmin stepping
* once left the bypass DAC's between their states, both switches of an output off and the resonator
* at a rail, after a change of a few fF in the op-amp's wiring.
.nodeset v(xdac.xflop_n.slave_in)=0 v(xdac.xflop_p.slave_in)={vdd}
.nodeset v(xdacb.xflop_n.slave_in)=0 v(xdacb.xflop_p.slave_in)={vdd}

.control
.include balance3.inc
* The resonator's output, as for sdm: every source of the loop filter reaches it.
noise v(outp,outn) vin dec 20 10 500k
* the integrated noise is the current plot after the run
let input_noise_uv = inoise_total*1e6
print input_noise_uv

* BALANCE CHECK
* Each op-amp's differential output at the noise run's operating point.
op
let output_offset_mv = 1e3*(v(outp) - v(outn))
let int_offset_mv = 1e3*(v(xloop.intp) - v(xloop.intn))
print output_offset_mv int_offset_mv
.endc
.end
