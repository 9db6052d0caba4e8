trim bank: switch resistance at vcm and the replica bank charged from 0 V
.include ../levels/calibration.spice

.param code=0 charging=0
.param b4={floor(code/16)} b3={floor(code/8)-2*floor(code/16)} b2={floor(code/4)-2*floor(code/8)}
.param b1={floor(code/2)-2*floor(code/4)} b0={code-2*floor(code/2)}

* BANK UNDER TEST
* The replica's own bank: plate on a, switches on b at vcm.
xbank a b t4 t3 t2 t1 t0 0 replica_bank

* TRIM GATES
* Static logic levels through a driver's output resistance
vt4 t4s 0 {b4*vdd}
vt3 t3s 0 {b3*vdd}
vt2 t2s 0 {b2*vdd}
vt1 t1s 0 {b1*vdd}
vt0 t0s 0 {b0*vdd}
rt4 t4s t4 1k
rt3 t3s t3 1k
rt2 t2s t2 1k
rt1 t1s t1 1k
rt0 t0s t0 1k

* DRIVE
* Small signal: a sits at vcm, as a loop capacitor does. Charging: a ramps from 0 V
* to the replica's threshold with b at vcm, as the replica does in a trial.
va as 0 dc {vcm*(1-charging)} ac 1 pwl(0 0 1n 0 401n {0.5441*vdd*charging} 600n {0.5441*vdd*charging})
ra as a 100
vb b 0 dc {vcm}

.save v(a) i(vb) i(va)

.control
set num_threads=1

* RON AND RON*C OF EACH WEIGHT
* The admittance a-b with one weight on, less that with all off, is the weight's
* series branch: tau = Re/Im over omega, C = Im*(1 + (omega*tau)^2)/omega.
* Scalars kept across analyses are shell variables, since each analysis opens a new plot.
ac lin 1 100meg 100meg
let y0 = i(vb)/v(a)
let y0r = real(y0)
let y0i = imag(y0)
set y0r = $&y0r
set y0i = $&y0i
set ronc = 0
set ohm = _ohm
set ff = _ff
set pct = _pct
foreach k 0 1 2 3 4
  let weight = 2^$k
  alterparam code = $&weight
  reset
  ac lin 1 100meg 100meg
  let omega = 2*pi*100e6
  let yk = i(vb)/v(a) - ($y0r + j($y0i))
  let tau = real(yk)/imag(yk)/omega
  let ck = imag(yk)*(1 + (omega*tau)^2)/omega
  let ck_ff = ck*1e15
  let ron = tau/ck
  echo "ron_w$k$ohm = $&ron"
  echo "c_w$k$ff = $&ck_ff"
  if tau > $ronc
    set ronc = $&tau
  end
end
let ronc_ns = $ronc*1e9
echo "ron_c_ns = $&ronc_ns"

* CHARGED FROM 0 V AGAINST SMALL SIGNAL AT 0.9 V
foreach c 3 12 24
  alterparam code = $c
  alterparam charging = 0
  reset
  ac lin 1 1meg 1meg
  let csmall = imag(i(vb)/v(a))/(2*pi*1e6)
  set csmall = $&csmall
  alterparam charging = 1
  reset
  tran 1n 600n
  meas tran q0 integ i(vb) from=0 to=550n
  meas tran va0 find v(a) at=0.5n
  meas tran va1 find v(a) at=550n
  let ceff = q0/(va1 - va0)
  let err = 100*(ceff/$csmall - 1)
  let cs_ff = $csmall*1e15
  echo "c_small_code$c$ff = $&cs_ff"
  echo "charged_error_code$c$pct = $&err"
end
.endc
.end
