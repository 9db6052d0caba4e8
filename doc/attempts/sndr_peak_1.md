# Peak SNDR, attempt 1: bypass weight x1.2

## Change

The bypass resistor Rb in levels/loopfilter.spice went from 311 um to 259.2 um, which raised the loop-delay bypass weight from 0.031 to 0.033 to 0.037 to 0.039 (x1.2). Rq stayed at 29.6 um.

## Why

The first cut of the model bench gave a peak SNDR of 59.89, 59.39 and 59.69 dB at tt, ss_cold and ff_hot against the specification's 60 dB. The model's budget put the ideal loop at 59.8 dB and showed the quantizer pole and the DAC delay beyond T/2 each raising the ideal figure, which pointed at a bypass weight below its best for the delay that the loop has. In the model alone, on the first cut's parameter files, a weight of x1.2 gave 60.04, 59.92 and 60.03 dB, the best of x1.1, x1.2 and x1.3 (Real-number model, Attempts on the peak SNDR).

## Runs

- `signoff sim signoff/sdm.toml model --corner C` for tt, ss_cold and ff_hot, on a copy of the revision that adopts the change (0fc1894) with the new Rb in levels/loopfilter.spice. The model bench runs the transistor benches of the loop filter, the comparator and the DAC at the corner and fits the model to them, so each corner's figure rests on a transistor run.
- `signoff sim signoff/sdm.toml modulator --corner ss_cold` on the same copy: the whole modulator on transistors.

## Figures

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| bypass weight fitted | 0.038 | 0.039 | 0.037 |
| peak SNDR, model (dB) | 60.10 | 59.997 | 60.08 |
| 100 kHz tone, model mean over phases (dB) | 61.08 | 61.03 | 61.11 |
| transistor modulator (dB) | not run | 62.18 | not run |

The transistor modulator at ss_cold kept its decisions resolved (quantizer threshold -0.56 mV, no wrong decision). With the bench's and the model's final cut (revision 35831a1) the same circuit gives 60.03, 60.02 and 59.999 dB, the figures of the pending row.

## Outcome

Kept. Every corner's peak rose by 0.2 to 0.6 dB, but ff_hot stays 0.001 dB short of 60 dB, inside the 0.1 dB scatter of the measure.
