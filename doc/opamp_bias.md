# Op-amp and bias generator

## Op-amp

The op-amp is a two-stage Miller amplifier with a fully differential NMOS LVT input pair and a PMOS LVT common-source second stage. The first-stage outputs sit at vdd - Vsg of the second stage (0.83 V at ss_cold, 1.28 V at ff_hot), so the input pair keeps at least 0.5 V of Vds. Each side is compensated by a cap_mim_m3_1 of 1.73 pF in series with a res_high_po nulling resistor of about 1.3 kOhm. GBW is gm1/Cc, and gm1 follows the bias core's 1/R, so GBW follows a res_high_po resistor and a MIM capacitor.

Common-mode feedback is continuous-time. Two 200 kOhm res_high_po sense resistors, each bypassed by a 100 fF MIM, average the outputs on the net cms. An LVT pair compares cms with vcm, and its diode sets the gate of one third of each first-stage load (net cmfb). The other two thirds are fixed, which keeps the CM loop gain and the capacitance on cmfb small.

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

Schematic, from `signoff sim signoff/sdm.toml stability --corner C --schematic` (op-amp rows, on the revision that draws the op-amp: two drawn dummies beside the input pair, the CMFB pair in four fingers) and `... bias --corner C` (bias rows, before the layout), with the op-amp inside the CXX network at trim code 12 and fed by the bias cell. The ibias net carries a 20 fF MIM of estimated wire.

| figure | tt | ss_cold | ff_hot | target |
|---|---|---|---|---|
| loaded UGF (MHz) | 253 | 257 | 264 | >= 90 at ss_cold (row: 60) |
| loop crossover (MHz) | 184 | 190 | 191 | |
| phase margin, differential loop (deg) | 74.2 | 77.7 | 69.9 | >= 55 |
| CM loop crossover (MHz) | 18.8 | 15.3 | 22.9 | |
| phase margin, CM loop (deg) | 71.7 | 79.0 | 63.9 | >= 55 |
| A0 under the network's load (dB) | 64.6 | 64.6 | 63.1 | >= 60 |
| input pair Vds - Vdsat (V) | 0.67 | 0.50 | 0.82 | >= 0.1 |
| output CM error (mV) | 20.3 | 25.0 | 13.6 | |
| bias reference (uA) | 9.92 | 7.13 | 13.5 | |
| bias supply current (uA) | 30.4 | 21.8 | 41.2 | <= 60 |
| startup_ratio (1 ms ramp) | 1.000 | 1.000 | 1.000 | 0.95 to 1.05 |
| fast_ramp_ratio (1 us ramp) | 1.000 | 1.000 | 1.000 | 0.95 to 1.05 |

![loop gain](plots/loop_gain.png)

The plot is drawn by tools/plot_loop_gain.py from the same bench.

## How the loops are measured

The differential loop is broken at the op-amp outputs by zero-volt sources with current injection on the network side, and combined as 1/(1+T) = 1/(1+Tv) + 1/(1+Ti). The op-amp's loaded gain is T divided by the network's return ratio from the outputs to the inputs, and ugf_mhz is where it falls through 1.

The CMFB loop lies inside the cell, so it cannot be cut at a port. The bench drives a current into the outputs (common mode) and then into the cmfb net, which it reaches by its flattened name xop.cmfb. With Z the 2x2 transfer impedances of those two nodes, T = -Z12 Z21 / (Z11 Z22), and 1 + T vanishes at the loop's natural frequencies. The layout labels cmfb in the top cell, so this works on the extraction too.

The input pair's headroom is Vds - Vdsat of each half, the smaller one. An extraction renumbers the devices, so the bench reads Vds from the nets x1n, x1p and tail (labelled in the layout) and Vdsat from a copy of each half on nodes of its own, which ngspice holds at the pair's gate, drain and tail voltages after the operating point. On the schematic at tt this gave 0.65784 V against 0.65771 V read from the devices themselves.

## Layout

