Input-referred noise of the loop filter, DAC and bias, 10 Hz to 500 kHz (.noise estimate)
.include ../levels/loopfilter.spice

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
* Differential source of 2 x 200 Ohm around vcm; noise is referred to vin.
vin in_p vcm dc 0 ac 1
rsp in_p inp 200
rsn vcm inn 200

* TRIM AT THE NOMINAL CODE 12
vt4 t4 0 0
vt3 t3 0 {vdd}
vt2 t2 0 {vdd}
vt1 t1 0 0
vt0 t0 0 0

* DEVICE
vclk clk 0 0
vd d 0 {vdd}
vdn dn 0 0
xloop inp inn dacp dacn outp outn qp qn t4 t3 t2 t1 t0 vcm ibias vdd 0 loopfilter
xdac d dn clk vrefp vrefn dacp dacn bit vdd 0 dac
xbias vdd 0 ibias bias
xquant qp qn clk q qb vdd 0 comparator

.control
noise v(outp,outn) vin dec 20 10 500k
setplot noise2
let input_noise_uv = inoise_total*1e6
print input_noise_uv

* BALANCE CHECK
op
let output_offset_mv = 1e3*(v(outp) - v(outn))
print output_offset_mv
.endc
.end
