# luaresonant-sigmadelta

A second-order, single-bit, continuous-time sigma-delta modulator on SKY130 for the baseband of a low-IF receiver: 500 kHz band, 32 MHz clock (OSR 32), 1 V peak differential full scale. The loop filter is one fully differential two-stage op-amp in a cross-coupled single-op-amp (CXX) resonator, whose feed-in zero is cancelled and moved to f*x = fx/(1 - Ri/Rx) = 2.25 MHz by an Rx-Cx branch into the opposite virtual ground, for the DAC and the input alike. A resistive NRZ DAC, retimed on the falling clock edge, feeds the bit back, and a resistive bypass to the quantizer compensates the half-period delay. A replica RC, timed against the clock by a 5-bit search in SystemVerilog, sets binary MIM trim banks in every resonator capacitor, which holds the resonance within a few percent over process and temperature.

```
              Rin        CXX network: R2 R3, trimmed C1 C2 C3
 inp/inn ---/\/\---+---------------------------------+
    \--Rx--Cx (cross, trimmed)                       |
 dacp/n  ---/\/\---+  Ri        +-----------+        |    Rq        StrongARM + SR latch
    \--Rx--Cx (cross, trimmed)->| op-amp    |--------+---/\/\--+-->| comparator |--> dec
                                | 2-stage   |                  |   +------------+     |
                                | CT CMFB   |   dacp/n --/\/\--+ Rb (bypass)           |
                                +-----------+                                          v
 vrefp/vrefn --> dac: flip-flops on the falling clk, drivers, switches <--- dec;  dac q --> out
 replica RC + 37/68 divider --> comparator (cal_clk) --> cal_sar (RTL, d_cosim) --> t[4:0] --> all banks
 beta-multiplier bias (res_high_po) --> op-amp
```

## Results

Figures are from ngspice at the corners of the specification: tt (1.8 V, 27 C), ss_cold (ss, 1.7 V, -40 C, R and C high) and ff_hot (ff, 1.9 V, 85 C, R and C low). The op-amp with its CMFB is drawn (layout/opamp.tcl) and every bench simulates its extraction (capacitance only, parallel fingers merged); the comparator, DAC, trim banks, replica and bias are schematics with junction areas and estimated wire loads, and the calibration logic runs as RTL in d_cosim behind the kit's standard-cell buffers. The source column says which. Each figure names its run: CI means `signoff run signoff/sdm.toml` in .ci/run on this revision (the same bench as `signoff sim signoff/sdm.toml BENCH --corner C`).

