# Quantizer decisions lost to the transient's time step at ff_hot

## What failed

The modulator bench gave 53.8 dB at ff_hot against 60.5 dB at tt and 59.6 dB at ss_cold (schematic, `signoff sim signoff/sdm.toml modulator --corner C`, with `set xtrtol=7`). The in-band floor at ff_hot sat about 6 dB above that of tt.

## Cause

The simulation, not the circuit. The modulator bench now reads the quantizer's differential input (qp - qn) 20 ps before each rising clock edge and the bit that the DAC retimes from that decision (benches/decisions.py). At ff_hot with `set xtrtol=7` the 4198 decisions after calibration behaved as a threshold of -10.5 mV: 296 were inconsistent with any threshold, and 397 went against the sign of an input beyond 2 mV, the largest at 11.4 mV. Inputs from 1 to 10 mV were mostly decided with the wrong sign.

With `set xtrtol=7` ngspice keeps its truncation-error tolerance trtol at 7 although the logic's XSPICE devices are present. The StrongARM regenerates fastest at ff_hot, and there the truncation-error estimate let the step grow through the regeneration: 15 time points on average in the first nanosecond after each rising edge. A regeneration integrated that coarsely can settle on the wrong side for inputs of a few mV. The comparator benches do not show it: their decks limit the step to 5 ps and 20 ps.

