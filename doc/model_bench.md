## Model bench

The model bench (model/bench.py, bench model in signoff/sdm.toml) takes every parameter of the real-number model from transistor runs at the corner it is given, writes them to params.txt in its run folder and then runs the model through model/model_run.py. It simulates the op-amp as extracted and the comparator, DAC, trim banks, replica and bias as schematics with estimated wire loads. Each run writes its own files and shares nothing with another bench.

We run four ngspice decks, one after another:

1. The calibration search on transistors (the calibration bench's deck, with cal_sar in d_cosim), clocked and reset as the modulator bench is: first rising edge at T/2 with 100 ps edges, reset released at 4.25 periods. Both are read from the .param lines and sources of benches/modulator.sp, as are the tone's frequency, level and phase. The search gives this corner's code and the index of the rising clock edge at which the modulator bench's spectrum starts (the 65th after done rises, as benches/spectrum.py reads the bits, edge 0 being the first). Every trial decision must follow the sign of its input beyond 2 mV.
2. The loop filter's AC at that code, with the calibration held idle and the quantizer connected and not clocked, as in the calibration bench's resonance deck. It is driven once from the input (1 V differential through the modulator bench's 2 x 200 Ohm) and once from the DAC sources behind the DAC switch's 250 Ohm, with the input's AC off. Each drive is swept from 1 kHz to 30 MHz at 50 points a decade and from 150 to 550 kHz at 4000 points a decade, and y = v(outp) - v(outn) and q = v(qp) - v(qn) are written.
3. An upward and a downward ramp of the quantizer's differential input, from -2.4 to +2.4 mV and back, 36 periods each way: 0.08 mV a period through the five edges beyond 2 mV at each end and within +-0.8 mV, where each threshold must lie (the bench fails otherwise), and 0.4 mV a period between, through the loop's Rq and Rb (Rb ending at vcm) and its wire loads, with the comparator loaded by the DAC and the DAC by the loop filter network at the code found. The edges sample the ramp half a step off zero.
4. The DAC's clock to output: three decisions of -10 mV from a known state, then +1, -1, +1 and -1 mV, in the same circuit.

The ramp and the DAC decks show their decisions resolved: the decision half a period after each rising edge is compared with the comparator's input 20 ps before it. A ramp must change its decision exactly once each way and decide every input beyond 2 mV by its sign, and every 1 mV decision of the DAC deck must follow its sign. Any failed simulation, missing or garbled file, unresolved decision or failed fit ends the bench with a message and a non-zero exit.

### Parameters

| parameter | source |
|---|---|
| clock_hz | 32 MHz, the bench clock |
| f0_hz, fx_hz, fz_hz, gain, opamp_a0, opamp_gbw_hz | fitted to -y/d (that is y/e, e = u - d) of the DAC-driven sweeps, both weighted alike, by least squares on the log of the complex ratio of model to measurement (model/model_fit.py), starting from the design values with f0 and fx scaled by the code's capacitance |
| input_gain | y/u over -(y/d) below 10 kHz |
| quantizer_gain | -q/y of the input drive below 10 kHz, the Rb/(Rq + Rb) of q = -G (y + w d) |
| bypass_weight | -q/(G d) - y/d of the DAC drive below 10 kHz |
| quantizer_tau_s | one pole of q against -G (y + w d) of the DAC drive from 3 to 30 MHz; zero if omega tau at 30 MHz stays under 1e-3 |
| comparator_offset_v | mean of the upward and downward ramp thresholds, each midway between the two inputs around the changed decision |
| comparator_hysteresis_v | half the upward less the downward threshold, positive when the comparator favours its last decision; a negative value within the comparator memory row's 0.5 mV is written as zero, because the model takes none below zero, and the parameter file says so with the measured value |
| dac_delay_s | half a period plus the mean of the rising and falling DAC delays, each from the falling clock edge (at half the supply) to the differential DAC output's zero crossing |
| dac_level_v | 2 vref of the corner |

The fit fails when the solver does not converge or when its rms misfit exceeds 2%. At tt, 2% is what the fitted loop gives with its resonance alone moved by 0.3%, a tenth of the model's f0 row, or its gain alone moved by 2%. The ramp's resolution is half a step, 0.04 mV, on each threshold.

The bench prints the code, the first analysed edge, the fitted and measured parameters (f0_fit_khz, fx_khz, fz_mhz, gain, a0_db, gbw_mhz, fit_error_pct, input_gain, bypass_weight, quantizer_gain, quantizer_tau_ns, offset_mv, hysteresis_mv, dac_delay_ns and the two DAC delays), the transistor loop's resonance (f0_transistor_khz, the peak of the input-driven fine sweep as the calibration bench finds it), and the model's figures: sndr_peak_db, peak_level_dbfs, sndr_tone_db, sfdr_db, sndr_450k_db, sndr_bench_db (the modulator bench's tone, level and phase over the 4096 clocks that bench analyses), f0_model_khz, f0_match_pct (model resonance against the transistor loop's) and f0_error_pct (model resonance against 288.7 kHz). Then the model's spread on the modulator bench's input over 32 phases (doc/model.md, Sweep and figures): bench_phases, and the mean and sigma of the SNDR (bench_sndr_mean_db, bench_sndr_sigma_db) and of the noise per bin in the band, from 0.5 to 2 MHz and from 2 to 8 MHz (bench_floor_band_*, bench_floor_above_*, bench_floor_2_8mhz_*).

### Figures

From `signoff sim signoff/sdm.toml model --corner C` at revision 35831a1 (the op-amp extracted, the other cells schematics; each run took 3 minutes 40 seconds with five other simulations on the machine). The model's own figures are in doc/model.md (Budget).

| parameter | tt | ss_cold | ff_hot |
|---|---|---|---|
| code found | 11 | 2 | 23 |
| first analysed edge of the modulator bench | 165 | 165 | 165 |
| transistor loop's resonance (kHz) | 287.21 | 291.42 | 289.26 |
| passive f0 fitted (kHz) | 295.64 | 302.79 | 295.23 |
| fx (kHz) | 511.1 | 528.0 | 506.2 |
| f*x (MHz) | 2.259 | 2.314 | 2.263 |
| gain R0/Ri | 9.905 | 9.878 | 9.931 |
| op-amp A0 (dB) | 74.7 | 84.8 | 67.3 |
| op-amp GBW (MHz) | 118.6 | 95.1 | 149.6 |
| rms misfit of the fit (%) | 0.32 | 0.19 | 0.39 |
| input gain | 1.0028 | 1.0026 | 1.0032 |
| quantizer gain | 0.9629 | 0.9620 | 0.9637 |
| quantizer pole (ns) | 0.39 | 0.47 | 0.33 |
| comparator offset (mV) | -3e-6 | -3e-6 | -3e-6 |
| comparator hysteresis (mV) | -0.0011, taken as 0 | -0.0013, taken as 0 | -0.0009, taken as 0 |
| DAC delay from the sampling edge (ns) | 15.935 | 16.027 | 15.882 |

The GBW that the fit finds is that of a one-pole op-amp that gives the loop filter's response up to 30 MHz; it is lower than the loaded unity-gain frequency of the stability bench (216 to 241 MHz), which the second pole and the network's load shape. The model's resonance agrees with the transistor loop's within 0.002% at every corner.

### Resonance bench

The project's row model_f0_error (the model's resonance at the calibrated code within +-2.4% of 288.7 kHz) has a short bench of its own, model/resonance_bench.py (bench model_f0 in signoff/sdm.toml), so that the planted divider fault, which reruns the row's bench at every corner, does not rerun the whole model bench. It runs decks 1 and 2 above with the same functions, the same fit and the same checks, writes params.txt and finds the model's resonance as the model bench does (model_run.resonance_khz: the peak of the model's open-loop |y/u| from its AC jobs). It runs no comparator or DAC transient and no level sweep. The open-loop AC holds the DAC at zero and reads the op-amp output, so the comparator's offset and hysteresis and the DAC's delay take no part in it; the parameter file gives them the ideal loop's values (0, 0 and half a period) and says so in their comments. A test (tests/test_resonance_bench.py) runs the model's resonance with those entries at two sets of values and finds the same frequency. The model bench keeps its own f0_model_khz, f0_match_pct and f0_error_pct, since the locked row model_f0_match reads f0_match_pct from it.

From `signoff sim signoff/sdm.toml model_f0 --corner C` on the schematic-and-extraction netlists of revision 632b920 with this bench added (op-amp extracted, the other cells schematics), two or three runs at once beside other simulations on the machine:

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| code found | 11 | 2 | 23 |
| f0_transistor_khz | 287.21 | 291.42 | 289.26 |
| f0_model_khz | 287.21 | 291.42 | 289.27 |
| f0_error_pct (row model_f0_error, +-2.4) | -0.515 | +0.943 | +0.197 |
| wall time (s) | 18 | 24 | 22 |

The figures are those that the model bench gave at these corners in CI on revision cf0eabb (-0.5147, +0.9431, +0.1969%). With tests/faults/divider_tap.patch applied to a copy of the same tree, the same command gave codes 9, 1 and 21 and f0_error_pct +4.07, +3.81 and +3.75% at tt, ss_cold and ff_hot, each outside +-2.4%, in 21, 28 and 22 s.

### Not done

- The comparator's offset and hysteresis are those of the schematic without mismatch; the mismatch offset (sigma under 3 mV, row comparator_offset_sigma) is not carried into the model.
- The thermal noise is not in the model (doc/model.md, Not modelled).
- The fit uses a one-pole op-amp; the op-amp's second pole is left to the fitted GBW.