| figure | limit | tt | ss_cold | ff_hot | source, run |
|---|---|---|---|---|---|
| SNDR of the transistor bitstream, -3 dBFS at 101.6 kHz, 4096 clocks after calibration (dB) | >= 54 at tt, >= 50 at every corner | 60.6 | 62.2 | 63.5 | extracted op-amp in the loop, CI (modulator) |
| SNDR at the five crossings (slow_hot, fast_cold, fast_low, slow_passives_low, fast_passives_high) (dB) | >= 50 | 57.4, 62.4, 63.4, 61.4, 61.3 | | | extracted op-amp in the loop, `make crossings` at trtol 1, revision 106db21 with the first bypass weight, Rb 311 um (doc/modulator.md) |
| SNDR over 3 mismatch samples at tt (dB) | >= 54 at tt | 60.3 to 62.2 (nominal 61.4) | | | extracted op-amp in the loop, `make modulator-mismatch` at trtol 1, revision 106db21 with the first bypass weight, Rb 311 um (doc/modulator.md) |
| tt less ff_hot SNDR (dB, goal of the project) | <= 1.5 | -2.91 | | | extracted op-amp in the loop, CI |
| quantizer threshold in the loop (mV); decisions against an input beyond 2 mV | within +-2; 0 | 0.14; 0 | -0.56; 0 | -0.12; 0 | extracted op-amp in the loop, CI (modulator) |
| power from vdd, vrefp and vrefn while converting (mW) | <= 3.6 at tt | 1.54 | 1.06 | 2.18 | extracted op-amp in the loop, CI (modulator) |
| op-amp UGF with the resonator as load (MHz) | >= 60 at ss_cold | 224 | 216 | 241 | extracted op-amp, CI (stability) |
| phase margin, differential loop (deg) | >= 55 | 71.5 | 76.9 | 67.1 | extracted op-amp, CI (stability) |
| phase margin, CMFB loop (deg) | >= 55 | 66.7 | 74.2 | 58.6 | extracted op-amp, CI (stability) |
| phase margins over 10 mismatch samples, differential and CM (deg) | >= 55 | 66.7 to 73.6, 66.2 to 67.1 | | | extracted op-amp, CI (stability) |
| phase margin of the op-amp alone, loaded as at code 12 (deg) | >= 55 | 69.7 | 63.2 | 69.6 | extracted op-amp, `signoff run signoff/opamp.toml` (layout run) |
| f0 error after calibration (%) | within +-5 | -0.45 | +1.01 | +0.27 | extracted op-amp, CI (calibration) |
| f0 error after calibration, 10 mismatch samples (%) | within +-5 | -0.55 to -0.32 | | | extracted op-amp, CI (calibration) |
| f0 error before trim, code 12 (%) | recorded | -2.6 | -20.8 | +24.0 | extracted op-amp, CI (calibration) |
| comparator decision time at 1 mV (ns) | <= 4 at ss_cold | 1.18 | 1.71 | 0.96 | schematic, CI (comparator) |
| input-referred noise, 10 Hz to 500 kHz, .noise estimate (uV rms) | <= 60 | 49.6 | 49.0 | 45.8 | extracted op-amp, CI (noise) |
| bias start-up, slow ramp over intended state | 0.95 to 1.05 | 1.000 | 1.000 | 1.000 | schematic, CI (bias) |
| logic bench failures, unknown outputs after reset | 0, 0 | 0, 0 | | | RTL in Icarus, CI (logic) |
| setup slack, hold slack (ns) and route violations of the logic, slow and fast corners, 5% derate | >= 0, >= 0, 0 | 8.63, 0.081, 0 | | | routed layout, CI (flow) |
| peak SNDR from the model, power mean of 8 tones of 2^16 clocks (dB) | >= 60 (stretch 64) | 60.03 | 60.02 | 59.999 (unmet, pending) | model with this corner's parameters, CI (model) |
| SFDR from the model at the peak level (dB) | stretch 70 | 62.8 | 62.0 | 62.1 | model, CI (model) |
| model resonance against the transistor loop filter's (%) | within +-3 | 0.0008 | -0.00003 | 0.001 | model and extracted op-amp, CI (model) |
| model resonance at the calibrated code against 288.7 kHz (%, project's row) | within +-2.4 | -0.51 | +0.94 | +0.20 | model, CI (model) |
| SNDR of a -3 dBFS tone at 449.7 kHz from the model (dB) | recorded | 60.60 | 60.84 | 60.66 | model, CI (model) |

The project's own rows (quantizer threshold and wrong decisions in the loop, comparator decisions and threshold, DAC edge spread, skew and Ron, trim switch Ron*C, replica charged capacitance, the op-amp's input-pair headroom and offset, phase margins and DAC skew over 10 mismatch samples, bias current, comparator offset, input capacitance and memory, nearest code after calibration, noise balance) are in signoff/sdm.toml and are met at every corner where they apply. The drawn op-amp alone (signoff/opamp.toml) passes DRC in KLayout's deck and Magic's rules, LVS and extraction, and its phase margin row. What is not met is listed in signoff/pending, which CI prints: the peak SNDR from the model misses 60 dB by 0.001 dB at ff_hot after two attempts built on transistors, since the ideal loop itself peaks at 59.8 to 60.0 dB by the specification's measure (doc/model.md). All four planted faults of the specification (CMFB polarity, an input-pair finger on the wrong gate line, the replica divider tapped one unit off, a search that keeps a bit on the wrong comparator polarity) are caught by `signoff run` in CI.

The real-number model (model/sdm_model.sv, SystemVerilog compiled by Verilator) is the loop's state equations with exact discretisation: the CXX network with a one-pole op-amp, the NRZ DAC half a period after the quantizer samples, the bypass, and the comparator's offset and hysteresis. The model bench (model/bench.py) runs the calibration search, the loop filter's AC at the code found and short transients of the comparator and DAC on transistors at each corner, fits the model's parameters, and runs the level sweep of 8 tones and phases in about 10 seconds; doc/model.md and doc/model_bench.md give the equations, the parameters at each corner, the impairment budget and the attempts.

At ff_hot the modulator once gave 53.8 dB against 60.5 dB at tt. The loss was the simulator's, not the circuit's: the StrongARM's regeneration got too few time points at the transient accuracy then used, and decisions of inputs under about 11 mV came out at random. The bench now prints the quantizer's decisions against its input and two rows hold them at every corner, and the accuracy is set where they resolve (doc/failures/quantizer_time_step.md). A goal holds tt less ff_hot within 1.5 dB.

![Bitstream spectrum at tt](doc/plots/spectrum_tt.png)

The spectrum is the CI run's at tt, drawn by tools/plot_spectrum.py; `make modulator` draws the main job's spectrum into build/plots/spectrum_tt.png and `make doc-plots` refreshes the committed one.

## Use

The project needs ngspice 45 with its XSPICE code models and d_cosim's Icarus bridge (ivlng), Icarus Verilog, Verilator (the real-number model), Magic (the op-amp's layout), GNU make, Python 3 with venv, the SKY130 kit in `$PDK_ROOT/sky130A`, and the sign-off command `signoff`, which judges every bench against the locked limits. Its last line is the verdict, and only SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure is on the pending list.

