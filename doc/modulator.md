# Modulator on transistors

The whole modulator (benches/modulator.sp) converts a -3 dBFS tone at 101.6 kHz through 2 x 200 Ohm after its calibration, for 4300 clocks, with every analog block on transistors and the calibration logic in d_cosim; benches/spectrum.py takes the SNDR in 500 kHz from 4096 bits and benches/decisions.py the quantizer's decisions against its input 20 ps before each sampling edge. The op-amp in the loop is its extraction, and the transient runs at `set xtrtol=2` with the KLU solver and device bypass (doc/failures/quantizer_time_step.md).

## Corners

From CI on revision a4028e5 (`signoff run signoff/sdm.toml` in .ci/run, the modulator bench at each corner; extracted op-amp, other blocks schematic):

| corner | SNDR (dB) | power (mW) | in-band floor (dB a bin) | 0.5 to 2 MHz floor (dB a bin) | quantizer threshold (mV) | inconsistent decisions | wrong beyond 2 mV | wall time (min) |
|---|---|---|---|---|---|---|---|---|
| tt | 60.9 | 1.54 | -81.4 | -52.2 | +0.29 | 17 of 4198 | 0 | 15.5 |
| ss_cold | 61.6 | 1.06 | -82.0 | -51.4 | +0.53 | 17 of 4198 | 0 | 16.1 |
| ff_hot | 61.6 | 2.18 | -82.2 | -51.7 | +0.04 | 15 of 4198 | 0 | 15.6 |

tt less ff_hot is -0.76 dB, inside the goal's 1.5 dB. The three ran side by side with the other benches on 8 cores. The earlier CI run at xtrtol 2 with the default solver and no bypass gave 62.0, 62.2 and 60.5 dB; one tone of 4096 clocks scatters by about 1.4 dB from input phase to input phase at one setting (doc/failures/quantizer_time_step.md), so neither the old 1.49 dB spread nor the new -0.76 dB is resolved finer than that.

## Crossings

From `make -j5 crossings` (mk/crossings.mk), whose modulator runs are each `signoff sim build/crossings/crossings.toml modulator --corner C --samples 0`, where the configuration is signoff/sdm.toml with the five crossings added by tools/crossings_config.py and no xtrtol, so these runs used ngspice's default trtol of 1, with the bench's KLU and bypass. They are of revision 106db21: the op-amp is its extraction, the other blocks schematic. The five ran side by side with four other modulator runs on 8 cores and took 35 to 42 minutes each.

| crossing | process, supply, temperature, passives | SNDR (dB) | power (mW) | tone (dBFS) | in-band floor (dB a bin) | 0.5 to 2 MHz floor (dB a bin) | quantizer threshold (mV) | inconsistent decisions | wrong beyond 2 mV |
|---|---|---|---|---|---|---|---|---|---|
| slow_hot | ss, 1.7 V, 85 C, high | 57.4 | 1.38 | -3.10 | -77.9 | -50.6 | -0.45 | 10 of 4198 | 0 |
| fast_cold | ff, 1.9 V, -40 C, low | 62.4 | 1.69 | -3.12 | -82.9 | -51.9 | -0.09 | 6 of 4198 | 0 |
| fast_low | ff, 1.7 V, 85 C, low | 63.4 | 1.87 | -3.11 | -83.8 | -52.6 | -0.50 | 8 of 4198 | 0 |
| slow_passives_low | ss, 1.7 V, -40 C, low | 61.4 | 1.45 | -3.10 | -81.9 | -50.9 | +0.38 | 23 of 4198 | 0 |
| fast_passives_high | ff, 1.9 V, 85 C, high | 61.3 | 1.58 | -3.10 | -81.8 | -51.1 | +0.08 | 11 of 4198 | 0 |

Every run meets the row that holds at every corner (SNDR >= 50 dB) and also the bars that the specification sets at tt only (SNDR >= 54 dB, power <= 3.6 mW), and every run's decisions resolve (threshold within 2 mV, none against an input beyond 2 mV). The floors are the mean noise power a bin below a full-scale sine (benches/spectrum.py, Hann window, tone and DC bins left out).

slow_hot is the lowest, 57.4 dB: its in-band floor lies about 4 dB above the other crossings' while its floor from 0.5 to 2 MHz does not, so the loss is inside the band, where the resonator's notch works; its harmonics are small (second -75 dBFS, third -80 dBFS). A copy of its deck with the input's phase moved by 37 degrees (a diagnosis run, same setting) gave 59.3 dB, in-band floor -79.8 dB, 0.5 to 2 MHz floor -51.6 dB: one tone of 4096 clocks scatters by about 2 dB from phase to phase, and slow_hot stays the lowest crossing by about 2 dB. The calibration left f0 at +0.75% there and the stability bench of the same `make crossings` gives the op-amp a DC gain of 64.2 dB (62.3 dB at fast_low), neither of which is an outlier among the crossings. The cause has not been looked for further; the figure stands as measured, inside the limit.

On the schematic op-amp (revision 5626ecd, trtol 1 without KLU or bypass) fast_low gave 61.1 dB and fast_passives_high 60.3 dB.

## Mismatch

From `make modulator-mismatch` (mk/crossings.mk): `signoff sim build/crossings/crossings.toml modulator --corner tt --samples 3 -j 2`, three fixed-seed mismatch samples at tt and the nominal run beside them, from the same generated configuration as the crossings (trtol 1, the bench's KLU and bypass), revision 106db21, extracted op-amp; tools/mismatch_table.py wrote the table. The four runs took 35 to 40 minutes each, two at a time beside other runs.

| run | SNDR (dB) | power (mW) | tone (dBFS) | quantizer threshold (mV) | inconsistent decisions | against an input beyond 2 mV (largest, mV) |
|---|---|---|---|---|---|---|
| nominal | 61.4 | 1.54 | -3.10 | -0.30 | 13 of 4198 | 0 |
| sample 1 | 61.6 | 1.65 | -3.13 | +0.09 | 12 of 4198 | 0 |
| sample 2 | 60.3 | 1.58 | -3.11 | +1.77 | 7 of 4198 | 4 (2.64) |
| sample 3 | 62.2 | 1.52 | -3.08 | +2.60 | 10 of 4198 | 12 (2.86) |

Every sample meets the SNDR rows (>= 54 dB at tt) and the power row. The thresholds of samples 2 and 3 are the quantizer's own offset from mismatch, inside the comparator_offset_sigma row's 3 mV sigma; the decisions follow that threshold as cleanly as in the nominal run (7 and 10 inconsistent with any one threshold), so the decisions against an input of 2.6 and 2.9 mV are the offset's, not the simulator's. The quantizer rows of the project hold at the corners without mismatch, where the threshold is the simulator's resolution; an offset of a few mV before the quantizer is divided by the loop filter's gain when referred to the input, and the samples' SNDR lies within 1.1 dB of the nominal run's, inside the 1.5 dB by which one tone scatters.
