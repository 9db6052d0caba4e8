# Project

## Ports

| port | direction | meaning |
|---|---|---|
| vdd, vss | supply | 1.7 to 1.9 V |
| inp, inn | in | differential input around vcm, 1 V peak differential full scale |
| vcm | in | 0.9 V from the bench |
| vrefp, vrefn | in | DAC references, vcm + 0.5 V and vcm - 0.5 V |
| clk | in | 32 MHz; the quantizer samples on the rising edge, the DAC takes the bit on the falling edge |
| rst_n | in | asynchronous reset, active low; calibration runs after its release, which must come 2 us or more after the supply is up |
| cal | in | a rising edge runs the calibration again |
| out | out | the bitstream, the bit the DAC holds, changing after each falling clock edge |
| t4..t0 | out | trim code found |
| done | out | high once the calibration has ended |

## Layout of the project

| folder | contents |
|---|---|
| cells/ | the leaf cells, one hand-written SPICE subcircuit a file: opamp, comparator, dac, trim_bank, replica, bias, and sdm3's reset_switch |
| levels/ | the loop filters, the calibration and the top levels sdm and sdm3, which the benches include |
| layout/ | opamp.tcl, the op-amp's layout script (Magic's device generators), built by `make opamp-gds`, and the finger merge of its extraction |
| rtl/ | cal_sar.sv, the calibration search; ovl_reset.sv, sdm3's overload reset; sdm3_logic.sv, the two as sdm3's logic block; their d_cosim wrappers |
| benches/ | ngspice decks, the calibration bench's command, and the measurements that the benches use: spectrum, decisions, calibration_measure, the modulator benches' posts and the start-up benches' post |
| model/ | the real-number model sdm_model.sv, its loop equations in Python (loop_model), its driver (model_run), the parameter fit (model_fit), the model bench (bench.py) with its measurement (model_measure), the short bench of the model's resonance (resonance_bench.py), the model's plots, and the early loop study; for sdm3 the same model at ORDER 3, its loop equations (loop3_model), the loop's fit to the target NTF (loop3_fit, which writes sdm3_loop.txt), its driver (model3_run) and bench (bench3.py) |
| flow/ | the OpenROAD script of the calibration logic and of sdm3's logic, their figures and layout pictures |
| signoff/ | sdm.toml (the configuration), opamp.toml (the drawn op-amp alone), their locked limits, sdm3.toml (the third-order variant, the project's own rows), pending |
| tools/ | the datasheet generator and the datasheets' plots, the crossings and mismatch tables, set-up |
| mk/ | the Makefile's parts, one a job |
| tests/ | pytest tests of the measurement code and the model, the logic's self-checking bench, test cases, planted faults |
| doc/ | datasheets of the blocks, the design review, notes of design failures, the CI time |

The block datasheets are doc/opamp_bias.md (with the layout), doc/comparator_dac.md, doc/calibration.md and doc/modulator.md; doc/design_review.rst keeps the review's findings with the runs that show them, and doc/failures/ one note for each design failure met while building.

## References

- Doctoral thesis on area- and power-efficient continuous-time sigma-delta ADCs in deep sub-micron CMOS: Section 3.4 and Table 3.1 (cross-coupled single-op-amp resonator, CXX solution), Section 3.6 (bypass to the quantizer), Chapter 4 (feed-in zero relocation).
- Course slides "Delta-Sigma Modulators for ADC" (F. Serra Graells, Universitat Autonoma de Barcelona): SQNR and the op-amp's finite gain and GBW.
