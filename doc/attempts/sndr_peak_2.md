# Peak SNDR, attempt 2: bypass weight x1.25

## Change

Rb in levels/loopfilter.spice went from attempt 1's 259.2 um to 248.8 um, a bypass weight of 0.039 to 0.041 (x1.25 of the first cut's).

## Why

Attempt 1 left ss_cold at 59.997 dB. The model alone had shown the figure rising from x1.1 to x1.2 of the weight, and x1.25 tested whether the optimum lay a little beyond x1.2 before the fall seen at x1.3.

## Runs

- `signoff sim signoff/sdm.toml model --corner C` for tt, ss_cold and ff_hot, on a copy of revision 0fc1894 with Rb at 248.8 um in levels/loopfilter.spice (the model bench fits its parameters from transistor runs at the corner).
- The transistor modulator bench was not run on this change.

## Figures

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| bypass weight fitted | 0.040 | 0.041 | 0.039 |
| peak SNDR, model (dB) | 59.99 | 59.98 | 59.97 |
| 100 kHz tone, model mean over phases (dB) | 60.99 | 60.86 | 61.05 |

## Outcome

Returned. The peak fell at every corner against attempt 1 (60.10, 59.997 and 60.08 dB): the weight had gone past its optimum. Attempt 1's Rb of 259.2 um stays.
