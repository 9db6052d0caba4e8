# CI time

CI (.ci/run) is `make test`: the Python tests, then `signoff run` of signoff/opamp.toml, signoff/sdm.toml and, since revision 731c61a, signoff/sdm3.toml side by side. It aims at 30 minutes on 8 cores, planted faults included, and the whole run should stay under 180 minutes of CPU so that a 2-core machine finishes inside CI's 120-minute limit. With sdm3, its start-up benches and its mismatch rows it took 2131 s and 240 minutes of CPU on revision d060ac3 (The CI run of revision d060ac3, below), and 2028 s and 256 minutes on revision baa3ecf after the changes of Closing sdm3 (The CI run of revision baa3ecf, at the end): both aims are missed. This note gives where the time goes, what was changed, and the time to expect.

## Where the time goes

### The CI run

CI in a clean clone on revision d2278ac took 3347 s. Of it, the spec check of signoff/sdm.toml took 2339 s, in which the modulator bench's three corners ran side by side for 37 to 38 minutes each (4300 clocks, about 0.52 s a clock with the other benches on the same 8 cores), and the three planted faults of signoff/sdm.toml took 891 s, most of it fault_divider_tap, which reran the whole model bench (model/bench.py, 4 to 6 minutes a corner) at every corner. The run's logs were not kept, so the CPU time of each bench in it is not known.

### Benches timed one at a time

Runs of `signoff sim signoff/sdm.toml BENCH --corner C --out DIR` under /usr/bin/time on revision 632b920 and on the change below, on the shared 8-core machine with 4 to 10 other simulations running (load 4 to 10), one ngspice thread a run:

| bench, corner | what | wall | CPU |
|---|---|---|---|
| modulator, ff_hot | whole bench, 4300 clocks | 19 min 41 s | 1162 s (0.27 s a clock) |
| modulator, tt and ff_hot | copy of the deck cut to 500 clocks, two at once | 2 min 29 s, 2 min 22 s | 146 s, 139 s |
| model, tt | the whole model bench, after the change (its figures as before: sndr_peak_db 60.03, sndr_bench_db 62.89, f0_match_pct 0.0008, f0_error_pct -0.515) | 5 min 9 s | 308 s |
| model_f0 (new), tt, ss_cold, ff_hot | search, loop filter AC and fit, the model's resonance | 18 s, 24 s, 22 s | 17 s, 23 s, 21 s |
| model_f0 with tests/faults/divider_tap.patch, tt, ss_cold, ff_hot | the same in a patched copy | 21 s, 28 s, 22 s | 20 s, 28 s, 21 s |
| fault_divider_tap's own run in the patched copy | `signoff run signoff/sdm.toml --only =spec --items=model_f0_error -j 1`, the command that the fault check runs, three corners one after another | 73 s | 68 s |

The whole modulator bench at ff_hot gave the CI run's figures exactly (SNDR 63.535 dB, quantizer threshold -0.12 mV, no wrong decision, 2.18 mW), so the bench is deterministic and a run of it here stands for CI's.

The same ngspice work takes more CPU time when the machine is loaded: three runs of the same 300-clock deck with the same time points and iterations took 76, 81 and 97 s of CPU at loads of 5 to 8. Time points and Newton iterations are therefore the measure of cost below, not seconds.

### The modulator transient

ngspice's own counts (`rusage all`) of the bench's deck cut to 300 clocks at tt (a copy outside the project, revision 632b920): 27590 accepted and 6185 rejected time points, 136314 Newton iterations (4.0 a point), and of the 76.5 s of analysis 48.3 s loading the devices, 13.3 s factoring, 4.3 s solving and 2.9 s estimating truncation error. The rejections are the truncation error's: raising the iteration limit (itl4 = 30) left every count the same.

Time points a clock after calibration (whole run at ff_hot; tt gives the same within 1%):

| part of the clock, from the rising edge | points |
|---|---|
| 0 to 2 ns: the clock's rising ramp, the StrongARM's regeneration | 32.0 |
| 2 to 15.6 ns | 10.2 |
| 15.6 to 17.6 ns: the falling ramp, the DAC's retiming flip-flops and its output edge, the comparator's reset | 38.0 |
| 17.6 to 31.25 ns | 10.5 |
| whole clock | 90.6 (93.4 during the search), of which 4.1 steps at the 3 ns limit, all between the edges |

