# Real-number model

The model (model/sdm_model.sv) is the modulator's loop written as state equations in SystemVerilog and compiled by Verilator (`make model` builds build/model/sdm_model). The same source at ORDER 3 is the third-order variant's model (`make model3`, build/model3/sdm3_model; the sdm3 loop and model document); this document is about ORDER 2, sdm's. It holds the CXX loop filter with a one-pole op-amp, the NRZ DAC that takes each bit a fixed delay after its sampling edge, the resistive bypass of the DAC output to the quantizer, and the quantizer with its input pole, offset and hysteresis. The sign-off SNDR rows are judged on it, with parameters that the transistor benches extract at each corner. model/model_run.py runs it and forms the figures.

## Parameters

The model reads a file of `name = value` lines (`#` starts a comment). Every name below must appear exactly once with a finite number, and the bounds of model/loop_model.py (`check`) are enforced. Anything else stops the model with a message and a non-zero exit.

| name | meaning |
|---|---|
| clock_hz | clock; the quantizer samples on the rising edge |
| f0_hz | passive resonance of the CXX network, 1/(2π R0 C), at the trim code |
| fx_hz | pole of the Rx–Cx branches, 1/(2π Rx Cx) |
| fz_hz | relocated feed-in zero f*x = fx/(1 − Ri/Rx) |
| gain | R0/Ri |
| opamp_a0, opamp_gbw_hz | DC gain and gain-bandwidth of the op-amp's one pole |
| input_gain | input transfer over the DAC transfer at low frequency |
| quantizer_gain | quantizer input per volt of y + w·d |
| bypass_weight | w, the DAC output's weight against y at the quantizer |
| quantizer_tau_s | time constant of the quantizer input node (0: none) |
| comparator_offset_v, comparator_hysteresis_v | threshold, and its shift toward the last decision |
| dac_delay_s | sampling edge to the DAC output's mid-swing crossing |
| dac_level_v | DAC output d for a bit of 1 (1.0 V: references vcm ± 0.5 V) |

## Equations

