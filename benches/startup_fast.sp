sdm on transistors powering up from a 100 ns supply ramp, references and input at rest, then converting
.include ../levels/sdm.spice

.param period=31.25n
* SUPPLY RAMP
* 0 to vdd in 100 ns, linear: a supply switched on hard, as fast as a board's decoupling lets it
* rise, faster than the op-amp settles (its common-mode loop, and the loop filter's resonance, 0.55
* us). The clock runs from the start, as from an oscillator on a supply of its own, so the
* quantizer, the DAC and the logic see edges while the supply rises.
.param tramp=100n
.param tup={4*period}
* CLOCKS
* 4 of the ramp, rst_n released 64 clocks after it, the search's 97 clocks to done, then about
* 65 clocks that the post measures.
.param clocks=232
.param tstop={clocks*period}
.param trelease={tup+64.25*period}

* SUPPLY AND REFERENCES
* The modulator bench's sources and source resistances. Only the supply moves: vcm and the
* references stand at their values from the start, as from a reference that is up before the
* supply (the DAC's PMOS switches have their wells on vrefp, so no junction of theirs conducts).
vsup vdd_source 0 pwl(0 0 {tramp} {vdd})
rsup vdd_source vdd 0.2
vcm_source vcm_s 0 {vcm}
rcm vcm_s vcm 10
vrefp_source vrefp_s 0 {vcm+vref}
rrefp vrefp_s vrefp 5
vrefn_source vrefn_s 0 {vcm-vref}
rrefn vrefn_s vrefn 5

* CLOCK AND CONTROL
* The clock runs from the start. rst_n is held low through the ramp and for 2 us (64 clocks) after it,
* the least that the datasheet asks: the replica's threshold divider (vth, 132 kOhm on 2.48 pF,
* 0.33 us at tt) must settle before the search's first decision (design failure note, the
* calibration's threshold after a fast supply ramp). Released a quarter period before a rising
* edge, through 1 kOhm. cal stays low, so the search starts from the release of rst_n (its
* synchroniser resets to 1).
vclk clk_s 0 pulse(0 {vdd} {period/2} 100p 100p {period/2-100p} {period})
rclk clk_s clk 50
vrst rst_s 0 pwl(0 0 {trelease} 0 {trelease+200p} {vdd})
rrst rst_s rst_n 1k
vcal cal_s 0 0
rcal cal_s cal 1k

* INPUT
* Generator of 2 x 200 Ohm at vcm.
vip in_p 0 {vcm}
vin in_n 0 {vcm}
rsp in_p inp 200
rsn in_n inn 200

* DEVICE
xdut vdd 0 inp inn vcm vrefp vrefn clk rst_n cal out t4 t3 t2 t1 t0 done sdm

* LOADS
xload_out out 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xload_done done 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2

.save v(clk) v(out) v(done) v(t4) v(t3) v(t2) v(t1) v(t0) v(xdut.qp) v(xdut.qn) v(vdd) v(vcm) v(rst_n)
+ v(xdut.outp) v(xdut.outn)
.csparam tstop={tstop}

* SIMULATOR
* As sdm's modulator bench: KLU and bypass, at the configuration's xtrtol of 2 (benches/modulator.sp).
.options klu bypass=1

.control
set wr_singlescale
tran 1n $&tstop 0 3n
wrdata out.txt v(clk) v(out) v(done)
let vq = v(xdut.qp) - v(xdut.qn)
wrdata quant.txt vq
* Trim code, for the code that the search found.
wrdata trim.txt v(t4) v(t3) v(t2) v(t1) v(t0)
* The op-amp's output common mode, with the supply, vcm and rst_n.
let cm_res = (v(xdut.outp) + v(xdut.outn))/2
wrdata cm.txt v(vdd) v(vcm) v(rst_n) cm_res
.endc
.end