Three quarters of the points lie within 2 ns of the two clock edges. There each 100 ps ramp of the bench's clock source puts two breakpoints, after each of which ngspice restarts at first order with a step of at most a tenth of the last one, and the regeneration and the DAC edges are integrated at trtol 2 (`set xtrtol=2`), the setting at which the quantizer's decisions resolve at every corner (Quantizer decisions lost to the transient's time step at ff_hot). The step limit binds only between the edges.

## What was changed

### The divider fault's bench

The row model_f0_error (the model's resonance at the calibrated code within +-2.4% of 288.7 kHz) moved from the model bench to a short bench, model_f0 (model/resonance_bench.py): the model bench's calibration search, its loop filter AC and fit through the same functions, and the model's resonance, without the comparator and DAC transients and the level sweeps (Model bench, Resonance bench). Its figures equal the model bench's in CI on revision cf0eabb at every corner (-0.515, +0.943, +0.197%). fault_divider_tap, which reruns the row's bench at every corner, now runs it in about 25 s a corner where it ran the model bench (5 min 9 s at tt here); the patched copy still misses the row at every corner (+4.07, +3.81, +3.75%). The model bench keeps its own resonance figures, since the locked row model_f0_match reads f0_match_pct from it. The spec check runs the new bench too, at about 20 s of CPU a corner beside the modulator's 19 minutes.

### The modulator transient: nothing kept

Each lever was tried on a copy of the bench's deck cut to 300 clocks at tt (run two at a time), against the bench's setting (`tran 1n tstop 0 3n`, trapezoidal, KLU, bypass, xtrtol 2):

| setting | accepted points | rejected | iterations | against the bench's |
|---|---|---|---|---|
| the bench's | 27590 | 6185 | 136314 | |
| step limit 6 ns | 26955 | 6139 | 134444 | -2.3% points, -1.4% iterations |
| step limit 10 ns | 26955 | 6123 | 134530 | as 6 ns: beyond it the truncation error sets the step |
| method=gear | 36671 | 10256 | 176101 | +33% points |
| xmu=0.4 (damped trapezoidal) | 27160 | 6569 | 136556 | no gain |
| itl4=30 | 27590 | 6185 | 136314 | the same: no step is cut for Newton's sake |
| option newtrunc | 27590 | 6185 | 136314 | the same: the option changes nothing in this ngspice |
| calibration logic's clock stopped after done (diagnosis deck only) | 27726 | 6369 | 135070 | the idle calibration path adds no time points |

After done the search logic gates the calibration comparator's clock, holds the replica in reset and leaves its outputs still, so the idle calibration path gives no analog edges; its transistors sit still, which lets bypass skip them. What the bench saves (.save of the clock, out, done, the quantizer's two inputs and three supply currents) is already the least its posts read.

The one lever with a gain, the 6 ns step limit, was run as the whole bench at ff_hot beside the bench's own setting, and then a finer one, 1.5 ns, to see how far a step limit that should change nothing moves the figures (`signoff sim signoff/sdm.toml modulator --corner ff_hot`, copies of revision 632b920 that differ only in the step limit; 3 and 6 ns at the same time, 1.5 ns after them, on a more loaded machine):

| figure | step limit 3 ns (bench) | 6 ns | 1.5 ns |
|---|---|---|---|
| time points | 389949 | 381998 (-2.0%) | 416980 (+6.9%) |
| CPU, wall | 1162 s, 19 min 41 s | 1158 s, 19 min 38 s | 1442 s, 25 min 3 s |
| SNDR (dB) | 63.54 | 61.20 | 61.93 |
| noise a bin, 1 kHz to 0.5 MHz (dB) | -83.98 | -81.65 | -82.37 |
| 0.5 to 1 MHz | -64.47 | -65.50 | -65.84 |
| 1 to 2 MHz | -49.18 | -49.55 | -51.62 |
| 2 to 4 MHz | -38.55 | -37.60 | -37.46 |
| 4 to 8 MHz | -31.04 | -31.88 | -31.41 |
| 8 to 16 MHz | -29.80 | -29.56 | -29.71 |
| quantizer threshold (mV), inconsistent, wrong beyond 2 mV | -0.120, 11, 0 | -0.069, 16, 0 | -0.105, 14, 0 |

The decisions stay resolved at every step limit. The 3 and 6 ns runs take the same decisions up to the 84th rising edge, during the search; over the first 12 edges their quantizer inputs 20 ps before each edge differ by 0.06 to 0.66 mV (inputs of up to 240 mV) and by up to 1.44 mV by the 80th. The 1.5 ns run parts from both at the first edge, whose input is 0.1 mV, inside any comparator's resolution, so its inputs can't be compared edge by edge.

Each pair of runs differs by 0.7 to 2.3 dB in SNDR and up to 2.4 dB in the noise a bin of a band, and the finer step moves them as far from the bench's figures as the coarser one: with one tone at one phase, a run's bands spread well beyond the 0.2 dB sigma that the model's noise a bin from 4 to 8 MHz has over 32 phases and start edges (Toolchain notes, Diagnosis), so this comparison can't tell a moved figure from the chaos of one run; four input phases at the bench's setting spread over 1.4 dB in SNDR and in-band floor (Quantizer decisions lost to the transient's time step at ff_hot, Solver, bypass and finer settings). The 6 ns limit saves 2% of the points and no measurable CPU, and changing it would move every modulator figure that the datasheet and the model's agreement rows quote, so the bench keeps 3 ns. That the 1.5 ns run gives 61.9 dB at ff_hot against CI's 63.5 dB shows how far one run of the bench's tone lies from another.

### The cores of the two sign-off runs