```
bash tools/setup.sh   # set-up: installs what Debian and PyPI serve, checks for the rest
make build            # set-up: the logic for d_cosim, the op-amp's GDS and its extraction
make modulator        # main job: the whole circuit at tt on transistors, calibration included, and its spectrum
make test             # tests: the Python tests, then signoff run on each configuration in signoff/
```

`make test` is what CI runs (.ci/run), which prints its wall time. On revision cf0eabb it took 40 minutes (2406 s) on 8 cores in a clone in /tmp with an empty HOME, where nothing stands beside the clone and signoff compares no lock, against the 30 minutes that CI aims at; the modulator's spec check took 29 minutes (1740 s) and the three planted faults of the modulator configuration 9 minutes (546 s), the divider fault rerunning the model bench at every corner; most of it the modulator bench, whose three corners run side by side at xtrtol 2 with the KLU solver and device bypass (about 16 minutes each on an earlier, less loaded run); the two sign-off configurations run side by side. Of the drop from the 70 minutes of the revision before, KLU and bypass give a factor of 1.37; the rest points to load on the machine during that earlier run (the old setting's 600-clock profile scales to about 24 minutes a corner on a quiet machine), which was not recorded. The setting was compared with the finest one (xtrtol 1, reltol 1e-4, no bypass) over three input phases at ff_hot: the mean SNDR moved by 0.3 dB, under the 1.4 dB by which one tone scatters from phase to phase (doc/failures/quantizer_time_step.md). Since then the divider fault's row, the model's resonance at the calibrated code, has a short bench of its own (model_f0, about 25 s a corner in place of the model bench's 4 to 6 minutes), and CI is expected near 43 minutes, nearly all of it the modulator's three corners; the document CI time gives the measured breakdown and the settings of the modulator's transient that were tried. Other targets: `make crossings` and `make modulator-mismatch` (runs outside CI, recorded in the datasheets), `make opamp-plot` and `make doc-plots` (committed figures).

## Ports

| port | direction | meaning |
|---|---|---|
| vdd, vss | supply | 1.7 to 1.9 V |
| inp, inn | in | differential input around vcm, 1 V peak differential full scale |
| vcm | in | 0.9 V from the bench |
| vrefp, vrefn | in | DAC references, vcm + 0.5 V and vcm - 0.5 V |
| clk | in | 32 MHz; the quantizer samples on the rising edge, the DAC takes the bit on the falling edge |
| rst_n | in | asynchronous reset, active low; calibration runs after its release |
| cal | in | a rising edge runs the calibration again |
| out | out | the bitstream, the bit the DAC holds, changing after each falling clock edge |
| t4..t0 | out | trim code found |
| done | out | high once the calibration has ended |

## Layout of the project

| folder | contents |
|---|---|
| cells/ | the leaf cells, one hand-written SPICE subcircuit a file: opamp, comparator, dac, trim_bank, replica, bias |
| levels/ | the loop filter, the calibration and the top level sdm, which the benches include |
| layout/ | opamp.tcl, the op-amp's layout script (Magic's device generators), built by `make opamp-gds`, and the finger merge of its extraction |
| rtl/ | cal_sar.sv, the calibration search, and its d_cosim wrapper |
| benches/ | ngspice decks, the calibration bench's command, and the measurements that the benches use: spectrum, decisions, calibration_measure, and the modulator bench's post |
| model/ | the real-number model sdm_model.sv, its loop equations in Python (loop_model), its driver (model_run), the parameter fit (model_fit), the model bench (bench.py) with its measurement (model_measure), the short bench of the model's resonance (resonance_bench.py), the model's plots, and the early loop study |
| flow/ | the calibration logic's OpenROAD script, its figures and its layout picture |
| signoff/ | sdm.toml (the configuration), opamp.toml (the drawn op-amp alone), their locked limits, pending |
| tools/ | the datasheet generator and the datasheets' plots, the crossings and mismatch tables, set-up |
| mk/ | the Makefile's parts, one a job |
| tests/ | pytest tests of the measurement code and the model, the logic's self-checking bench, test cases, planted faults |
| doc/ | datasheets of the blocks, the design review, notes of design failures, the CI time |

The block datasheets are doc/opamp_bias.md (with the layout), doc/comparator_dac.md, doc/calibration.md and doc/modulator.md; doc/design_review.rst keeps the review's findings with the runs that show them, and doc/failures/ one note for each design failure met while building.

## References

- Doctoral thesis on area- and power-efficient continuous-time sigma-delta ADCs in deep sub-micron CMOS: Section 3.4 and Table 3.1 (cross-coupled single-op-amp resonator, CXX solution), Section 3.6 (bypass to the quantizer), Chapter 4 (feed-in zero relocation).
- Course slides "Delta-Sigma Modulators for ADC" (F. Serra Graells, Universitat Autonoma de Barcelona): SQNR and the op-amp's finite gain and GBW.
