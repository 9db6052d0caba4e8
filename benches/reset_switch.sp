sdm3 reset switch: Ron closed, and open its leakage and junction load on the virtual-ground side
* Side a is the op-amp's side, b the virtual ground or resonator midpoint, which sits at vcm.
.param closed=1 da=0 db=0.01

* SUPPLY AND REFERENCES
vsup vdd 0 {vdd}

* SWITCH UNDER TEST
* Gates through the reset line's buffer resistance, about 1 kOhm
vg gs 0 {closed*vdd}
rg gs g 1k
vgb gbs 0 {(1-closed)*vdd}
rgb gbs gb 1k
va a 0 dc {vcm+da} ac 0
vb b 0 dc {vcm+da+db} ac 1
xsw a b g gb vdd 0 reset_switch

.control
* CLOSED: Ron at vcm and at vcm -+ 0.3 V, the largest swing of a state at the reset's start;
* 10 mV across the switch.
let ron_max = 0
foreach v -0.3 0 0.3
  alterparam closed = 1
  alterparam da = $v
  alterparam db = 0.01
  reset
  op
  let ron = 0.01/abs(i(vb))
  if ron > ron_max
    let ron_max = ron
  end
  destroy op1
end
let ron_ohm = ron_max
print ron_ohm
* against the largest capacitor it resets, Cint = 8.91 pF at code 12
let ron_cint_ns = ron_max*8.91e-12*1e9
print ron_cint_ns

* OPEN: leakage into b held at vcm, with a at vcm -+ 0.4 V
let leak_max = 0
foreach v -0.4 0.4
  alterparam closed = 0
  alterparam da = $v
  alterparam db = -$v
  reset
  op
  let leak = abs(i(vb))
  if leak > leak_max
    let leak_max = leak
  end
  destroy op1
end
let leakage_pa = leak_max*1e12
print leakage_pa

* OPEN: capacitance that each side sees at vcm, the other held at vcm, at 1 MHz. A resonator
* midpoint carries side b of one switch (across C3), a virtual ground side b of one (Cint, C1).
alterparam closed = 0
alterparam da = 0
alterparam db = 0
reset
ac lin 1 1meg 1meg
let c_open_b_ff = imag(-i(vb))/(2*pi*1e6)*1e15
print c_open_b_ff
alter @vb[acmag] = 0
alter @va[acmag] = 1
ac lin 1 1meg 1meg
let c_open_a_ff = imag(-i(va))/(2*pi*1e6)*1e15
print c_open_a_ff
.endc
.end