`signoff run` takes as many cores as the machine has unless told otherwise, and CI runs signoff/sdm.toml and signoff/opamp.toml side by side, so the two together started up to 16 simulations on 8 cores. That is the half-speed modulator of the d2278ac run: 0.52 s a clock there against 0.27 s for one corner here. The Makefile now gives signoff/sdm.toml 7 cores and signoff/opamp.toml 1 (`SIGNOFF_CORES_sdm`, `SIGNOFF_CORES_opamp`). The op-amp's configuration runs its DRC, LVS, extraction, stability bench and its fault in under a minute on its one core, and the modulator's three corners start about 1.5 minutes into the spec check, behind the locked rows' stability and calibration runs, which come first in the configuration.

## Measured CI time

`.ci/run` in a clean clone of revision 1012438 in /tmp, with an empty HOME and a bare environment, on the 8-core machine with nothing else running: 1413 s (23.6 minutes), SIGNOFF PASS for signoff/opamp.toml and SIGNOFF OPEN for signoff/sdm.toml (only the pending rows fail).

| stage | wall time |
|---|---|
| set-up, build, lock and goal checks (the rest of the run) | 34 s |
| Python tests, 316 | 60 s |
| signoff/opamp.toml, beside the spec check below | 47 s, the sum of its checks' times (DRC 17 s, LVS 2 s, extraction 2 s, spec 19 s, fault 7 s) |
| signoff/sdm.toml spec check | 1286 s |
| modulator bench within it, three corners side by side, started 1.5 minutes in | 19.8, 20.6 and 19.9 minutes at tt, ss_cold and ff_hot (0.28 s a clock) |
| signoff/sdm.toml planted faults, three | 33 s |

A second run, on a fresh clone of revision 138400f with `HOME=$(mktemp -d) bash .ci/run`, took 1270 s (spec check 1159 s, faults 37 s) with the same figures.

The spec check is the modulator's 20 minutes plus the 1.5 minutes before it starts; every other bench, mismatch samples included, runs beside it on the remaining four cores. Against d2278ac's 3347 s, the core split took about 18 minutes off the spec check and the divider fault's short bench about 14 minutes off the faults. The estimate that this note gave before the core split, 43 minutes, assumed the modulator's half speed would stay.

## With sdm3

`HOME=$(mktemp -d) bash .ci/run` on a fresh clone of revision 731c61a in /tmp, on the 8-core machine with nothing else running: 2311 s (38.5 minutes), exit 0. signoff/opamp.toml SIGNOFF PASS; signoff/sdm.toml SIGNOFF OPEN with the same figures and open items as revision 1012438 (spec 43 of 44, goals 29 of 31, faults 3 of 3); signoff/sdm3.toml SIGNOFF OPEN, spec 32 of 33 (only model3_sfdr, pending), fault 1 of 1.

| stage | wall time |
|---|---|
| Python tests, 383 | 105 s |
| signoff/sdm.toml on 4 cores: spec check | 2015 s |
| sdm's modulator bench within it, started 3 to 5.5 minutes in | 22.0, 24.1 and 23.2 minutes at tt, ss_cold and ff_hot (0.31 to 0.34 s a clock) |
| signoff/sdm.toml planted faults, three | 76 s |
| signoff/sdm3.toml on 4 cores: spec check | 2090 s |
| sdm3's whole transient within it (2712 clocks), started 3.5 minutes in | 31.8, 34.8 and 29.3 minutes at tt, ss_cold and ff_hot (0.65 to 0.77 s a clock) |
| sdm3's model bench within it, one corner after another on the fourth core | 5.9 to 6.3 minutes a corner |
| signoff/sdm3.toml planted fault | 3 s |

sdm3 added about 15 to 17 minutes to CI. Its transient is the new long pole: a clock of it costs about 2.2 times one of sdm's (two op-amps, two DACs, the integrator's extra nodes, and xtrtol 1 where sdm runs at 2, since at 2 its quantizer decided one input of 2.14 mV wrongly at ff_hot). The 64-clock pilot at ss_cold took 29.4 s alone at xtrtol 2, 0.46 s a clock (design review, finding 12); the bench's 2712 clocks are the fewest that hold calibration, the 200-clock burst, 300 clocks of recovery and the 2048 measured clocks. With 8 cores and six long transients, sdm's modulator also ran 11 to 17% slower than with 7 cores for sdm alone. Not tried: fewer recovery clocks, sdm3's transient at xtrtol 2 with a check of its decisions at ff_hot, or running sdm3's benches in another order.

## The CI run of revision d060ac3

`HOME=$(mktemp -d) CI=true /usr/bin/time -v bash .ci/run` in a fresh clone of revision d060ac3 with a copy of shared/ beside it, on the 8-core machine with nothing else running: exit 0 after 2131 s (35.5 minutes), 14199 s of user and 185 s of system CPU, 240 minutes in all, and at most 706 MB resident in one process. signoff/opamp.toml SIGNOFF PASS; signoff/sdm.toml SIGNOFF OPEN (spec 55 of 56, goals 32 of 33, faults 3 of 3); signoff/sdm3.toml SIGNOFF OPEN (spec 57 of 59, goals 22 of 22, fault 1 of 1); pytest 444 passed in 161 s. Beside the run, every simulation process under the clone was sampled from /proc every 2 s (its CPU time and its run folder; a measuring script outside the project, not committed), which accounts for 231 of the 240 minutes; the rest is signoff's own Python, the builds and processes shorter than a sample.

