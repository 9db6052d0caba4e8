# Loop-delay bypass too weak by a factor of two

## What failed

With the bypass of the plan (Rb/Rq = 58, a weight of 0.017 of the differential DAC swing) the behavioural loop of `model/loop_study.py` gave 53.0 dB at -3 dBFS, averaged over four tones of 16384 clocks, against 60 dB. A first scratch run of the same loop without the bypass gave 50.9 dB on one tone, so the bypass was working in the right sense but short of its full value.

## Cause

The DAC takes the bit half a period after the quantizer samples. In that half period the resonator integrates the old DAC level through its high-frequency path, whose gain is (R0/Ri) w0^2/wz = 2.3e6 per second for f0 = 288.7 kHz and f*x = 2.25 MHz. The direct path that cancels this must therefore weigh about 2.3e6/s x 15.6 ns = 0.036 of the DAC swing. The plan's figure of 0.017 matches half of that.

## Fix

Rb is 310 kOhm against Rq = 10 kOhm (weight 0.031). The loop study over four tones of 16384 clocks at -3 dBFS, run with `python3 model/loop_study.py`:

| weight Rq/Rb | power mean of four tones |
|---|---|
| 0.017 (plan) | 53.0 dB |
| 0.025 | 59.3 dB |
| 0.031 (chosen) | 60.6 dB |
| 0.035 | 60.6 dB |
| 0.040 | 60.3 dB |

The optimum is flat from 0.03 to 0.035, so the resistor ratio's spread over corners costs nothing. The transistor loop adds the op-amp's delay, which pushes the optimum slightly up; the whole-modulator bench shows the result on transistors.

## Second step, from the real-number model

With the model's parameters fitted to the transistor loop at each corner, the weight of 0.031 to 0.033 gave a model peak SNDR of 59.4 to 59.9 dB over the corners, against the specification's 60 dB. Rb of 259.2 um in place of 311 um (a weight of 0.037 to 0.039 as the model bench fits it) raised the model's peak by 0.2 to 0.6 dB and its phase-averaged 100 kHz tone by 0.5 to 0.9 dB at every corner, and 1.25 times the first weight was past the optimum. The runs and their figures are in doc/model.md (Attempts). The first study's four tones of 16384 clocks read the optimum lower than the model's 8 tones of 2^16 clocks, within their scatter.
