# Op-amp and bias generator

## Op-amp

The op-amp is a two-stage Miller amplifier with a fully differential NMOS LVT input pair and a PMOS LVT common-source second stage. The first-stage outputs sit at vdd - Vsg of the second stage (0.83 V at ss_cold, 1.28 V at ff_hot), so the input pair keeps at least 0.5 V of Vds. Each side is compensated by a cap_mim_m3_1 of 1.80 pF (the kit's largest plate, 30 um) in series with a res_high_po nulling resistor of about 1.17 kOhm (l = 6 um). GBW is gm1/Cc, and gm1 follows the bias core's 1/R, so GBW follows a res_high_po resistor and a MIM capacitor.

Common-mode feedback is continuous-time. Two 200 kOhm res_high_po sense resistors, each bypassed by a 100 fF MIM, average the outputs on the net cms. An LVT pair compares cms with vcm, and its diode sets the gate of one third of each first-stage load (net cmfb). The other two thirds are fixed, which keeps the CM loop gain and the capacitance on cmfb small; the controlled loads and the diodes are at l = 0.5 um, which quarters their gate area on cmfb against l = 1 um at the same W/L.

| port | meaning |
|---|---|
| inp, inn | inputs, common mode near vcm |
| outp, outn | outputs, outp - outn = +A (inp - inn), common mode servoed to vcm |
| vcm | common-mode reference, a gate only |
| ibias | 10 uA (tt) sunk by a 2/1 um nfet_01v8 diode to vss; the bias cell sources it |
| vdd, vss | supply |

Every current is a whole number of 10 uA mirror units: tail 240 uA, second stage 250 uA a side, CMFB tail 40 uA, load bias 10 uA.

## Bias generator

The bias cell is a beta multiplier whose core is nfet_01v8_lvt at l = 1 um and 1 uA/um, the same device, length and current density as the op-amp's input pair. Its gm is set by the res_high_po resistor (K = 4), so the pair's gm tracks 1/R. A long PMOS pull-up and an NMOS pull-down form the start-up: while the core is off, the node su is high and pulls the PMOS gate line low; once the core runs, its gate line n1 pulls su low. The PMOS gate line is filtered by a 200 fF MIM. ibias sources 10 uA into the op-amp.

## Figures

Schematic, from `signoff sim signoff/sdm.toml stability --corner C --schematic --samples 0` (op-amp rows, revision e8d39a8) and `... bias --corner C` (bias rows, before the layout), with the op-amp inside the CXX network at trim code 12 and fed by the bias cell. The ibias net carries a 20 fF MIM of estimated wire.

| figure | tt | ss_cold | ff_hot | target |
|---|---|---|---|---|
| loaded UGF (MHz) | 205 | 205 | 221 | >= 90 at ss_cold (row: 60) |
| loop crossover (MHz) | 146 | 142 | 160 | |
| phase margin, differential loop (deg) | 79.5 | 87.4 | 72.4 | >= 55, goal 60 |
| CM loop crossover (MHz) | 17.8 | 14.6 | 21.5 | |
| phase margin, CM loop (deg) | 76.2 | 81.8 | 70.1 | >= 55, goal 60 |
| A0 under the network's load (dB) | 63.2 | 63.3 | 61.4 | >= 60 |
| input pair Vds - Vdsat (V) | 0.67 | 0.50 | 0.82 | >= 0.1 |
| output CM error (mV) | 12.2 | 18.5 | 4.8 | |
| bias reference (uA) | 9.92 | 7.13 | 13.5 | |
| bias supply current (uA) | 30.4 | 21.8 | 41.2 | <= 60 |
| startup_ratio (1 ms ramp) | 1.000 | 1.000 | 1.000 | 0.95 to 1.05 |
| fast_ramp_ratio (1 us ramp) | 1.000 | 1.000 | 1.000 | 0.95 to 1.05 |

![loop gain](plots/loop_gain.png)

The plot is drawn by tools/plot_loop_gain.py from the same bench with the extracted op-amp (`signoff sim signoff/sdm.toml stability --corner C`, revision e8d39a8).

## How the loops are measured

The differential loop is broken at the op-amp outputs by zero-volt sources with current injection on the network side, and combined as 1/(1+T) = 1/(1+Tv) + 1/(1+Ti). The op-amp's loaded gain is T divided by the network's return ratio from the outputs to the inputs, and ugf_mhz is where it falls through 1.

The CMFB loop lies inside the cell, so it cannot be cut at a port. The bench drives a current into the outputs (common mode) and then into the cmfb net, which it reaches by its flattened name xop.cmfb. With Z the 2x2 transfer impedances of those two nodes, T = -Z12 Z21 / (Z11 Z22), and 1 + T vanishes at the loop's natural frequencies. The layout labels cmfb in the top cell, so this works on the extraction too.

The input pair's headroom is Vds - Vdsat of each half, the smaller one. An extraction renumbers the devices, so the bench reads Vds from the nets x1n, x1p and tail (labelled in the layout) and Vdsat from a copy of each half on nodes of its own, which ngspice holds at the pair's gate, drain and tail voltages after the operating point. On the schematic at tt this gave 0.65784 V against 0.65771 V read from the devices themselves.

## Layout

The op-amp is drawn by layout/opamp.tcl (`make opamp-gds`, build/gds/opamp.gds): Magic's SKY130 device generators draw each device with its own tap ring in a cell of its own, and the script places and wires them. The NMOS row lies at the bottom with the input pair in the middle, the PMOS row above it, and between them a channel of one metal4 bus a net; every terminal rises or falls to its bus on metal3. The input pair is one diffusion of 50 fingers of 5/1 um: a dummy at each end (off, both ends on the tail) and 24 units of two fingers around a shared drain in the order ABBA ABBA ... ABBA (A: xm1, B: xm2), which reads the same from both ends, so both halves share one centroid on the axis. Each unit's gates go down on metal2 to the inp or inn line below the pair. The loads, the second stage, the output sinks, the CMFB pair and its diodes, the sense and nulling resistors and the MIM capacitors sit in mirrored pairs about that axis. The sense resistors are ten straight segments of 21.5 um in series, joined on metal1. The buses are listed so that cmfb's lies between the quiet pbias and vdd. The cell measures 228 x 90 um; the picture is drawn by `make opamp-plot` (flow/plot_layout.py, KLayout).

![layout](plots/opamp_layout.png)

Extracted layout (capacitance only), from `signoff sim signoff/sdm.toml stability --corner C` (revision 77a2d76; `--samples 0` at ss_cold and ff_hot), the same bench as above with the extracted op-amp; the schematic columns repeat the table above.

| figure | tt ext. | tt sch. | ss_cold ext. | ss_cold sch. | ff_hot ext. | ff_hot sch. | target |
|---|---|---|---|---|---|---|---|
| loaded UGF (MHz) | 186 | 205 | 176 | 205 | 205 | 221 | >= 60 at ss_cold |
| loop crossover (MHz) | 134 | 146 | 123 | 142 | 149 | 160 | |
| phase margin, differential loop (deg) | 76.6 | 79.5 | 84.7 | 87.4 | 70.0 | 72.4 | >= 55, goal 60 |
| CM loop crossover (MHz) | 15.9 | 17.8 | 13.0 | 14.6 | 18.9 | 21.5 | |
| phase margin, CM loop (deg) | 70.9 | 76.2 | 77.2 | 81.8 | 64.1 | 70.1 | >= 55, goal 60 |
| A0 under the network's load (dB) | 63.2 | 63.2 | 63.4 | 63.3 | 61.3 | 61.4 | |
| input pair Vds - Vdsat (V) | 0.67 | 0.67 | 0.50 | 0.50 | 0.81 | 0.82 | >= 0.1 |
| output CM error (mV) | 12.2 | 12.2 | 12.0 | 18.5 | 10.7 | 4.8 | |

The op-amp alone (signoff/opamp.toml, `signoff run signoff/opamp.toml -j 1`, SIGNOFF PASS on revision 77a2d76) is loaded by the same network drawn from kit passives (benches/opamp_stability.sp: each trim bank at code 12 as its connected plates without the switches, the quantizer as 15 fF, 10 uA at tt from vdd through a res_high_po). There DRC (KLayout deck and Magic) finds nothing, LVS matches, the planted centroid fault fails LVS, and the extracted op-amp's phase margin is 78.2 deg at tt, 78.6 at ss_cold and 72.5 at ff_hot (row opamp_pm, at least 55). The same run gives an area of 20576 um2 and 865 fF of extracted wiring capacitance (figures opamp.area_um2 and opamp.wiring_fF). The noise bench with the extracted op-amp gives 48.90, 49.06 and 45.03 uV rms at tt, ss_cold and ff_hot (`signoff sim signoff/sdm.toml noise --corner C --samples 0`, revision 77a2d76); the modulator bench was not run on this revision.

Drawn, the op-amp loses 7 to 14% of its loaded UGF and 2.4 to 2.9 deg of differential phase margin; the CM loop loses 4.6 to 6.0 deg. Summed over the capacitors that touch it, the extraction puts 162 and 161 fF on x1n and x1p, 102 and 105 fF on zp and zn (the Miller capacitors' bottom plates), 54 fF on each output, 43 fF on cms and 27 fF on cmfb. At ff_hot, on the layout before the change of the next section, removing the capacitors on cms from the extracted netlist gave back 3 deg of CM phase margin, and those on cmfb 2.8 deg (diagnosis decks, not benches). Hence the sense capacitors' top plates face cms, so that their bottom plates load the outputs, and cmfb's bus lies between quiet buses.

## Phase margins of 60 degrees

Every op-amp loop of sdm and sdm3 has a goal of 60 deg at every corner beside its 55-deg row. Up to revision 376758a the op-amp had Cc on a 29.4 um plate (1.75 pF), Rz at l = 7 um and the CMFB's controlled loads and diodes at l = 1 um; four loops were under 60 deg at ff_hot and the integrator's differential loop at tt too. The cause and the attempts are in the failure note "Phase margins under 60 degrees at ff_hot". The fix (revision e8d39a8, cmfb's bus in 77a2d76): Cc on a 30 um plate (1.80 pF), Rz at l = 6 um, and the controlled loads (6/0.5 um) and diodes (4/0.5 um) at l = 0.5 with W/L kept.

Extracted op-amp. Commands: `signoff sim signoff/sdm.toml stability --corner C` (sdm), `signoff sim signoff/sdm3.toml stability3 --corner C --samples 0` (sdm3), `signoff run signoff/opamp.toml -j 1` (op-amp alone); before on revision 376758a, whose figures equal those of the CI run of revision 731c61a (the op-amp alone's are that CI run's), after on revision 77a2d76.

| loop | figure | tt before | tt after | ss_cold before | ss_cold after | ff_hot before | ff_hot after |
|---|---|---|---|---|---|---|---|
| sdm resonator | differential PM (deg) | 71.52 | 76.64 | 76.84 | 84.74 | 67.15 | 70.03 |
| sdm resonator | CM PM (deg) | 66.69 | 70.95 | 74.26 | 77.16 | 58.58 | 64.10 |
| sdm resonator | loaded UGF (MHz) | 223.9 | 186.5 | 215.8 | 175.5 | 240.9 | 205.1 |
| sdm3 integrator (#2) | differential PM (deg) | 59.11 | 68.70 | 62.50 | 75.86 | 56.10 | 62.33 |
| sdm3 integrator (#2) | CM PM (deg) | 66.82 | 71.00 | 74.39 | 77.23 | 58.44 | 63.77 |
| sdm3 integrator (#2) | loaded UGF (MHz) | 244.7 | 200.9 | 240.4 | 193.5 | 257.6 | 216.3 |
| sdm3 resonator (#1) | differential PM (deg) | 69.17 | 75.94 | 73.70 | 83.88 | 65.40 | 69.42 |
| sdm3 resonator (#1) | CM PM (deg) | 67.69 | 71.77 | 75.08 | 77.89 | 59.75 | 64.91 |
| sdm3 resonator (#1) | loaded UGF (MHz) | 237.3 | 196.0 | 230.0 | 185.9 | 253.7 | 213.8 |
| op-amp alone | differential PM (deg) | 69.67 | 78.23 | 63.12 | 78.64 | 69.66 | 72.47 |

The least margin is now 62.3 deg (integrator, differential, ff_hot). The loaded UGF falls by 15 to 19% with the lower Rz, which flattens the gain above the Miller zero less, and stays near three times the 60 MHz row at ss_cold. Cc is 4% larger, and the model bench's one-pole fit of the loop filter finds a GBW of 111.4, 88.7 and 140.6 MHz and an A0 of 72.4, 84.9 and 64.9 dB at tt, ss_cold and ff_hot (`signoff sim signoff/sdm.toml model_f0 --corner C --samples 0`, revision 77a2d76), against 118.6, 95.1 and 149.6 MHz and 74.7, 84.8 and 67.3 dB in the model bench's document (Figures, revision 35831a1, whose transistor loop resonates at the same 287.21, 291.42 and 289.26 kHz as revision 376758a's calibration bench). Other figures of the same revision against 376758a (extracted op-amp, `--samples 0` unless named):

| figure | tt before | tt after | ss_cold before | ss_cold after | ff_hot before | ff_hot after | bench |
|---|---|---|---|---|---|---|---|
| A0 under the network's load (dB) | 64.53 | 63.18 | 64.52 | 63.36 | 62.99 | 61.31 | stability |
| f0 error after calibration (%) | -0.516 | -0.545 | +0.943 | +0.875 | +0.196 | +0.221 | calibration |
| calibration's rounding above the ideal code (LSB) | 0.576 | 0.590 | 0.551 | 0.575 | 0.559 | 0.545 | calibration |
| sdm input-referred noise (uV) | 49.43 | 48.90 | 48.77 | 49.06 | 46.52 | 45.03 | noise |
| sdm3 input-referred noise (uV) | 38.75 | 38.81 | 38.85 | 38.69 | 31.15 | 31.35 | noise3 |
| sdm3 f0 error after calibration at 387.3 kHz (%) | +0.925 | +0.890 | | | | | calibration3 |

The shorter controlled loads cost 1.2 to 1.7 dB of A0 through their output resistance. At tt over 10 mismatch samples (`signoff sim signoff/sdm.toml stability --corner tt`) the margins are 75.5 to 77.0 and 70.3 to 71.5 deg and the offset's mean less and plus 3 sigma -2.86 to +3.31 mV (before: -2.56 to +2.49), the short controlled loads' mismatch added to the pair's. The noise3 figures after are with the bench's DAC latches set (failure note "sdm3's noise bench read the loop at a rail at ss_cold"). The modulator benches (sdm's and sdm3's transients) and the model benches were not run on this revision.

## Crossings

The crossings of process, supply, temperature and passives that the three corners leave out, from `make -j2 crossings` (mk/crossings.mk): each is `signoff sim build/crossings/crossings.toml BENCH --corner C --samples 0`, where the configuration is signoff/sdm.toml with these five corners added by tools/crossings_config.py and no xtrtol, so ngspice's default trtol of 1. The runs are of revision c8f265c: the op-amp is its extracted layout (capacitance only, parallel fingers merged), the bias cell and the network schematic. build/crossings/summary.md holds every figure.

| figure | slow_hot | fast_cold | fast_low | slow_passives_low | fast_passives_high | limit |
|---|---|---|---|---|---|---|
| process, supply, temperature, passives | ss, 1.7 V, 85 C, high | ff, 1.9 V, -40 C, low | ff, 1.7 V, 85 C, low | ss, 1.7 V, -40 C, low | ff, 1.9 V, 85 C, high | |
| loaded UGF (MHz) | 194 | 271 | 225 | 265 | 195 | >= 60 at ss_cold |
| loop crossover (MHz) | 145 | 196 | 163 | 188 | 148 | |
| phase margin, differential loop (deg) | 73.8 | 68.2 | 68.2 | 72.2 | 71.2 | >= 55, met |
| CM loop crossover (MHz) | 13.1 | 21.4 | 19.1 | 21.0 | 13.2 | |
| phase margin, CM loop (deg) | 69.6 | 62.9 | 58.9 | 62.9 | 70.5 | >= 55, met |
| A0 under the network's load (dB) | 64.2 | 64.9 | 62.3 | 64.4 | 63.4 | |
| input pair Vds - Vdsat (V) | 0.54 | 0.79 | 0.62 | 0.47 | 0.86 | >= 0.1, met |
| output CM error (mV) | 26.3 | 12.7 | 25.0 | 16.7 | 22.3 | |
| bias reference (uA) | 9.46 | 10.3 | 12.9 | 9.91 | 9.65 | |
| bias supply current (uA) | 28.8 | 31.9 | 39.3 | 30.2 | 29.7 | <= 60, met |
| startup_ratio, fast_ramp_ratio | 1.000, 1.000 | 1.000, 1.000 | 1.000, 1.000 | 1.000, 1.000 | 1.000, 1.000 | 0.95 to 1.05, met |

Every row holds at every crossing. The CM loop is closest at fast_low (ff, 1.7 V, 85 C), 58.9 deg, 0.3 deg above ff_hot's. On the schematic op-amp (revision fce4a1b) the same crossings gave 70.9 to 75.3 deg and 64.2 to 74.7 deg. That first schematic run at slow_passives_low gave a differential margin of -286 deg, an artefact of the bench's phase unwrapping near the resonance, not of the loop (failure note "Phase margin of -286 degrees at ss, 1.7 V, -40 C, passives low"); both margins are now the angle of -T at the crossover, which gives the same figures as before at the three corners.

On revision 77a2d76 (the margins' fix) only the stability bench was run again at the crossings (`make -j2 build/crossings/runs/stability.CROSSING.log`, the same command per crossing): differential phase margin 80.8, 72.1, 70.0, 75.4 and 78.5 deg, CM 72.9, 68.3, 64.3, 67.7 and 74.2 deg, loaded UGF 159 to 230 MHz, A0 60.5 to 63.5 dB (fast_low the least, 1.8 dB under its earlier 62.3) and pair headroom 0.47 to 0.87 V, in the order of the table's columns. The other benches were not run at the crossings on that revision.

## Mismatch

The table below is of revision c8f265c; the samples of revision 77a2d76 are in the section Phase margins of 60 degrees.

Ten fixed-seed mismatch samples at tt, extracted op-amp, from `signoff sim signoff/sdm.toml stability --corner tt --samples 10` on revision c8f265c. The offset (figure offset_mv) is the differential input that the closed loop holds at the op-amp (inp - inn, v(vgb) - v(vga)) at its operating point in the network, which equals the input-referred offset within 1/(1 + T0), about 1%: the network's DC noise gain is 21 and A0 about 64.6 dB.

| figure | nominal | 10 samples | row |
|---|---|---|---|
| input-referred offset (mV) | 0.00 | -1.42 to +1.19, sigma 0.84 | mean less and plus 3 sigma within +-9.5 (opamp_offset_3sigma): -2.56 to +2.49, met |
| phase margin, differential loop (deg) | 71.5 | 66.7 to 73.6 | each >= 55 (opamp_pm_mismatch), met |
| phase margin, CM loop (deg) | 66.7 | 66.2 to 67.1 | each >= 55 (opamp_cm_pm_mismatch), met |
| loaded UGF (MHz) | 224 | 206 to 253 | |
| output CM error (mV) | 20.3 | 4.9 to 30.9 | |

On the schematic op-amp (revision ee2a7f7) the offset ranged from -1.68 to +1.82 mV (sigma 0.90) and the margins from 73.2 to 77.4 and 71.5 to 72.7 deg. The offset bound is the specification's noise row carried back: at 9.5 mV the outputs in the network sit 200 mV apart (DC noise gain 21), where the noise bench's balance row ends. The mismatch of the extracted pair is one draw for each half of merged fingers, which the kit scales by 1/sqrt(w l mult), as for the schematic's single device of 24 fingers.

## Known limits

- With cmfb held, the output common mode has a small positive loop of its own: outputs, network, virtual grounds, the tail's output conductance, first stage, second stage (estimated gain about +3 at DC). The CM return ratio is therefore negative at DC (the CM plot starts at -180 degrees) and the CMFB, with a DC loop gain near 170, overrides it. A 20 us power-up transient of the same deck at ff_hot settled to an output CM of 0.913 V. A tail of higher output resistance would remove this; it was tried once (l = 4 um) and broke the operating point, so it stays open.
- GBW is nearly flat over corners (263 to 275 MHz) rather than following RC, because the core's gm/Id rises in the cold. At these figures the finite-GBW shift of f0 stays near 1%.
- The layout leaves much of its channel empty: the sense resistors set the NMOS row's height and the buses run the full width. A denser floorplan would cut the wiring capacitance that costs the CM loop its margin at ff_hot.