| where | CPU (s) | wall, from the start of .ci/run (s) |
|---|---|---|
| set-up and build | about 110 | 0 to 110 |
| pytest, beside the sign-off runs | 163 | 110 to 270 |
| signoff/opamp.toml, on 1 core | about 40 | 110 to 145 |
| sdm: modulator, three corners side by side | 1103, 1191, 1179 | 356 to 1712 |
| sdm: comparator_offset, three corners and 10 samples at tt | 367 + 1223 | 942 to 1953 |
| sdm: model benches, three corners | 572 | 112 to 380 |
| sdm: comparator, three corners and 10 samples | 85 + 282 | 312 to 940 |
| sdm: start-up, two ramps at three corners | 432 | 1903 to 2054 |
| sdm: calibration with its samples, model_f0, the other short benches, the flow | about 260 | |
| sdm: planted faults, three | about 45 | 2056 to 2130 |
| sdm3: tone bench (modulator3), three corners | 1209, 1382, 1136 | 112 to 1702 |
| sdm3: overload bench, three corners | 509, 559, 434 | 112 to 1216 |
| sdm3: model benches, three corners | 561 | 1073 to 1512 |
| sdm3: start-up, two ramps at three corners | 747 | 1454 to 1766 |
| sdm3: calibration3, stability3 and noise3 with their samples, the flow | about 280 | |

sdm3's spec check ended at about 1770 s and sdm's at 2056 s; sdm's was the long pole. Its modulator's corners started only 356 to 378 s into the run, behind the model benches, which come before it in signoff/sdm.toml, and its four cores then had about 6600 s of CPU to run, 1650 s at the least. Over the whole run the simulations alone take 231 CPU minutes, 29 minutes on 8 cores with no core ever idle, so no order or split of the cores brings this run under 30 minutes: its CPU has to fall first.

Against the run of revision 1a20df3 (1884 s, 204 CPU minutes), this revision added the start-up benches (1179 s of CPU), sdm3's overload bench beside its tone (1501 s for the two decks' 421 extra clocks and the second calibration, against 2712 clocks in one run before), the mismatch rows of stability3 and noise3 (100 s), and the model benches' spread on sdm3's tone (under 30 s); it saved about 2 minutes a model bench on the shorter comparator ramp. The tone bench's 2216 clocks took 1136 to 1382 s of CPU, 0.51 to 0.62 s a clock with 8 to 9 simulations on the machine.

What would lower the CPU, none of it tried here: the offset bench's ten mismatch samples (1223 s) with a deck that runs only the two ramps the offset row reads, if its 20 ps step is kept; the start-up benches at xtrtol 2 for sdm3, with their decisions shown resolved; and the modulator corners alone, which the figures of every datasheet table rest on. On a machine with 2 cores, where the Makefile gives each configuration one core, the 240 minutes of CPU come to about 120 minutes, CI's limit; the longest single run, sdm3's tone bench at ss_cold (1382 s here), stays far inside its 120-minute time-out.

## Short benches, one at a time

Each short bench of both configurations was run alone at each corner with `signoff sim signoff/CONFIG.toml BENCH --corner C --samples 0 -j 1` under /usr/bin/time, one after another on one core of the 8-core machine while other work kept 6 to 9 simulations running, on revision 376758a (the model benches of sdm3 on revision b6fa5e8, with the shorter comparator ramp below). CPU seconds of one nominal run, which the mismatch samples of a row repeat at tt:

| configuration, bench | tt | ss_cold | ff_hot | mismatch samples at tt in CI |
|---|---|---|---|---|
| sdm stability | 4.6 | 4.7 | 4.2 | 10 |
| sdm bias | 4.2 | 4.5 | 4.7 | |
| sdm noise | 4.6 | 5.9 | 4.4 | |
| sdm comparator | 37.4 | 31.6 | 43.2 | 10 |
| sdm comparator_offset | 136.0 | 122.8 | 130.4 | 10 |
| sdm calibration | 13.8 | 15.1 | 14.0 | 10 |
| sdm trim_bank | 1.6 | 1.7 | 1.9 | |
| sdm model (comparator ramp of 4 mV) | 324.1 | 275.7 | 282.3 | |
| sdm model_f0 | 21.7 | 23.8 | 19.2 | |
| sdm3 stability3 | 4.9 | 4.6 | 5.8 | |
| sdm3 reset_switch | 1.3 | 1.2 | 1.3 | |
| sdm3 noise3 | 3.9 | 4.8 | 3.7 | |
| sdm3 calibration3 | 11.9 | 15.0 | 13.3 | 10 |
| sdm3 model3 (comparator ramp of 2.4 mV) | 225.0 | 223.4 | 208.8 | |

