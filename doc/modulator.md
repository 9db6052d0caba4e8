# Modulator on transistors

The whole modulator (benches/modulator.sp) converts a -3 dBFS tone at 101.6 kHz through 2 x 200 Ohm after its calibration, for 4300 clocks, with every analog block on transistors and the calibration logic in d_cosim; benches/spectrum.py takes the SNDR in 500 kHz from 4096 bits and benches/decisions.py the quantizer's decisions against its input 20 ps before each sampling edge. The op-amp in the loop is its extraction, and the transient runs at `set xtrtol=2` with the KLU solver and device bypass (doc/failures/quantizer_time_step.md).

## Corners

From CI on revision 1012438 (`signoff run signoff/sdm.toml` in .ci/run, the modulator bench at each corner; extracted op-amp, other blocks schematic):

| corner | SNDR (dB) | power (mW) | in-band floor (dB a bin) | 0.5 to 2 MHz floor (dB a bin) | 2 to 8 MHz floor (dB a bin) | quantizer threshold (mV) | inconsistent decisions | wrong beyond 2 mV | wall time (min) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 60.62 | 1.54 | -81.1 | -50.9 | -32.8 | +0.14 | 11 of 4198 | 0 | 19.8 |
| ss_cold | 62.18 | 1.06 | -82.6 | -52.6 | -32.2 | -0.56 | 13 of 4198 | 0 | 20.6 |
| ff_hot | 63.54 | 2.18 | -84.0 | -50.9 | -32.4 | -0.12 | 11 of 4198 | 0 | 19.9 |

tt less ff_hot is -2.91 dB, inside the goal's 1.5 dB. The three ran side by side, each on a core of its own, beside the other benches (doc/ci_time.md). One tone of 4096 clocks scatters: the model's SNDR on this input spreads with a sigma of 0.95 to 1.14 dB over 32 input phases at these corners, and every transistor figure above, the three floors included, lies within 2.5 of the model's sigmas of its mean (doc/model.md, Agreement with the transistors).

## Crossings

From `make -j3 crossings` (mk/crossings.mk), whose modulator runs are each `signoff sim build/crossings/crossings.toml modulator --corner C --samples 0`, where the configuration is signoff/sdm.toml with the five crossings added by tools/crossings_config.py and no xtrtol, so these runs used ngspice's default trtol of 1, with the bench's KLU and bypass. They were run on the circuit of revision 632b920 (bypass resistor Rb 259.2 um), which no later revision has changed: the op-amp is its extraction, the other blocks schematic. The five ran three and two at a time beside the mismatch runs below and took about 35 minutes each.

| crossing | process, supply, temperature, passives | SNDR (dB) | power (mW) | tone (dBFS) | in-band floor (dB a bin) | 0.5 to 2 MHz floor (dB a bin) | 2 to 8 MHz floor (dB a bin) | quantizer threshold (mV) | inconsistent decisions | wrong beyond 2 mV |
|---|---|---|---|---|---|---|---|---|---|---|
| slow_hot | ss, 1.7 V, 85 C, high | 59.8 | 1.38 | -3.10 | -80.3 | -51.4 | -32.6 | -0.48 | 14 of 4198 | 0 |
| fast_cold | ff, 1.9 V, -40 C, low | 61.4 | 1.69 | -3.12 | -81.9 | -52.4 | -32.7 | -0.18 | 5 of 4198 | 0 |
| fast_low | ff, 1.7 V, 85 C, low | 60.7 | 1.87 | -3.12 | -81.1 | -52.0 | -32.7 | -0.02 | 7 of 4198 | 0 |
| slow_passives_low | ss, 1.7 V, -40 C, low | 61.0 | 1.45 | -3.11 | -81.5 | -51.9 | -33.1 | -0.23 | 10 of 4198 | 0 |
| fast_passives_high | ff, 1.9 V, 85 C, high | 61.5 | 1.58 | -3.11 | -82.0 | -52.0 | -32.7 | -0.20 | 12 of 4198 | 0 |

Every run meets the row that holds at every corner (SNDR >= 50 dB) and also the bars that the specification sets at tt only (SNDR >= 54 dB, power <= 3.6 mW), and every run's decisions resolve (threshold within 2 mV, none against an input beyond 2 mV). The floors are the mean noise power a bin below a full-scale sine (benches/spectrum.py, Hann window, tone and DC bins left out). The other benches of the same `make crossings` meet every row they give at every crossing (build/crossings/summary.md); the calibration ends at code 0 at slow_hot and at fast_passives_high, the end of its range, with f0 at +0.68% and -1.27%.

With the first bypass weight (Rb 311 um, revision 106db21) slow_hot gave 57.4 dB, about 2 dB under the other crossings. To tell the circuit from the scatter of one tone, the model bench was run at that crossing on this circuit (`signoff sim build/crossings/crossings.toml model --corner slow_hot --samples 0 -j 1`), which fits the model's parameters there and runs the modulator bench's own input at 32 phases, and the transistor figures of the run above were placed in that spread (doc/model.md, Agreement with the transistors):

