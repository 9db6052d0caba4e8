* Balance of sdm3's loop filter at its operating point (control lines, included by the stability3
* and noise3 decks). In the modulator the loop holds each op-amp's output near balance whatever
* their offsets: the bitstream's duty sets the DAC's average output so that the quantizer sees no
* mean. In these benches the DAC idles, and the integrator's bench DC path turns an offset of a
* few millivolts into tens of millivolts, which the resonator's DC gain of 8.5 makes a rail. So the
* deck drives a differential DC into the integrator from two sources, vbal_p and vbal_n, as the
* DAC's average does, and this search sets their difference, within -+2 vref, for a balanced
* resonator output: bisection on its sign, up to 24 halvings, until it is within 1 mV (closer, the
* steep DC gain lets the solver land on a railed solution). A range with no sign change stops the run.
* ngspice passes each value to its source to about 1 uV (6 digits of vcm_v + bal_d/2), a tenth of
* a millivolt at the resonator's output through the benches' DC gain of about 85.
* Needs .csparam vcm_v, vref_v; prints balance_mv, vbal_p less vbal_n at the balance.
let bal_lo = -2*vref_v
let bal_hi = 2*vref_v
let bal_d = bal_lo
let bal_out_lo = 0
let bal_out = 0
let bal_p = 0
let bal_n = 0
let bal_k = 0
let bal_done = 0
while bal_k < 26
  if bal_k = 1
    let bal_d = bal_hi
  end
  if bal_k > 1
    let bal_d = (bal_lo + bal_hi)/2
  end
  let bal_p = vcm_v + bal_d/2
  let bal_n = vcm_v - bal_d/2
  alter vbal_p dc = $&bal_p
  alter vbal_n dc = $&bal_n
  op
  let bal_out = v(outp) - v(outn)
  if bal_k = 0
    let bal_out_lo = bal_out
  end
  if bal_k = 1
    if bal_out*bal_out_lo > 0
      echo "Error: balance search: the resonator's output keeps one sign over the DAC's range"
      quit 1
    end
  end
  if bal_k > 1
    if abs(bal_out) < 1e-3
      let bal_done = 1
      break
    end
    if bal_out*bal_out_lo > 0
      let bal_lo = bal_d
    else
      let bal_hi = bal_d
    end
  end
  let bal_k = bal_k + 1
end
if bal_done = 0
  let bal_d = (bal_lo + bal_hi)/2
end
let bal_p = vcm_v + bal_d/2
let bal_n = vcm_v - bal_d/2
alter vbal_p dc = $&bal_p
alter vbal_n dc = $&bal_n
let balance_mv = 1e3*bal_d
print balance_mv