Two benches hold most of this. The comparator's offset bench runs a 5.8 us ramp at a 20 ps step, about 130 s a run and 13 runs in CI (three corners and ten mismatch samples), some 28 minutes of CPU. The model benches spent 287 of their 324 s at tt on their own comparator ramp, also at 20 ps.

### The comparator's offset bench: its step kept

The offset bench's step was tried at 100 ps and 50 ps in a copy of revision 376758a, `signoff sim signoff/sdm.toml comparator_offset --corner C --samples 0 -j 1` at each corner, against the bench's 20 ps:

| step | CPU a run (s) | threshold (mV) tt / ss_cold / ff_hot | memory (mV) | input capacitance (fF) |
|---|---|---|---|---|
| 20 ps (bench) | 123 to 136 | -0.00012 / -0.00019 / -0.00010 | -0.083 / -0.076 / -0.085 | 15.03 / 15.50 / 14.44 |
| 50 ps | 52 to 58 | -0.00011 / -0.00014 / -0.00009 | -0.083 / -0.076 / -0.085 | 12.34 / 15.08 / 16.46 |
| 100 ps | 32 to 40 | -0.00011 / -0.00008 / -0.00007 | -0.084 / -0.077 / -1.336 | 10.67 / 8.50 / 16.62 |

At 100 ps the comparator at ff_hot decided against its input for a 1.3 mV stretch of the ramp and the memory row failed, and at both coarser steps the input capacitance moved by up to 4.5 fF, so the bench keeps 20 ps. A finer step does not run: on revision 80b28e0 at tt (`signoff sim signoff/sdm.toml comparator_offset --corner tt --samples 0` in copies), both `.tran 10p 5790n` and `.tran 20p 5790n 0 10p` stopped at 51.9 ns, the end of the first falling clock ramp, with ngspice's "Timestep too small" on the clock source's branch. So the input capacitance figure is not shown to have settled; its row's 30 fF lies twice over the figure. The same copies at tt with the mismatch samples gave, at a step limit of 100 ps, the same nominal threshold and memory as at 20 ps but an offset sigma of 2.34 mV against 2.36 mV and memories from -0.21 to +0.17 mV against -0.08 to +0.04 mV over the 10 samples, and at 200 ps a nominal threshold of +0.12 mV against -0.0001 mV: a coarser step moves the mismatch samples' thresholds too, so no lighter deck for them was kept.

### The model benches' comparator ramp

The ramp of the model benches (model/bench.py, shared by sdm's and sdm3's) held -4 mV and rose to +4 mV and back over 100 clock edges each way, in 80 uV steps. The threshold it measures lies within a few nV of zero at every corner, and a decision counts as wrong only beyond 2 mV, so the ramp now spans 2.4 mV either side over 60 edges each way in the same 80 uV steps, still placing five decisions beyond 2 mV at each end. Each edge costs about 1.4 s of CPU at the deck's 20 ps step. sdm3's model bench took 209 to 225 s a corner with it (above), against 5.9 to 6.3 minutes of wall time a corner in CI before. Every figure of sdm3's model bench that the CI run of revision 731c61a printed came out the same to its last printed digit on revision b6fa5e8 (peak SNDR 66.412, 66.589 and 66.456 dB, SFDR 68.319, 66.99 and 67.516 dB, resonance match 0.00051% at tt). sdm's model bench at tt, `signoff sim signoff/sdm.toml model --corner tt` on revision b6fa5e8 against the same command on revision 376758a, took 206 s of CPU against 324 s, and gave the same peak SNDR (60.03 dB), tone SNDR (61.084 dB), SFDR (62.751 dB), bench SNDR (62.892 dB), resonance match (0.00081%) and spread over 32 phases (61.3795 dB mean, 1.06784 dB sigma); the comparator's offset moved from -3.075 to -3.070 nV and its hysteresis from -1.060 to -1.073 uV; the model takes the offset as measured and a negative hysteresis as none.

### sdm3's transient in two benches

The 2712-clock run of calibration, burst, recovery and tone was split into two decks that share one bench file (benches/sdm3_bench.spice) and run side by side: the tone (benches/modulator3.sp, 2216 clocks: calibration, then the same -6 dBFS tone on bin 7 of 2048 and the same 2048 measured clocks, from edge 167) and the overload (benches/overload3.sp, 917 clocks: calibration, the same 200-clock burst and 300 clocks of recovery, then 256 measured clocks of the tone). The long pole falls from 2712 to 2216 clocks; the two decks together run 421 clocks more than the one did, the second calibration and the overload's measured window. The tone's rows (SNDR, longest run, no reset, quantizer threshold and decisions, power) now measure the tone without a burst before it, and the overload bench has rows of its own for what followed the burst (no reset and a longest run under 16 in the 256 clocks after recovery, and its quantizer's decisions, the burst's included). The overload bench at ff_hot on revision 4e28e5e took 496 s of CPU (0.54 s a clock with 8 to 9 simulations running): 4 reset pulses in the burst, none after recovery, a longest run of 5, no wrong decision of 815.

