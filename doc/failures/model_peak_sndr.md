# Peak SNDR of the model under 60 dB

## What failed

The first runs of the model bench with each corner's transistor parameters gave a peak SNDR of 59.69 dB at tt, 59.41 dB at ss_cold and 59.75 dB at ff_hot, against the binding 60 dB (`signoff sim signoff/sdm.toml model --corner C --samples 0`, revision 7682caa). The model's resonance matched the transistor loop's within 0.002% at each corner, so the loop filter is not misplaced.

## Cause

The budget of the model's driver on the tt parameters (`model/model_run.py PARAMS --budget`, same revision) puts the ideal loop at 59.82 dB, with its design f0, fx and fz, an ideal op-amp, a delay of exactly T/2 and the bypass weight and quantizer gain taken from tt. Each impairment alone moves that by -0.01 to +0.10 dB, and all of them together give 59.53 dB at the budget's three levels. The loop therefore misses 60 dB before any circuit loss. The architecture puts the ideal ceiling at 60.1 to 60.3 dB from a study with another sweep, so the row sits on the ceiling, as that document warns.

The quantizer pole alone (59.90 dB) and the DAC delay beyond T/2 alone (59.92 dB) raise the ideal figure, which points at a bypass weight somewhat off its best for the delay that the loop really has. This was seen in the budget only and was not followed up.

## Fix

The bypass weight was raised from 0.032 to 0.038 (Rb 259.2 um in place of 311 um), the best of the weights tried in the model and on transistors. With the bench's and the model's final cut (revision 35831a1) the peak is 60.03, 60.02 and 59.999 dB at tt, ss_cold and ff_hot, and the transistor modulator at ss_cold gave 62.18 dB with the new weight (doc/model.md, Attempts). The ideal loop gives 59.8 to 60.0 dB on those files, so ff_hot's 0.001 dB shortfall is within the measure's scatter and the row stays on the pending list with that figure; the third-order mode of the plan is the way past it.

## Third attempt

The budget (doc/model.md, Budget) left the quantizer node's pole, the DAC delay beyond T/2 and the bypass weight as the last impairments. Scaled one at a time in the model on the parameter files of this revision, none showed a trend: each step moved the worst corner by about 0.1 dB either way, and the best buildable point, a pole at 0.7 to 0.8 of its value, gave 60.03 to 60.04 dB at the worst corner. Rq and Rb were both shortened to 0.79 of their lengths (same weight), which the model bench fitted as a pole 0.8 times as long. On transistors the peak fell at every corner, to 59.91, 59.90 and 59.94 dB at tt, ss_cold and ff_hot, because the heavier load on the op-amp outputs lowered the fitted op-amp gain and moved f0 slightly; with the old pole put back the model still gave 59.85 to 59.96 dB. The change was returned, and the row stays on the pending list with the kept design's 60.03, 60.02 and 59.999 dB (doc/model.md, Attempts, attempt 3, for the runs). Three attempts have now been built and run on transistors; the scatter of the measure, not any impairment that the circuit can still trim, sets the figure, and the third-order mode of the plan is the way past it.