| figure at slow_hot | transistors | model mean over 32 phases | model sigma | (transistors - mean) / sigma |
|---|---|---|---|---|
| SNDR (dB) | 59.80 | 61.56 | 1.52 | -1.16 |
| in-band floor (dB a bin) | -80.30 | -82.02 | 1.52 | +1.13 |
| 0.5 to 2 MHz floor (dB a bin) | -51.44 | -51.84 | 0.53 | +0.76 |
| 2 to 8 MHz floor (dB a bin) | -32.59 | -32.63 | 0.13 | +0.31 |

Every figure lies within 1.2 sigma of the model's own spread, and the model with slow_hot's parameters peaks at 59.94 dB (8 tones of 2^16 clocks), as at the three corners. So the low figure at slow_hot is the scatter of one tone on a loop that the model describes, not a loss in the circuit, and with the bypass weight of the design it is 59.8 dB. No cause beyond that was looked for.

On the schematic op-amp (revision 5626ecd, trtol 1 without KLU or bypass) fast_low gave 61.1 dB and fast_passives_high 60.3 dB.

## Mismatch

From `make modulator-mismatch` (mk/crossings.mk): `signoff sim build/crossings/crossings.toml modulator --corner tt --samples 3 -j 2`, three fixed-seed mismatch samples at tt and the nominal run beside them, from the same generated configuration as the crossings (trtol 1, the bench's KLU and bypass), on the circuit of revision 632b920, extracted op-amp; tools/mismatch_table.py wrote the table. The four runs took about 35 minutes each, two at a time beside the crossings.

| run | SNDR (dB) | power (mW) | tone (dBFS) | quantizer threshold (mV) | inconsistent decisions | against an input beyond 2 mV (largest, mV) |
|---|---|---|---|---|---|---|
| nominal | 62.5 | 1.54 | -3.11 | +0.44 | 5 of 4198 | 0 |
| sample 1 | 61.8 | 1.65 | -3.14 | +0.29 | 14 of 4198 | 0 |
| sample 2 | 59.8 | 1.58 | -3.11 | +2.41 | 10 of 4198 | 7 (2.46) |
| sample 3 | 63.0 | 1.53 | -3.09 | +1.98 | 11 of 4198 | 9 (2.73) |

Every sample meets the SNDR rows (>= 54 dB at tt) and the power row. The thresholds of samples 2 and 3 are the quantizer's own offset from mismatch, inside the comparator_offset_sigma row's 3 mV sigma; the decisions follow that threshold as cleanly as in the nominal run (10 and 11 inconsistent with any one threshold), so the decisions against an input of 2.5 and 2.7 mV are the offset's, not the simulator's. The quantizer rows of the project hold at the corners without mismatch, where the threshold is the simulator's resolution; an offset of a few mV before the quantizer is divided by the loop filter's gain when referred to the input, and the samples' SNDR lies between 0.5 dB above and 2.7 dB under the nominal run's. The model's SNDR on this input spreads with a sigma of 1.07 dB over 32 phases at tt, so sample 2 lies 2.5 sigma under the nominal figure; three samples of one tone do not tell a loss from mismatch from that scatter, and no noise-per-bin comparison of the samples was run. The nominal run differs from CI's tt figure only in the transient's accuracy (trtol 1 here, xtrtol 2 in CI).

## Start-up

benches/startup_slow.sp and benches/startup_fast.sp power the whole modulator up from a supply ramp of 10 us (clock held until the supply is up) and of 100 ns (clock running), with vcm, the references and the input (at vcm) at rest, rst_n released 2 us after the supply is up and cal low, as sdm3's start-up benches do (sdm3: the circuit and its transistor runs, Start-up from a supply ramp, which gives the ramps' reasons and what the reset and calibration lines do); benches/startup_post.py reads them. `signoff sim signoff/sdm.toml startup_slow --corner C` and the same for startup_fast, revision fa34e62 (decks of revision 703e02d, post of revision a01dbad), two runs at once; extracted op-amp:

| figure | slow tt | slow ss_cold | slow ff_hot | fast tt | fast ss_cold | fast ff_hot | row |
|---|---|---|---|---|---|---|---|
| output common mode less vcm, last 32 clocks (mV) | 20.15 | 17.27 | 19.89 | 20.12 | 17.26 | 19.92 | within -+50 |
| lowest clock mean after the supply is up (mV) | +16.0 | -884.6 | +18.8 | -676.5 | -74.4 | -779.6 | |
| clock means more than 0.5 V under vcm | 0 | 4 | 0 | 1 | 0 | 2 | |
| clocks to the last one outside vcm -+ 50 mV | 0 | 12 | 0 | 16 | 19 | 12 | |
| longest run of equal bits, 65 clocks from done | 2 | 2 | 2 | 2 | 2 | 2 | <= 15 |
| trim code | 11 | 2 | 23 | 11 | 2 | 23 | the calibration bench's 11, 2, 23 |
| decisions from done against an input beyond 2 mV | 0 of 66 | 0 of 66 | 0 of 66 | 0 of 66 | 0 of 66 | 0 of 66 | 0 |
| CPU time (s) | 77 | 84 | 94 | 84 | 83 | 83 | |

Every row holds. The op-amp's outputs pass near ground for up to 4 clocks after the supply is up at ss_cold (slow) and on the fast ramps at tt and ff_hot, and leave it, as in sdm3: Rin and Ri hold the virtual grounds near vcm. The first fast-ramp runs, with rst_n released 250 ns after the supply, set code 16 at tt (design failure note, the calibration's threshold after a fast supply ramp).