The loop filter is the differential half-circuit of the resonator, with Ri normalised to 1 Ω, R2 = R3 = R0/2, C1 = C2 = C3 = Cr = 2C/√3 and the two Rx–Cx branches into the opposite virtual ground. Its states are g (virtual grounds), m (midpoints), x (sum of the Rx–Cx midpoints) and o (the output y). With e = u − d, Kirchhoff's law at the three nodes and the op-amp give

    g:  (e - 2g)/Ri + (m - g)/R2 + Cx (x' - 2g') + Cr (o' - 2g' - m') = 0
    m:  (g - m)/R2 + (o - m)/R3 - Cr (g' + m') - Cr (o' + m')          = 0
    x:  (-e - x)/Rx - Cx (x' - 2g')                                    = 0
    o' = -wa (o + A0 g),  wa = 2π GBW / A0

The model solves the three node equations for g', m' and x' and so builds A and b of v' = A v + b e, from the same element formulas as model/loop_model.py. With an ideal op-amp this is y/e = −(R0/Ri)(1 + s/2πfz)/(1 + (s/2πf0)²).

The input is u(t) = input_gain · 10^(level/20) · 1 V · sin(2πft + phase), with t = 0 at sampling edge 0, so 0 dBFS is 1 V peak differential. The quantizer input is

    vq = -kq (y + w d)                      for tau = 0
    vq' = (-kq (y + w d) - vq) / tau        for tau > 0

and at each rising edge the bit is b = +1 when vq > offset − hysteresis · b_prev, else −1. The DAC holds d = b · dac_level_v from dac_delay_s after the edge until dac_delay_s after the next one, so the quantizer at edge n sees the bit of edge n − 1, and the bypass subtracts the bit in force.

## Discretisation

We augment the state with the sine (s' = ωc, c' = −ωs, u = U·s), with d (d' = 0) and with vq when tau > 0. The whole system is then linear between DAC edges, z' = M z, and each clock is two exact steps

    z <- expm(M · dac_delay_s) z,  d <- b · dac_level_v,  z <- expm(M · (T - dac_delay_s)) z

with expm formed in the model by scaling and squaring of a Taylor series. There is no fixed time step, so the result holds for any op-amp pole, however stiff. A DC input is a frequency of 0 with a phase of π/2.

## Jobs

The model reads one job a line (`+jobs=PATH`) and writes one result line a job (`+out=PATH`). A garbled line stops it with a message and a non-zero exit.

| job | result |
|---|---|
| `loop NAME LEVEL_DBFS FREQ_HZ PHASE_RAD SKIP CLOCKS` | `NAME` and CLOCKS characters 1/0, the decisions of edges SKIP to SKIP + CLOCKS − 1, from a zero state with the bit in force +1 |
| `ac NAME FREQ_HZ SETTLE CLOCKS` | `NAME RE IM`, y/u of the open loop (d = 0), from correlations of y and u at CLOCKS edges after SETTLE edges |
| `burst NAME BURST_CLOCKS BURST_DBFS LEVEL_DBFS FREQ_HZ PHASE_RAD SKIP CLOCKS` | as a loop job, with the input at BURST_DBFS for the first BURST_CLOCKS edges |

The ac correlation is weighted by a periodic Hann window. At a coherent frequency the window removes nothing from the forced response, and it keeps the free ringing of the resonator out of the ratio, which a rectangular window would let through for a resonator with little loss.

## Sweep and figures

`figures(params, folder)` in model/model_run.py forms these figures and writes every loop run to model_sweep.csv.

| figure | how it is formed |
|---|---|
| sndr_peak_db | peak over level of the power mean −10·log10(mean(10^(−SNDR/10))) over 8 tones of 2^16 clocks (bins 123 to 367, 60 to 180 kHz), each with its own phase; levels in 0.25 dB steps from −6 to −1.5 dBFS, widened by 2 dB on the side of the peak while the peak sits at an end; a peak at the end of −30 to +6 dBFS fails |
| peak_level_dbfs | level of that peak |
| sfdr_db | at the peak level, the smallest SFDR of the 8 tones |
| sndr_tone_db | the same peak for bin 205 (100.1 kHz) over 8 phases |
| sndr_450k_db | bin 921 (449.7 kHz) at −3 dBFS, power mean over 4 phases |
| f0_khz | peak of \|y/u\|: coherent frequencies of 2^14 clocks within ±25% of the passive f0, then those of 2^17 clocks within one coarse step of the coarse peak, fitted by a parabola in dB over log frequency through the peak and its neighbours (the calibration bench's `resonance`) |
| sndr_bench_db | SNDR of one given run, for the comparison with the transistor bench |

`bench_spread(params, folder, bench)` runs the given run's tone, level, first edge and clock count at 32 input phases, the given phase and 31 more spaced 2π/32 apart from it, and measures each with benches/spectrum.py as the modulator bench's post measures the transistor bitstream: `sndr`, and `floors`, the noise per bin (`band_floor`) from 0 to 500 kHz, 0.5 to 2 MHz and 2 to 8 MHz, in dB below the power of a full-scale sine. The model bench prints the mean and the sample sigma (n − 1) of each over the 32 phases (`model_measure.mean_sigma`, which fails on a sigma of zero, on fewer than two runs and on a value that is not finite), and writes each phase's figures to bench_phases.csv.

Every SNDR is benches/spectrum.py `sndr` (Hann window, 500 kHz band) of 2^16 clocks after 1024 clocks of settling. The SFDR is `spectrum.sfdr`, the tone's lobe over the strongest other in-band component, DC bins and the tone's lobe left out. A spur's power is summed over its bin and the two beside it, which hold all of a bin-centred tone under the Hann window, so a spur and the tone are weighed alike. The ac jobs settle for 12 time constants of the slowest open-loop mode (1024 to 2^17 clocks).

`budget(params, folder)` runs the ideal loop (A0 1e7, GBW 10 THz, no offset, hysteresis or quantizer pole, DAC delay T/2, f0 = 288.7 kHz, fx = √3·f0, fz = 2.25 MHz, gain 10, bypass weight 0.038 (Rq/Rb as the model bench fits it at tt) and quantizer gain 1), then the ideal loop with each impairment of the file alone, then the file's loop. Each row is the 8-tone power mean at the ideal loop's peak level and 0.25 dB either side, the best of the three. The clock, input gain and DAC level are taken from the file in every row. `make model-budget PARAMS=FILE` writes model_budget.csv under build/model/budget.

## Results

All runs below were made on one core, from the test parameter files of tests/cases.

| figure | nominal file | ideal loop |
|---|---|---|
| sndr_peak_db | 59.96 | 59.77 |
| peak_level_dbfs | −3.50 | −3.75 |
| sfdr_db | 62.9 | 61.7 |
| sndr_tone_db | 60.96 | 61.09 |
| sndr_450k_db | 60.57 | 61.34 |
| f0_khz | 284.46 | 288.73 |
| run time of figures() | 7.2 to 12.1 s | 9.0 s |

The nominal file is a typical-corner set (A0 3000, GBW 200 MHz, quantizer gain 0.97, bypass weight 0.033, quantizer pole 1 ns, DAC delay 15.9 ns). The budget of the nominal file took 9.2 s. The times were taken on a machine shared with other jobs, pinned to one core, and vary by about half between runs. The ideal loop's 59.8 dB lies 0.3 to 0.5 dB under the 60.1 to 60.3 dB of the design study (architecture, Loop filter), which used 4 tones, another bypass weight and an op-amp pole at 90 MHz. We did not tune the model toward it. Shifting all 8 phases by 0.1 to 0.4 rad moves the ideal figure between 59.77 and 59.88 dB and the nominal one between 59.86 and 59.96 dB, so budget rows closer than about 0.1 dB are not told apart. In both files the SFDR is set by the third harmonic of the highest tones, which falls near the band edge where the shaped noise is highest.

Against the older behavioural study (model/loop_study.py, the same loop with a held input over 32 steps a clock), bitstreams of two tones of 2^14 clocks at −3.5 dBFS part after a few dozen clocks, as any small difference makes them, and give 61.2 and 59.8 dB where the study gives 60.8 and 60.6 dB.

## Tests

tests/test_model.py and tests/test_loop_model.py hold the model to closed forms:
- The ideal model's bits (−10 dBFS, 2^20 clocks) follow |NTF|² of the same sampled loop (`loop_model.noise_transfer`, pulse-invariant and exact) within 1 dB in bands of 62.5 kHz from DC to 4 MHz, after fitting the quantizer's effective gain and one constant. The deviation found is 0.64 dB at an effective gain of 16.4.
- DC inputs of ±0.25 V and ±0.5 V give their bit density within 0.01 (found within 0.005).
- Four slips applied by sed to copies of the model are caught: the bypass's sign (NTF off by 3.2 dB) and a doubled bypass (2.2 dB), the DAC's sign (80 dB, and the density) and a doubled DAC feed (1.4 dB, and the density off by 0.125).
- The ac jobs match `loop_model.frequency_response` within 0.1% from 10 kHz to 10 MHz, for the ideal loop and the nominal op-amp.
- `noise_transfer` matches a closed form of the ideal resonator's sampled pulse response, also with a moved DAC edge and a changed bypass.
- Garbled, missing, repeated and out-of-bounds parameters and garbled jobs fail with a non-zero exit.

tests/test_model_spread.py holds the spread on the bench's input: a stand-in for the model binary (tests/cases/model_standin.py) writes the sign of the job's sine plus a uniform dither, whose mean is the sine and whose error is white of variance 1 − a²/2, so the 32 phases must give an SNDR of 10.95 dB and floors of −31.36 dB in every band (found 10.96 and −31.32 to −31.43 dB); the phases are the bench's own and 31 more 2π/32 apart; the same bits at every phase fail as a sigma of zero, and garbled, short, missing and failed model output fails. With the real model, the first phase's SNDR equals sndr_bench_db. tests/test_plot_model.py fits the effective quantizer gain to noise shaped by |NTF|² at gains of 4, 12 and 40, and finds each within 10% and its level within 1 dB; white noise fails the fit.

## Not modelled

- Thermal and flicker noise. The transistor transient in ngspice is noiseless too, and the input-referred noise is a separate .noise estimate (36 µV against 0.47 V rms, 0.03 dB).
- The DAC's edge shape and its rise and fall skew, apart from the mean delay.
- Clock jitter and the clock's duty cycle, apart from the fixed DAC delay.
- Slewing and every other large-signal limit of the op-amp, and the comparator's metastability.

## Budget

The SNDR of the ideal loop, of the ideal loop with each impairment alone at this corner's value, and of the whole loop, each the 8-tone power mean at the ideal loop's peak level and 0.25 dB either side (`model/model_run.py PARAMS --budget`, on the parameter files of `signoff sim signoff/sdm.toml model --corner C` at revision 35831a1, with the ideal loop's bypass weight at the design's 0.038; the same command at revision 632b920 gave the figures of the second table below again to the last digit, and the budget rows were not run again). The ideal rows differ between corners only by the input gain that each file carries. Rows closer than about 0.1 dB are not told apart (see Results): no impairment costs more than that, so the budget is spent by the loop itself, whose ideal peak lies at 59.8 to 60.0 dB.

| loop | tt (dB) | ss_cold (dB) | ff_hot (dB) |
|---|---|---|---|
| ideal | 59.94 | 60.01 | 59.77 |
| f0 and fx of the corner | 59.93 | 59.91 | 59.93 |
| op-amp A0 and GBW | 59.93 | 60.05 | 60.01 |
| bypass weight and quantizer gain | 59.74 | 60.06 | 59.85 |
| comparator offset | 59.94 | 60.01 | 59.77 |
| comparator hysteresis | 59.94 | 60.01 | 59.77 |
| quantizer pole | 59.88 | 59.81 | 59.80 |
| DAC delay beyond T/2 | 59.82 | 59.90 | 59.77 |
| all | 60.03 | 60.02 | 60.00 |

The comparator's offset and hysteresis rows equal the ideal one because the bench measures them at a few nV and at zero (the hysteresis is inside the ramp's half step; parameter files say so). The same runs give the model's figures:

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| sndr_peak_db (limit 60) | 60.03 | 60.02 | 59.999 |
| peak_level_dbfs | -3.5 | -3.25 | -3.5 |
| sndr_tone_db, 100 kHz over 8 phases | 61.08 | 61.02 | 61.19 |
| sfdr_db (stretch 70) | 62.8 | 62.0 | 62.1 |
| sndr_450k_db, -3 dBFS | 60.60 | 60.84 | 60.66 |
| f0_match_pct (limit +-3) | 0.0008 | -0.00003 | 0.001 |
| f0_error_pct (project's limit +-2.4) | -0.51 | +0.94 | +0.20 |
| bypass_weight fitted | 0.0382 | 0.0391 | 0.0373 |

## Attempts on the peak SNDR

The peak SNDR row of the specification (60 dB at the worst corner) is unmet at ff_hot by 0.001 dB and is recorded out of reach. Three attempts were built in the circuit and run on transistors at every corner through the model bench, each recorded with its change, reason, runs and figures:

| attempt | record | peak SNDR tt / ss_cold / ff_hot (dB) | outcome |
|---|---|---|---|
| 1: bypass weight x1.2 (Rb 259.2 um) | doc/attempts/sndr_peak_1.md | 60.10 / 59.997 / 60.08 | kept |
| 2: bypass weight x1.25 (Rb 248.8 um) | doc/attempts/sndr_peak_2.md | 59.99 / 59.98 / 59.97 | returned |
| 3: Rq and Rb x0.79, a shorter quantizer-node pole | doc/attempts/sndr_peak_3.md | 59.91 / 59.90 / 59.94 | returned |

With the final cut of the bench and the model, the kept circuit gives 60.03, 60.02 and 59.999 dB (Budget). With the op-amp's compensation for 60 degrees of phase margin (revision 3380525), the CI run of revision d060ac3 gives 59.94, 59.95 and 60.09 dB, moves within the measure's scatter. The ideal loop gives 59.8 to 60.0 dB by the same measure, so the row sits on the second-order loop's ceiling, and the third-order variant sdm3 is the way past it.

The model-only sweeps that chose the attempts follow. The first was run on the parameter files of the first cut's model bench runs, with one parameter scaled:

| change, in the model only | tt | ss_cold | ff_hot |
|---|---|---|---|
| none (first cut) | 59.89 | 59.39 | 59.69 |
| bypass weight x1.1 | 59.98 | 59.90 | 59.92 |
| bypass weight x1.2 | 60.04 | 59.92 | 60.03 |
| bypass weight x1.3 | 59.95 | 59.84 | 60.03 |
| bypass weight x1.2, f*x x0.93 | 59.77 | 59.93 | 59.88 |
| bypass weight x1.2, f*x x1.07 | 59.68 | 59.74 | 59.98 |
| bypass weight x1.4, f*x x1.1 | 59.69 | 59.49 | 59.74 |

The second, for attempt 3, on the parameter files of `signoff sim signoff/sdm.toml model --corner C` at revision 632b920 (`model_run.Sweep(...).peak` on each file, about 15 s a run on one core):

| change, in the model only | tt | ss_cold | ff_hot | worst |
|---|---|---|---|---|
| none | 60.03 | 60.02 | 59.999 | 59.999 |
| quantizer pole x0 (none) | 60.13 | 60.05 | 60.09 | 60.05 |
| quantizer pole x0.1 | 59.92 | 60.00 | 60.05 | 59.92 |
| quantizer pole x0.2 | 59.98 | 59.92 | 59.86 | 59.86 |
| quantizer pole x0.3 | 60.16 | 59.92 | 59.98 | 59.92 |
| quantizer pole x0.4 | 59.97 | 60.02 | 60.08 | 59.97 |
| quantizer pole x0.5 | 59.93 | 60.03 | 60.02 | 59.93 |
| quantizer pole x0.6 | 59.99 | 59.95 | 59.99 | 59.95 |
| quantizer pole x0.65 | 59.98 | 59.94 | 59.97 | 59.94 |
| quantizer pole x0.7 | 60.11 | 60.04 | 60.09 | 60.04 |
| quantizer pole x0.75 | 60.01 | 59.95 | 59.98 | 59.95 |
| quantizer pole x0.8 | 60.03 | 60.06 | 60.04 | 60.03 |
| quantizer pole x2 | 59.95 | 60.00 | 60.01 | 59.95 |
| DAC delay beyond T/2 x0.5 | 59.95 | 59.95 | 59.96 | 59.95 |
| DAC delay beyond T/2 x0 | 60.03 | 59.93 | 60.14 | 59.93 |
| bypass weight x0.97 | 59.98 | 59.96 | 59.90 | 59.90 |
| bypass weight x1.03 | 59.85 | 59.94 | 59.98 | 59.85 |
| bypass weight x1.06 | 59.88 | 59.96 | 59.97 | 59.88 |
| quantizer pole x0.5, weight x0.97 | 60.13 | 59.87 | 59.89 | 59.87 |
| quantizer pole x0.5, weight x1.03 | 60.00 | 60.11 | 60.03 | 60.00 |
| quantizer pole x0.7, weight x0.99 | 60.01 | 60.00 | 59.99 | 59.99 |
| quantizer pole x0.7, weight x1.01 | 59.96 | 59.99 | 59.99 | 59.96 |

No change shows a trend: the figure moves by about 0.1 dB from one step to the next, which is the scatter of the measure (Results).

## Agreement with the transistors

One tone of 4096 clocks is chaotic: a 0.5% change of the bypass weight, a 0.05% change of the DAC delay, or another input phase moves its SNDR by a dB or two, so one transistor run against one model run decides nothing under about 2 dB. The model is therefore run on the modulator bench's own input (101.6 kHz, −3 dBFS, the 4096 decisions from edge 165) at 32 input phases, the bench's own and 31 more spaced 2π/32 apart (Sweep and figures), and the transistor figure is placed in that spread: z = (transistor − model mean) / model sigma, for the SNDR and for the noise per bin from 0 to 500 kHz, from 0.5 to 2 MHz and from 2 to 8 MHz, all measured by the same functions of benches/spectrum.py. The goals model_agreement_sndr_z_CORNER, model_agreement_floor_band_z_CORNER, model_agreement_floor_above_z_CORNER and model_agreement_floor_2_8mhz_z_CORNER bound z within ±3 at each corner; the bound is three of the model's own sigmas, which the model bench computes at every run.

Runs: `signoff sim signoff/sdm.toml model --corner C` for the model, at each corner on revision dc61d39 with the configuration rows committed in d1b7887 (rows only); `signoff sim signoff/sdm.toml modulator --corner C` for the transistors (extracted op-amp in the loop), ss_cold on the same tree and tt and ff_hot on revision 733e2f5, whose modulator deck and post are the same. Each ran on one core, at most two side by side on a machine shared with other work: the model bench in 5 minutes a corner, the modulator bench in 20 (tt, ff_hot) and 23 minutes (ss_cold).

| corner | figure | transistors (dB) | model mean (dB) | model sigma (dB) | z |
|---|---|---|---|---|---|
| tt | SNDR | 60.622 | 61.38 | 1.07 | −0.71 |
| tt | noise per bin, 0 to 0.5 MHz | −81.14 | −81.84 | 1.07 | +0.65 |
| tt | noise per bin, 0.5 to 2 MHz | −50.91 | −51.74 | 0.59 | +1.41 |
| tt | noise per bin, 2 to 8 MHz | −32.78 | −32.68 | 0.16 | −0.61 |
| ss_cold | SNDR | 62.184 | 61.29 | 0.95 | +0.94 |
| ss_cold | noise per bin, 0 to 0.5 MHz | −82.61 | −81.76 | 0.95 | −0.90 |
| ss_cold | noise per bin, 0.5 to 2 MHz | −52.63 | −51.94 | 0.68 | −1.01 |
| ss_cold | noise per bin, 2 to 8 MHz | −32.22 | −32.64 | 0.17 | +2.45 |
| ff_hot | SNDR | 63.535 | 61.61 | 1.14 | +1.69 |
| ff_hot | noise per bin, 0 to 0.5 MHz | −83.98 | −82.07 | 1.14 | −1.68 |
| ff_hot | noise per bin, 0.5 to 2 MHz | −50.88 | −51.76 | 0.72 | +1.23 |
| ff_hot | noise per bin, 2 to 8 MHz | −32.44 | −32.64 | 0.22 | +0.95 |

The noise per bin is in dB below the power of a full-scale sine (spectrum.band_floor). Every z lies within ±3 at every corner. The largest, +2.45, is the floor from 2 to 8 MHz at ss_cold, where the transistors' is 0.42 dB above the model's mean; it is the first figure to watch. The SNDR and the in-band floor carry the same information, since the tone's power barely moves from phase to phase (their sigmas agree to 0.001 dB); the bands above it are independent checks of the loop's shaping, and the narrowest spread, 2 to 8 MHz (σ 0.16 to 0.22 dB), would see a shift of the noise there of 0.5 to 0.7 dB. Run at 128 phases on the same parameter files (`model_run.bench_spread` with count 128 on each run's params.txt), the means move by at most 0.16 dB and the sigmas by at most 0.19 dB (the SNDR's sigma at tt from 1.07 to 1.26 dB): a sample sigma of 32 runs is uncertain by about 12%, and where it is low it makes z larger, not smaller.

The single-tone goals model_agreement_CORNER_db (the transistor SNDR less the model's at the bench's own phase, within 1.5 dB) are kept. On these runs they read −2.27 dB at tt (60.62 against 62.89 dB), +1.17 dB at ss_cold (62.18 against 61.01 dB) and +2.06 dB at ff_hot (63.54 against 61.47 dB); tt and ff_hot stay in signoff/pending. The model's run at the bench's own phase lies +1.42 sigma above its mean at tt, and the transistor run −0.71 sigma below it: the miss is the two runs' scatter in opposite directions, as the z-scores of the same runs show.

The same comparison at the slow_hot crossing (ss, 1.7 V, 85 C, passives high), with the model bench run at that crossing and the transistor run of `make crossings` at trtol 1, gives z of −1.16 for the SNDR (59.80 against 61.56 dB, σ 1.52), +1.13, +0.76 and +0.31 for the three bands (doc/modulator.md, Crossings): its low SNDR is the scatter of one tone.

The CI run of revision 1012438 (`signoff run signoff/sdm.toml` in .ci/run) gave the same figures to the printed digits and evaluated the goals: the twelve z-scores hold, from -1.68 to +2.45 (model_agreement_floor_2_8mhz_z_ss_cold), and the two single-tone goals fail as listed (-2.27 and +2.06 dB).

With the op-amp's compensation for 60 degrees (Review of the op-amp's loop margins), the CI run of revision d060ac3 gave the transistor SNDR as 61.94, 60.41 and 61.23 dB at tt, ss_cold and ff_hot against model means of 61.45, 61.74 and 61.91 dB (sigmas 1.04, 1.19 and 1.26 dB), and the twelve z-scores from -1.90 (the floor from 0.5 to 2 MHz at ff_hot) to +1.15: all hold. The single-tone goals now read +0.90 dB at tt and -0.83 dB at ff_hot, within the bound, and -2.41 dB at ss_cold (60.41 against 62.82 dB), which stands in signoff/pending as the listed miss; the same chaos of one tone that moved tt and ff_hot out before moved ss_cold out now. The model's peak SNDR moved to 59.94, 59.95 and 60.09 dB (Attempts on the peak SNDR).

Not run: more than one transistor run a corner (each takes 20 minutes or more), so the transistor figure is one draw, which the bound treats as one draw from the model's spread; and mismatch samples of the comparison.