### The cores

The Makefile now takes the split of cores from the machine's count (nproc): half for sdm (five eighths since revision 4a03b59, Closing sdm3), five eighths for sdm3 and one for the op-amp, at least one each, so 4, 5 and 1 on 8 cores and one each on 2; the Python tests run beside the three sign-off runs instead of before them.

## Each block's supply current in the modulator benches

The modulator benches of sdm and sdm3 save the channel currents of the devices on vdd, vrefp and vrefn (103 vectors in sdm's, 150 in sdm3's tone bench) to give each block's current (datasheet, Power of each block). Saving changes no time point: copies of both benches cut to 300 clocks at tt, run with and without the saves under /usr/bin/time on the shared machine (revision 4e7df02's decks), gave the same 27570 and 38372 time points and the same bitstream, quantizer input and overload pin byte for byte, in 86.7 and 83.1 s of CPU (sdm, without and with) and 156.3 and 167.2 s (sdm3), which is within the load's own scatter. What it costs is memory, eight bytes a vector a time point: the whole benches at tt with the saves (`signoff sim signoff/sdm.toml modulator --corner tt`, `signoff sim signoff/sdm3.toml modulator3 --corner tt`) took 1209 s of CPU (20 min 29 s, 391904 points) and 1352 s (22 min 52 s, 278581 points) side by side, and peaked at 583 MB and 670 MB resident, about 320 and 330 MB of them the saved currents. The benches run at every corner, so CI's six modulator transients hold about 2 GB more than before. The whole benches were not run without the saves for a CPU figure of their own.

## Not done

- Each bench's CPU time in CI was measured only in the run of revision d060ac3 (above); the earlier runs' were not.
- `signoff run signoff/sdm.toml --only faults` was started once to time the faults and stopped: it first runs the whole spec check as the clean reference.
- The step limits were compared at ff_hot alone, with one input phase; a comparison that could see a moved figure needs several phases or start edges at each setting, about 20 minutes of CPU each, which did not fit in this work.

## sdm3's mismatch rows

Revision 9b1db7a adds six rows to signoff/sdm3.toml over 10 fixed-seed mismatch samples at tt: both op-amps' differential and CM phase margins (stability3) and the noise run's two balances (noise3). `signoff sim signoff/sdm3.toml stability3 --corner tt --samples 10 -j 1` took 64.6 s of CPU for its 11 runs and noise3 74.4 s, one ngspice thread, at a machine load of about 8: about 127 s for the 20 new sample runs, and about 15 s more over the three corners for the benches' balance search (sdm3: the circuit and its transistor runs, Mismatch and crossings). Both run on the cores beside sdm3's 30-minute transients, so the wall time of CI should not move; no CI run was made to show it.

## Start-up benches

The four start-up benches (sdm's startup_slow and startup_fast, sdm3's startup3_slow and startup3_fast) add twelve runs to CI, one a corner each. Measured with `/usr/bin/time` around `signoff sim signoff/X.toml BENCH --corner C --out DIR -j 1`, two runs at once, revision fa34e62 (CPU seconds, user and system):

| bench | clocks | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| startup3_slow | 548 (320 of them the ramp, with the clock held) | 142 | 124 | 130 |
| startup3_fast | 232 | 124 | 122 | 120 |
| startup_slow | 548 (320 the ramp) | 77 | 84 | 94 |
| startup_fast | 232 | 84 | 83 | 83 |