The op-amp is drawn by layout/opamp.tcl (`make opamp-gds`, build/gds/opamp.gds): Magic's SKY130 device generators draw each device with its own tap ring in a cell of its own, and the script places and wires them. The NMOS row lies at the bottom with the input pair in the middle, the PMOS row above it, and between them a channel of one metal4 bus a net; every terminal rises or falls to its bus on metal3. The input pair is one diffusion of 50 fingers of 5/1 um: a dummy at each end (off, both ends on the tail) and 24 units of two fingers around a shared drain in the order ABBA ABBA ... ABBA (A: xm1, B: xm2), which reads the same from both ends, so both halves share one centroid on the axis. Each unit's gates go down on metal2 to the inp or inn line below the pair. The loads, the second stage, the output sinks, the CMFB pair and its diodes, the sense and nulling resistors and the MIM capacitors sit in mirrored pairs about that axis. The sense resistors are ten straight segments of 21.5 um in series, joined on metal1. The cell measures 229 x 90 um; the picture is drawn by `make opamp-plot` (flow/plot_layout.py, KLayout).

![layout](plots/opamp_layout.png)

Extracted layout (capacitance only), from `signoff sim signoff/sdm.toml stability --corner C`, the same bench as above with the extracted op-amp; the schematic columns repeat the table above.

| figure | tt ext. | tt sch. | ss_cold ext. | ss_cold sch. | ff_hot ext. | ff_hot sch. | target |
|---|---|---|---|---|---|---|---|
| loaded UGF (MHz) | 224 | 253 | 216 | 257 | 241 | 264 | >= 60 at ss_cold |
| loop crossover (MHz) | 165 | 184 | 159 | 190 | 176 | 191 | |
| phase margin, differential loop (deg) | 71.5 | 74.2 | 76.9 | 77.7 | 67.1 | 69.9 | >= 55 |
| CM loop crossover (MHz) | 16.5 | 18.8 | 13.7 | 15.3 | 19.9 | 22.9 | |
| phase margin, CM loop (deg) | 66.7 | 71.7 | 74.2 | 79.0 | 58.6 | 63.9 | >= 55 |
| A0 under the network's load (dB) | 64.6 | 64.6 | 64.6 | 64.6 | 63.1 | 63.1 | |
| input pair Vds - Vdsat (V) | 0.67 | 0.67 | 0.50 | 0.50 | 0.81 | 0.82 | >= 0.1 |
| output CM error (mV) | 20.3 | 20.3 | 17.4 | 25.0 | 20.1 | 13.6 | |

The op-amp alone (signoff/opamp.toml, `signoff run signoff/opamp.toml`, SIGNOFF PASS on this revision) is loaded by the same network drawn from kit passives (benches/opamp_stability.sp: each trim bank at code 12 as its connected plates without the switches, the quantizer as 15 fF, 10 uA at tt from vdd through a res_high_po). There DRC (KLayout deck and Magic) finds nothing, LVS matches, the planted centroid fault fails LVS, and the extracted op-amp's phase margin is 69.7 deg at tt, 63.2 at ss_cold and 69.6 at ff_hot (row opamp_pm, at least 55). The same run gives an area of 20494 um2 and 865 fF of extracted wiring capacitance (figures opamp.area_um2 and opamp.wiring_fF). The noise bench with the extracted op-amp gives 49.6 uV rms at tt (`signoff sim signoff/sdm.toml noise --corner tt`); it was not run at the other corners, nor were the calibration and modulator benches.

Drawn, the op-amp loses 9 to 16% of its loaded UGF and 1 to 3 deg of differential phase margin; the CM loop loses 5 deg, and at ff_hot its margin is 58.6 deg, 3.6 deg above the row. Summed over the capacitors that touch it, the extraction puts 161 and 159 fF on x1n and x1p, 99 and 101 fF on zp and zn (the Miller capacitors' bottom plates), 53 fF on each output, 43 fF on cms and 31 fF on cmfb. At ff_hot, removing the capacitors on cms from the extracted netlist gave back 3 deg of CM phase margin, and those on cmfb 2.8 deg (diagnosis decks, not benches). Hence the sense capacitors' top plates face cms, so that their bottom plates load the outputs, and a quiet bus (pbias) lies between cmfb and the first-stage buses; together these gave back 1 deg at ff_hot.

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

## Mismatch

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
