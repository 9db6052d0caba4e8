# Modulator on transistors

The whole modulator (benches/modulator.sp) converts a -3 dBFS tone at 101.6 kHz through 2 x 200 Ohm after its calibration, for 4300 clocks, with every analog block on transistors and the calibration logic in d_cosim; tools/spectrum.py takes the SNDR in 500 kHz from 4096 bits and tools/decisions.py the quantizer's decisions against its input 20 ps before each sampling edge. The op-amp in the loop is its extraction, and the transient runs at `set xtrtol=2`.

## Corners

From CI on this revision (`signoff run signoff/sdm.toml`, the modulator bench at each corner; extracted op-amp, other blocks schematic):

| corner | SNDR (dB) | power (mW) | quantizer threshold (mV) | inconsistent decisions | wrong beyond 2 mV | wall time (min) |
|---|---|---|---|---|---|---|
| tt | 62.0 | 1.54 | +0.17 | 6 of 4198 | 0 | about 68 |
| ss_cold | 62.2 | 1.06 | -0.39 | 14 of 4198 | 0 | about 68 |
| ff_hot | 60.5 | 2.18 | -0.16 | 14 of 4198 | 0 | about 68 |

tt less ff_hot is 1.49 dB, inside the goal's 1.5 dB with little to spare. The three ran side by side with the other benches on 8 cores.

## Crossings

From `make -j2 build/crossings/runs/modulator.fast_low.log build/crossings/runs/modulator.fast_passives_high.log`, two of the runs of `make -j2 crossings` (mk/crossings.mk), each `signoff sim build/crossings/crossings.toml modulator --corner C --samples 0`, where the configuration is signoff/sdm.toml with the five crossings added by tools/crossings_config.py and no xtrtol, so these runs used ngspice's default trtol of 1. They are of revision 5626ecd: main's circuits at 77d4e86 (calibration logic's pins buffered), the op-amp on its schematic with estimated wire loads. A run took about 100 minutes of one core at trtol 1 on a shared machine.

| crossing | process, supply, temperature, passives | SNDR (dB) | power (mW) | tone (dBFS) | quantizer threshold (mV) | inconsistent decisions | wrong beyond 2 mV |
|---|---|---|---|---|---|---|---|
| fast_low | ff, 1.7 V, 85 C, low | 61.1 | 1.84 | -3.11 | -0.32 | 8 of 4198 | 0 |
| fast_passives_high | ff, 1.9 V, 85 C, high | 60.3 | 1.55 | -3.10 | -0.07 | 11 of 4198 | 0 |
| slow_hot | ss, 1.7 V, 85 C, high | not run | | | | | |
| fast_cold | ff, 1.9 V, -40 C, low | not run | | | | | |
| slow_passives_low | ss, 1.7 V, -40 C, low | not run | | | | | |

Both runs meet the row that holds at every corner (SNDR >= 50 dB), and also the bars that the specification sets at tt only (SNDR >= 54 dB, power <= 3.6 mW). The calibration found code 23 at fast_low and code 0 at fast_passives_high, where the loop is left at -1.1% (calibration datasheet). The decisions resolve: the project's quantizer rows ask a threshold within 2 mV and no decision against an input beyond 2 mV. These runs were made before the bench wrote the quantizer's input itself, so they wrote it from a copy of the deck; the decision figures above are the project's tools/decisions.py run afterwards on those waveforms (out.txt and qp - qn on the same time points). The copy's own reading, with the decision taken 0.45 T after the edge from the comparator's latch, found the decisions that disagree with a clean threshold all within an input band of 1.1 mV (fast_low) and 1.0 mV (fast_passives_high), and no decision against an input beyond 0.64 mV.

The three other crossings have not been run; each takes about 100 minutes of one core at trtol 1. Nor has the modulator been run with the extracted op-amp at any crossing.

## Mismatch

`make modulator-mismatch` runs the modulator at tt for three fixed-seed mismatch samples and the nominal run beside them, from the same generated configuration (trtol 1), and writes build/modulator_mismatch/summary.md. It has not been run: at about 100 minutes a run, the four runs on two cores take over three hours.