Runs of 1400 clocks at ff_hot, copies of the bench deck that differ only in xtrtol (1298 decisions after calibration each; revision before the logic's standard-cell buffers):

| xtrtol | threshold (mV) | inconsistent | wrong beyond 2 mV | largest wrong (mV) | points in the first ns | points a clock | CPU (s) |
|---|---|---|---|---|---|---|---|
| 7 (whole run) | -10.55 | 296 of 4198 | 397 | 11.4 | 15.0 | 62.0 | |
| 5 | -4.60 | 48 | 56 | 5.6 | 16.9 | 66.6 | 451 |
| 4 | -2.32 | 14 | 4 | 2.5 | 18.6 | 71.4 | 1004 |
| 3 | +0.31 | 5 | 0 | 0 | 22.1 | 78.3 | 554 |
| 2 | +0.16 | 4 | 0 | 0 | 26.6 | 91.7 | 1161 |

The CPU times were taken on a machine running 5 to 12 simulations on 8 cores, so the time points are the fairer measure of cost: xtrtol 3 costs 1.26 times the points of xtrtol 7, xtrtol 2 1.48 times.

## Fix

The modulator bench prints the quantizer's threshold and wrong decisions, and two rows hold them at every corner (within 2 mV, none wrong). Whole runs at xtrtol 3 with the schematic op-amp (`signoff sim signoff/sdm.toml modulator --corner C`, revision 61c9b44) decided every input beyond 2 mV right:

| corner | SNDR (dB) | threshold (mV) | inconsistent | wrong beyond 2 mV | CPU (s) | wall (min) |
|---|---|---|---|---|---|---|
| tt | 63.1 | -0.10 | 12 | 0 | 3594 | 60.6 |
| ss_cold | 60.8 | +0.29 | 8 | 0 | 3549 | 59.9 |
| ff_hot | 59.2 | +0.12 | 16 | 0 | 3417 | 57.6 |

The three ran together with four other simulations on the machine. With the extracted op-amp, xtrtol 3 still decided one input of 2.09 mV wrongly at ff_hot in 4198, so the configuration sets `set xtrtol=2`, one step finer, which costs about 1.17 times the time points of xtrtol 3.

The calibration search (same codes, 11, 2 and 23, as before) decided every trial by the sign of v(cap) - vth at xtrtol 3, the smallest input being 2.6 mV at ss_cold. The comparator bench decided 1, 10 and 100 mV of each sign right at every corner, and the offset bench found its thresholds at -0.085 and +0.085 mV at ff_hot; both decks limit their step to 5 and 20 ps, have no XSPICE device, and gave the same figures with `.options trtol=1` at ff_hot (delay 0.9591 ns both, thresholds within 0.01 uV).

## Finer step

A whole run at xtrtol 2 at ff_hot with the schematic op-amp (a copy of the bench deck, revision 61c9b44; 3451 s CPU, 60 minutes) gave 63.8 dB against 59.2 dB at xtrtol 3, with threshold +0.04 mV, 9 inconsistent and no wrong decision. Its in-band floor over the 4096 clocks (Blackman-Harris, 0 to 500 kHz, 50 bins) is -91.1 dB against -86.2 dB at xtrtol 3 and -89.1 dB at tt, while 0.5 to 2 MHz moved by under 2 dB. So xtrtol 3 resolved the decisions but not the SNDR at ff_hot, and the bursts of in-band noise were the step's. Whether xtrtol 2 is itself fine enough is shown in the next section, over several input phases.

## Solver, bypass and finer settings

CI took 70 minutes, most of it the three modulator runs at xtrtol 2. Over 600 clocks at tt (copies of the bench deck, two runs side by side on an otherwise idle machine) the default solver took 197 s and `.options klu bypass=1` 144 s, with 54057 and 54397 accepted time points: KLU factors the 1773 equations faster, and bypass skips a device whose terminal voltages and currents moved less than reltol since its last evaluation (the static trim switches, buffers and calibration path). The modulator bench now sets both; the noise bench keeps the default solver, under which .noise works.

Whole runs at ff_hot on revision 106db21 compare the kept setting with finer ones and with the same setting at other input phases (the phase moves the tone's start, not its frequency or level). Each is a copy of the bench deck run by hand, except the first, which is `signoff sim signoff/sdm.toml modulator --corner ff_hot`; benches/spectrum.py and benches/decisions.py read them all. The floors are the mean noise power a bin below a full-scale sine, in the band (54 bins) and from 0.5 to 2 MHz (192 bins). CPU times were taken with four to nine runs sharing 8 cores.

| run | xtrtol | reltol | bypass | input phase (deg) | SNDR (dB) | in-band floor (dB) | 0.5 to 2 MHz floor (dB) | threshold (mV) | inconsistent | wrong beyond 2 mV | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| kept | 2 | 1e-3 | yes | 0 | 61.65 | -82.16 | -51.72 | +0.04 | 15 | 0 | |
| kept | 2 | 1e-3 | yes | 37 | 62.00 | -82.52 | -52.34 | -0.04 | 12 | 0 | 1935 |
| kept | 2 | 1e-3 | yes | 74 | 60.63 | -81.14 | -52.24 | -0.06 | 16 | 0 | 1999 |
| kept | 2 | 1e-3 | yes | 111 | 61.61 | -82.12 | -51.18 | +0.15 | 20 | 0 | 2035 |
| no bypass | 2 | 1e-3 | no | 0 | 60.26 | -80.69 | -50.99 | +0.10 | 15 | 0 | 2401 |
| finer step | 1 | 1e-3 | yes | 0 | 63.75 | -84.18 | -52.01 | +0.04 | 12 | 0 | 2359 |
| finer step, no bypass | 1 | 1e-3 | no | 0 | 59.56 | -80.00 | -50.97 | +0.00 | 13 | 0 | 2278 |
| finer reltol | 2 | 1e-4 | yes | 0 | 60.43 | -80.86 | -51.32 | +0.26 | 10 | 0 | 3926 |
| finest | 1 | 1e-4 | no | 0 | 61.42 | -81.94 | -51.20 | -0.03 | 13 | 0 | 5054 |
| finest | 1 | 1e-4 | no | 37 | 60.78 | -81.30 | -50.90 | +0.13 | 9 | 0 | 4943 |
| finest | 1 | 1e-4 | no | 74 | 61.16 | -81.60 | -52.04 | -0.48 | 10 | 0 | 4980 |

Every run decides right (no decision against an input beyond 2 mV, threshold within 0.5 mV). One run decides nothing about a setting: at the kept setting alone the four phases spread over 1.4 dB in SNDR and in the in-band floor, and the single-phase runs of the other settings (59.6 to 63.7 dB) lie within about 2 dB of the kept setting's mean, in both directions. Over the same three phases (0, 37 and 74 degrees) the finest setting, at every accuracy control finer (xtrtol 1, reltol 1e-4, no bypass) and 2.5 times the CPU time, gives a mean SNDR of 61.12 dB against 61.42 dB, an in-band floor of -81.61 against -81.94 dB and a floor from 0.5 to 2 MHz of -51.38 against -52.10 dB. The kept setting thus reads the in-band noise 0.3 dB lower than the finest, and the noise above the band 0.7 dB lower, both under the phase-to-phase scatter of a single run; the SNDR rows hold by 10 dB at every setting. The kept setting stays, and the 0.3 dB is the figure's known resolution at ff_hot beside the 1.4 dB scatter of one tone.
