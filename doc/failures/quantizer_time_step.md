# Quantizer decisions lost to the transient's time step at ff_hot

## What failed

The modulator bench gave 53.8 dB at ff_hot against 60.5 dB at tt and 59.6 dB at ss_cold (schematic, `signoff sim signoff/sdm.toml modulator --corner C`, with `set xtrtol=7`). The in-band floor at ff_hot sat about 6 dB above that of tt. Holding every MOSFET at its typical model moved ff_hot to 60.2 dB; ideal supplies and the C1 trim bank alone changed nothing.

## Cause

The simulation, not the circuit. The modulator bench now reads the quantizer's differential input (qp - qn) 20 ps before each rising clock edge and the bit that the DAC retimes from that decision (tools/decisions.py). At ff_hot with `set xtrtol=7` the 4198 decisions after calibration behaved as a threshold of -10.5 mV, 296 were inconsistent with any threshold, and 397 went against the sign of an input beyond 2 mV, the largest at 11.4 mV. Inputs from 1 to 10 mV were mostly decided with the wrong sign. At tt the decisions followed the input within about 1 mV.

With `set xtrtol=7` ngspice keeps the truncation-error tolerance trtol at 7 although the logic's XSPICE devices are present. The StrongARM regenerates fastest at ff_hot, and there the local truncation error let the step grow through the regeneration: about 15 time points in the first nanosecond after the edge, against 38 at trtol 1. A regeneration integrated that coarsely can settle to the wrong side for inputs of a few mV. The comparator benches do not show it, since their decks set a step of at most 5 ps and 20 ps.

Runs of 1400 clocks at ff_hot, copies of the bench deck differing only in xtrtol (decisions after calibration, 1298 of them):

| xtrtol | threshold (mV) | inconsistent | wrong beyond 2 mV | largest wrong (mV) | time points | CPU (s) |
|---|---|---|---|---|---|---|
| 5 | -4.60 | 48 | 56 | 5.6 | 93 265 | 451 |
| 4 | -2.32 | 14 | 4 | 2.5 | 99 936 | 1004 |
| 3 | +0.31 | 5 | 0 | 0 | 109 643 | 554 |
| 2 | +0.16 | 4 | 0 | 0 | 128 444 | 1161 |

The CPU times were taken on a machine loaded to 12 jobs on 8 cores, so the time points are the better measure of cost.

## Fix

`set xtrtol=3` in the configuration's [spice] init. The modulator bench prints the quantizer's threshold and wrong decisions, and two rows of the configuration hold them at every corner (within 2 mV, none wrong). The calibration bench prints its search's wrong decisions and the comparator bench its decisions at 1, 10 and 100 mV, each with a row.
