Input-referred noise of the loop filter, DAC and bias, 10 Hz to 500 kHz (.noise estimate)
.include ../levels/loopfilter.spice

* SUPPLY AND REFERENCES
vsup vdd_source 0 {vdd}
rsup vdd_source vdd 0.2
vcm_source vcm_s 0 {vcm}
rcm vcm_s vcm 10
vrefp_source vrefp_s 0 {vcm+vref}
rrefp vrefp_s vrefp 5
vrefn_source vrefn_s 0 {vcm-vref}
rrefn vrefn_s vrefn 5

* INPUT
* Differential source of 2 x 200 Ohm at +full scale, which balances the DAC held at d = 1
* and keeps the resonator's DC gain of 10 from driving the op-amp to a rail. Noise is
* referred to vin.
vneg in_n 0 {vcm-vref}
vin in_p in_n dc {2*vref} ac 1
rsp in_p inp 200
rsn in_n inn 200

* TRIM AT THE NOMINAL CODE 12
vt4 t4 0 0
vt3 t3 0 {vdd}
vt2 t2 0 {vdd}
vt1 t1 0 0
vt0 t0 0 0

* DEVICE
* The DAC holds one state with its clock low. Its flip-flops start from d = 1 by node
* sets, which gmin stepping would drop, so the operating point comes by source stepping.
* Where the solver still lands on the other bit, the input is set to the other full scale.
.option gminsteps=0
.nodeset v(xdac.xflop_n.master_in)=1.7 v(xdac.xflop_n.slave_out)=1.7 v(xdac.xflop_p.master_in)=0 v(xdac.xflop_p.slave_out)=0
vclk clk 0 0
vd d 0 {vdd}
vdn dn 0 0
xloop inp inn dacp dacn outp outn qp qn t4 t3 t2 t1 t0 vcm ibias vdd 0 loopfilter
xdac d dn clk vrefp vrefn dacp dacn vdd 0 dac
xbias vdd 0 ibias bias
xquant qp qn clk q qb vdd 0 comparator

.csparam fullscale={2*vref}
.csparam highside={vcm+vref}
.control
op
if v(dacp) < v(dacn)
  let flipped = -fullscale
  alter vin dc = $&flipped
  alter vneg dc = $&highside
end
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
