# Peak SNDR, attempt 3: the quantizer node's pole

## Change

Rq and Rb in levels/loopfilter.spice both went to 0.79 of their lengths (29.6 to 23.4 um and 259.2 to 206.8 um), which keeps the bypass weight and shortens the quantizer node's pole to about 0.8 of its value. Revision c44fc78.

## Why

With attempt 1 kept, the model's budget (Real-number model, Budget) left three impairments that the circuit could still trim: the quantizer node's pole, the DAC delay beyond T/2 and the bypass weight against the fitted quantizer gain. Scaled one at a time in the model alone, on the parameter files of `signoff sim signoff/sdm.toml model --corner C` at revision 632b920, none showed a trend; the best buildable point was a pole at 0.7 to 0.8 of its value (60.04 and 60.03 dB at the worst corner). Shortening Rq and Rb together reaches it with no change to the comparator or the DAC.

## Runs

All at revision c44fc78:
- `signoff sim signoff/sdm.toml model --corner C` for tt, ss_cold and ff_hot (the model bench, fitted to transistor runs at each corner);
- `signoff sim signoff/sdm.toml modulator --corner ss_cold`, the whole modulator on transistors;
- `signoff sim signoff/sdm.toml stability --corner ff_hot`, `... noise --corner tt -j 1` and `... comparator --corner ss_cold -j 1`.

Not run on this change: the calibration bench, the stability bench at tt and ss_cold, the noise bench at ss_cold and ff_hot, the comparator bench at tt and ff_hot, and the modulator bench at tt and ff_hot.

## Figures

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| quantizer pole fitted (ns) | 0.314 | 0.371 | 0.267 |
| peak SNDR, model (dB) | 59.91 | 59.90 | 59.94 |
| 100 kHz tone, model mean over phases (dB) | 61.14 | 60.96 | 60.95 |
| transistor modulator (dB) | not run | 62.29 | not run |

The transistor modulator at ss_cold kept its decisions resolved (quantizer threshold -0.44 mV, no wrong decision of 4198). The heavier load on the op-amp outputs (Rq + Rb of 210 kOhm in place of 263 kOhm) lowered the fitted op-amp gain by 1.4, 4.6 and 0.5 dB at tt, ss_cold and ff_hot and moved the resonance by -0.1%; with the old pole put back into this attempt's parameter files the model still gives 59.85, 59.91 and 59.96 dB, so the loss comes from those shifts, not from the pole.

## Outcome

Returned in revision a5b9634: the peak fell at every corner. The sizes of attempt 1 stay, with the peak at 60.03, 60.02 and 59.999 dB at tt, ss_cold and ff_hot. The ideal second-order loop gives 59.8 to 60.0 dB by the same measure, and every parameter tried moves the figure by about 0.1 dB without a trend, so the row sits on this loop's ceiling; the third-order variant sdm3 is the way past it (its model peaks at 66.4 to 66.6 dB).
