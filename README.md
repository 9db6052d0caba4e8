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

Figures are from ngspice at the corners of the specification: tt (1.8 V, 27 C), ss_cold (ss, 1.7 V, -40 C, R and C high) and ff_hot (ff, 1.9 V, 85 C, R and C low), each from `signoff sim signoff/sdm.toml BENCH --corner C`, the run that CI repeats within `signoff run`. The op-amp is drawn (layout/opamp.tcl) and every bench now simulates its extraction; the rows marked extracted were run that way on this revision. The rows marked schematic come from the revision before the layout, with the op-amp's schematic and estimated wire loads, and were not rerun with the extraction; the other blocks are schematics with estimated wire loads.

| figure | limit | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|---|
| SNDR of the transistor bitstream, -3 dBFS at 101.6 kHz, 4096 clocks after calibration (dB) | >= 54 at tt, >= 50 at every corner | 60.5 | 59.6 | 53.8 | schematic, modulator |
| power from vdd, vrefp and vrefn while converting (mW) | <= 3.6 at tt | 1.54 | 1.09 | 2.14 | schematic, modulator |
| op-amp UGF with the resonator as load (MHz) | >= 60 at ss_cold | 224 | 216 | 241 | extracted op-amp, stability |
| phase margin, differential loop (deg) | >= 55 | 71.5 | 76.9 | 67.1 | extracted op-amp, stability |
| phase margin, CMFB loop (deg) | >= 55 | 66.7 | 74.2 | 58.6 | extracted op-amp, stability |
| f0 error after calibration (%) | within +-5 | -0.32 | +1.22 | +0.36 | schematic, calibration |
| f0 error after calibration, 10 mismatch samples (%) | within +-5 | -0.47 to -0.15 | +0.95 to +1.48 | +0.26 to +0.52 | schematic, calibration |
| f0 error before trim, code 12 (%) | recorded | -2.5 | -20.7 | +24.1 | schematic, calibration |
| comparator decision time at 1 mV (ns) | <= 4 at ss_cold | 1.18 | 1.71 | 0.96 | schematic, comparator |
| input-referred noise, 10 Hz to 500 kHz, .noise estimate (uV rms) | <= 60 | 49.6 | 49.4 | 46.4 | extracted op-amp at tt, schematic at ss_cold and ff_hot, noise |
| bias start-up, slow ramp over intended state | 0.95 to 1.05 | 1.000 | 1.000 | 1.000 | schematic, bias |
| logic bench failures, unknown outputs after reset | 0, 0 | 0, 0 | | | RTL in Icarus, logic |
| peak SNDR from the model (dB) | >= 60 (stretch 64) | not built | | | model |
| setup slack, hold slack (ns) and route violations of the logic, slow and fast corners, 5% derate | >= 0, >= 0, 0 | 8.63, 0.081, 0 | | | routed layout, flow |

At ff_hot the low-frequency floor of the spectrum sits about 6 dB above that of tt, which costs the 6.7 dB; the cause is not yet found and the figure is recorded as it is. The project's own rows (DAC edge spread, skew and Ron, trim switch Ron*C, replica charged capacitance, the op-amp's input-pair headroom, bias current, comparator offset, input capacitance and memory, nearest code after calibration, noise balance) are in signoff/sdm.toml and are met at every corner where they apply. What is not built or not met is listed in signoff/pending, which CI prints. In the noise bench at least one corner's operating point came from ngspice's transient fallback; the bench's balance row shows the op-amp outputs within 1 uV of each other there, so the .noise figure is taken at the intended point.

![Bitstream spectrum at tt](doc/plots/spectrum_tt.png)

The spectrum is drawn by `make modulator` (tools/plot_spectrum.py) from the modulator bench at tt.

## Use

The project needs ngspice 45 with its XSPICE code models and d_cosim's Icarus bridge (ivlng), Icarus Verilog, Magic (the op-amp's layout), GNU make, Python 3 with venv, the SKY130 kit in `$PDK_ROOT/sky130A`, and the sign-off command `signoff`, which judges every bench against the locked limits. Its last line is the verdict, and only SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure is on the pending list. The set-up step (tools/setup.sh) installs what Debian and PyPI serve and checks for the rest.

```
make modulator   # whole circuit at tt on transistors, calibration included, and doc/plots/spectrum_tt.png
make test        # builds from source, runs the Python tests, then signoff run on each configuration in signoff/
make opamp-gds   # the op-amp's layout, build/gds/opamp.gds (part of every build)
make opamp-plot  # doc/plots/opamp_layout.png from it
```

The first two do their own set-up. `make test` is what CI runs (.ci/run); a whole run took 13 minutes (775 s) on 8 cores, most of it the modulator bench at three corners, before the op-amp was drawn.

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
| layout/ | opamp.tcl, the op-amp's layout script (Magic's device generators), built by `make opamp-gds` |
| rtl/ | cal_sar.sv, the calibration search, and its d_cosim wrapper |
| benches/ | ngspice decks, and the calibration bench's command |
| signoff/ | sdm.toml (the configuration), opamp.toml (the drawn op-amp alone), their locked limits, pending |
| tools/ | spectrum and resonance measurement, plots, the loop study, set-up |
| tests/ | pytest tests of the measurement code, the logic's self-checking bench, test cases |
| doc/ | datasheets of the blocks, the design review, notes of design failures |

The block datasheets are doc/opamp_bias.md, doc/comparator_dac.md and doc/calibration.md; doc/design_review.rst keeps the review's findings with the runs that show them, and doc/failures/ one note for each design failure met while building.

## References

- Doctoral thesis on area- and power-efficient continuous-time sigma-delta ADCs in deep sub-micron CMOS: Section 3.4 and Table 3.1 (cross-coupled single-op-amp resonator, CXX solution), Section 3.6 (bypass to the quantizer), Chapter 4 (feed-in zero relocation).
- Course slides "Delta-Sigma Modulators for ADC" (F. Serra Graells, Universitat Autonoma de Barcelona): SQNR and the op-amp's finite gain and GBW.