In all 1267 s, 21.1 CPU minutes; the same decks run earlier beside other work took 1356 s, so the machine's load moves a run's time by up to about 35%. The clocks after the ramp are 64 of reset after the supply (the least hold that the calibration's threshold needs), the search's 97 and the 65 that the post reads; 113 read after done (revision 5d141b8) cost 1633 s in all. sdm3 runs at xtrtol 1 as its modulator bench, at which its quantizer's decisions resolve. Not tried: sdm3's start-up at xtrtol 2. No CI run was made with these benches, so their wall time beside the long transients is not known; each is well under the modulator transients' 20 to 35 minutes.

## Closing sdm3

What was tried on revision 80b28e0 and after it to bring CI inside its aims, each lever one bench at one corner (copies of the project outside it, `signoff sim` under /usr/bin/time, one ngspice thread a run, 2 to 7 simulations on the 8-core machine).

### sdm3's transients at xtrtol 2: not kept

sdm3's tone, overload and start-up benches run at xtrtol 1, since at 2 the quantizer decided one input of 2.14 mV wrongly at ff_hot (failure note: sdm3's quantizer decided one small input wrongly at ff_hot). At tt and ss_cold xtrtol 2 would take about a fifth off those runs. The tone bench at tt was run at both settings over three input phases of its tone (copies of benches/modulator3.sp and benches/sdm3_bench.spice that differ only in `set xtrtol` and in the phase of the tone's sources; the run at phase 0 and xtrtol 1 is the CI run of revision d060ac3, whose circuit and bench revision 80b28e0 leaves unchanged), and at the finest setting, xtrtol 1 with reltol 1e-4 and no device bypass, as sdm's was (failure note: Quantizer decisions lost to the transient's time step at ff_hot):

| setting | phase (deg) | SNDR (dB) | floor 0.5 to 2 MHz (dB) | floor 2 to 8 MHz (dB) | quantizer threshold (mV), wrong beyond 2 mV | longest run | quantizer current (uA) | CPU (s) |
|---|---|---|---|---|---|---|---|---|
| xtrtol 1 (bench) | 0 | 67.24 | -44.81 | -32.56 | -0.21, 0 | 4 | 9.64 | 1209 (in CI) |
| xtrtol 1 (bench) | 37 | 66.13 | -45.91 | -32.60 | +1.20, 0 | 5 | 9.64 | 1383 |
| xtrtol 1 (bench) | 74 | 64.28 | -45.45 | -32.41 | -1.05, 0 | 4 | 9.63 | 1380 |
| xtrtol 2 | 0 | 63.15 | -46.48 | -32.40 | +0.56, 0 | 5 | 10.22 | 1144 |
| xtrtol 2 | 37 | 61.80 | -45.25 | -32.52 | +0.82, 0 | 5 | 10.22 | 1088 |
| xtrtol 2 | 74 | 62.00 | -46.50 | -32.11 | -0.36, 0 | 4 | 10.22 | 1152 |
| finest | 0 | 62.68 | -44.80 | -32.62 | -1.04, 0 | 5 | 9.12 | 3181 |
| finest | 37 | 66.48 | -46.12 | -32.74 | +0.39, 0 | 5 | 9.11 | 3269 |

At xtrtol 2 every decision beyond 2 mV still follows its sign, but the SNDR comes out 62.32 dB on the mean of the three phases against 65.88 dB at xtrtol 1, 3.6 dB lower where the model's sigma of one tone is about 1.4 dB at tt, and the quantizer draws 6% more current: the step is too coarse for the figures, though not for the decisions. The finest setting, at 2.6 times the CPU of the bench's, gives 62.68 and 66.48 dB at phases 0 and 37 (mean 64.58 dB) against the bench's 67.24 and 66.13 dB (66.69 dB): a difference of 2.1 dB between means of two tones each, about 1.5 times what the scatter of one tone (sigma about 1.4 dB) puts on such a difference, so two phases neither show the bench's SNDR settled nor show it off; the band floors above 500 kHz agree within 1.1 dB. The currents do not settle: the quantizer draws 9.11 to 9.12 uA at the finest setting, 9.63 to 9.64 uA at xtrtol 1 and 10.22 uA at 2, and the loop DAC from vdd 9.12 to 9.19, 9.51 to 9.55 and 10.03 to 10.11 uA, while the power row moves by under 0.03% (3.0034 to 3.0041 mW). The power table's quantizer and DAC currents thus read about 5% high in sdm3 and, at sdm's xtrtol of 2, about 11% high in sdm (datasheet, Power of each block). So the benches keep xtrtol 1, and the start-up benches of sdm3 were not tried at 2.

### The model benches' comparator ramp in coarse and fine steps

The ramp of the model benches (model/bench.py) keeps its 80 uV steps within +-0.8 mV, where every threshold found so far lies within a few nV of zero, and through the five edges beyond the 2 mV margin at each end, whose decisions are checked against their input; between, it takes 400 uV steps, 36 edges each way in place of 60. The edges near zero sample the same inputs as before, and the bench now fails if a threshold lies outside +-0.8 mV. `signoff sim signoff/sdm.toml model --corner tt` took 145 s of CPU against 190 s on revision 80b28e0, and printed every row's figure the same to its last digit (peak SNDR 59.937 dB, SFDR 63.087 dB, bench SNDR 61.041 dB, resonance match 0.00126%, spread over 32 phases 61.45 dB mean and 1.04 dB sigma); the comparator's offset moved from -3.070 to -3.078 nV and its hysteresis from -1.073 to -1.060 uV. About 45 s of CPU a run, 4.5 minutes over the six runs of CI.

### The order of sdm's benches

signoff runs a configuration's benches in the order of its rows, and the rows of the locked file come first: the model's (peak SNDR, SFDR, resonance match), the op-amp's stability, calibration with its mismatch samples, the comparator's delay and the noise, and only then the modulator's power and SNDR rows. So sdm's modulator can't be put ahead of its model benches without editing the locked file; the shorter ramp and more cores for sdm bring its corners forward instead.

### The build and the cores

`make test` now runs the set-up, then the build on every core (`make -jN build`), then the tests and the three sign-off runs: in a fresh clone the build took 62 s with `-j8` against 110 s one job at a time (revision 898be8a). The split gives sdm and sdm3 five eighths of the cores each (5 and 5 on 8, one each on 2) and the op-amp one: eleven slots on 8 cores, so that neither configuration's long poles wait for a core of its own while the other's short benches run.

### A clock without breakpoints: no gain

Three quarters of the modulator transient's time points lie within 2 ns of the clock's edges, where each ramp of the PULSE source puts a breakpoint (The modulator transient, above). A copy of sdm's modulator bench cut to 300 clocks at tt, with the PULSE source replaced by a source without breakpoints of the same period, timing and edge rate (vdd/2 (1 + tanh(137 sin(2 pi (t - T/2 - 50 ps)/T))), the same 50 Ohm), took 18582 accepted and 7580 rejected time points against 27570 and 6150, but 147772 Newton iterations against 136249, and 105.8 s of CPU against 107.6 s for the bench's clock run beside it (revision baa3ecf, `rusage all` after the transient): the cost follows the iterations, which the fast edges need however they are reached. Not kept, and its decisions were not checked.

### Not done

- A lighter deck for the comparator offset bench's 10 mismatch samples that drops the input capacitance and kickback edges ahead of the ramp would save about 24 of its 185 clocks a sample, about 150 s of CPU; not built.
- The modulator transients' clocks are the rows' own: sdm's locked rows measure at least 4096 clocks after calibration, and sdm3's 2048 clocks of tone, 200 of burst and about 300 of recovery are the architecture's; those three benches alone take about 145 of CI's CPU minutes at their present settings.

## The CI run of revision baa3ecf

`HOME=$(mktemp -d) CI=true /usr/bin/time -v bash .ci/run` in a fresh clone of revision baa3ecf with a copy of shared/ beside it, on the 8-core machine with nothing else running: exit 0 after 2028 s (33.8 minutes), 15152 s of user and 199 s of system CPU, 256 minutes in all, at most 706 MB resident in one process. signoff/opamp.toml SIGNOFF PASS; signoff/sdm.toml SIGNOFF OPEN (goals 32 of 33, faults 3 of 3; only pending rows fail); signoff/sdm3.toml SIGNOFF OPEN (goals 22 of 22, fault 1 of 1; only pending rows fail); pytest 449 passed in 163 s. Every figure on the results page came out as in the run of revision d060ac3, to the digit printed. Every simulation process under the clone was sampled from /proc every 2 s as before (a measuring script outside the project, not committed), which accounts for 248 of the 256 minutes:

| where | CPU (s) | wall, from the start of .ci/run (s) |
|---|---|---|
| set-up and the build on every core | about 100 | 0 to 58 |
| pytest, beside the sign-off runs | 163 | 58 to 225 |
| sdm: modulator, tt, ss_cold, ff_hot | 1294, 1350, 1311 | 170 to 1876 |
| sdm: comparator_offset, three corners and 10 samples at tt | 418 + 1332 | 592 to 1767 |
| sdm: model benches, three corners | 324 | 58 to 239 |
| sdm: comparator, three corners and 10 samples | 94 + 315 | 150 to 598 |
| sdm: start-up, two ramps at three corners | 457 | 1691 to 1952 |
| sdm: planted faults, three | 39 | 1962 to 2018 |
| sdm3: tone bench (modulator3), tt, ss_cold, ff_hot | 1408, 1523, 1266 | 58 to 1994 |
| sdm3: overload bench, tt, ss_cold, ff_hot | 517, 563, 540 | 58 to 1424 |
| sdm3: model benches, three corners | 401 | 1186 to 1603 |
| sdm3: start-up, two ramps at three corners | 846 | 1623 to 2022 |
| the logic flows, the calibration, stability and noise benches with their samples, model_f0, the models' own runs | about 560 | |

The two configurations' spec checks ended within 30 s of each other, so the cores were full to the end: at 248 CPU minutes of simulation, 8 cores need 31 minutes. sdm's modulator corners started 170 to 243 s in, against 356 to 378 s on revision d060ac3 (the build on every core and the shorter model benches ahead of them), but with eleven simulations on 8 cores every long transient ran slower and took 10 to 17% more CPU than in the run of revision d060ac3 (sdm's modulator 1103 to 1191 s a corner there, sdm3's tone 1136 to 1382 s): CI lost 103 s of wall time and gained 16 minutes of CPU. The run does not tell how much of the 103 s each change gave; one more CI run with the earlier split would.

A second run, `HOME=$(mktemp -d) bash .ci/run` in a fresh clone of revision b758894 with nothing beside it (so signoff's lock check was not applicable), whose circuits, benches and configurations are those of baa3ecf, exited 0 after 2149 s with 16106 s of user and 215 s of system CPU, 272 minutes: the same work took 6% more wall time and CPU than in the run above, the spread between two runs on this machine. Its per-process CPU was not sampled.

On a 2-core machine the Makefile gives each configuration one core. sdm's simulations took about 7200 s of CPU here and sdm3's about 7400 s, which one core each would run one after another in about 110 to 120 minutes with less contention than here, near CI's 120-minute limit; no run on 2 cores was made. The longest single run, sdm3's tone at ss_cold (1523 s here), stays far inside its 120-minute time-out.
