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

Schematic, from `signoff sim signoff/sdm.toml stability --corner C` and `... bias --corner C`, with the op-amp inside the CXX network at trim code 12 and fed by the bias cell. The quantizer nodes carry a 20 fF MIM until the comparator cell is placed in the bench, and the ibias net a 20 fF MIM of estimated wire.

| figure | tt | ss_cold | ff_hot | target |
|---|---|---|---|---|
| loaded UGF (MHz) | 263 | 269 | 275 | >= 90 at ss_cold (row: 60) |
| loop crossover (MHz) | 195 | 201 | 201 | |
| phase margin, differential loop (deg) | 74.0 | 77.0 | 70.0 | >= 55 |
| CM loop crossover (MHz) | 18.9 | 15.5 | 23.0 | |
| phase margin, CM loop (deg) | 71.9 | 79.1 | 64.1 | >= 55 |
| A0 under the network's load (dB) | 64.8 | 64.8 | 63.2 | >= 60 |
| input pair Vds - Vdsat (V) | 0.67 | 0.50 | 0.82 | >= 0.1 |
| output CM error (mV) | 19.8 | 24.4 | 13.1 | |
| bias reference (uA) | 9.92 | 7.13 | 13.5 | |
| bias supply current (uA) | 30.4 | 21.8 | 41.2 | <= 60 |
| startup_ratio (1 ms ramp) | 1.000 | 1.000 | 1.000 | 0.95 to 1.05 |
| fast_ramp_ratio (1 us ramp) | 1.000 | 1.000 | 1.000 | 0.95 to 1.05 |

![loop gain](plots/loop_gain.png)

The plot is drawn by tools/plot_loop_gain.py from the same bench.

## How the loops are measured

The differential loop is broken at the op-amp outputs by zero-volt sources with current injection on the network side, and combined as 1/(1+T) = 1/(1+Tv) + 1/(1+Ti). The op-amp's loaded gain is T divided by the network's return ratio from the outputs to the inputs, and ugf_mhz is where it falls through 1.

The CMFB loop lies inside the cell, so it cannot be cut at a port. The bench drives a current into the outputs (common mode) and then into the cmfb net, which it reaches by its flattened name xop.cmfb. With Z the 2x2 transfer impedances of those two nodes, T = -Z12 Z21 / (Z11 Z22), and 1 + T vanishes at the loop's natural frequencies. The extracted layout must label cmfb in the top cell for this to keep working, and the pair's Vdsat is read from the schematic device names.

## Crossings

The crossings of process, supply, temperature and passives that the three corners leave out, schematic, from `make -j2 crossings` (mk/crossings.mk): each is `signoff sim build/crossings/crossings.toml BENCH --corner C --samples 0`, where the configuration is signoff/sdm.toml with these five corners added by tools/crossings_config.py and ngspice's default trtol of 1 (no xtrtol). The runs are of the revision that merged main at 77d4e86 (the calibration logic's pin buffers); build/crossings/summary.md holds every figure.

| figure | slow_hot | fast_cold | fast_low | slow_passives_low | fast_passives_high | limit |
|---|---|---|---|---|---|---|
| process, supply, temperature, passives | ss, 1.7 V, 85 C, high | ff, 1.9 V, -40 C, low | ff, 1.7 V, 85 C, low | ss, 1.7 V, -40 C, low | ff, 1.9 V, 85 C, high | |
| loaded UGF (MHz) | 226 | 294 | 245 | 311 | 213 | >= 60 at ss_cold |
| loop crossover (MHz) | 169 | 210 | 176 | 218 | 160 | |
| phase margin, differential loop (deg) | 75.3 | 71.7 | 70.9 | 73.8 | 75.1 | >= 55, met |
| CM loop crossover (MHz) | 14.8 | 24.6 | 22.0 | 24.6 | 14.8 | |
| phase margin, CM loop (deg) | 74.3 | 67.9 | 64.2 | 68.7 | 74.7 | >= 55, met |
| A0 under the network's load (dB) | 64.1 | 64.9 | 62.3 | 64.4 | 63.4 | |
| input pair Vds - Vdsat (V) | 0.54 | 0.80 | 0.62 | 0.47 | 0.87 | >= 0.1, met |
| output CM error (mV) | 32.4 | 5.1 | 18.0 | 23.0 | 14.7 | |
| bias reference (uA) | 9.46 | 10.3 | 12.9 | 9.91 | 9.65 | |
| bias supply current (uA) | 28.8 | 31.9 | 39.3 | 30.2 | 29.7 | <= 60, met |
| startup_ratio, fast_ramp_ratio | 1.000, 1.000 | 1.000, 1.000 | 1.000, 1.000 | 1.000, 1.000 | 1.000, 1.000 | 0.95 to 1.05, met |

Every row holds at every crossing. The first run at slow_passives_low gave a differential margin of -286 degrees, an artefact of the bench's phase unwrapping near the resonance, not of the loop (failure note "Phase margin of -286 degrees at ss, 1.7 V, -40 C, passives low"); both margins are now the angle of -T at the crossover, which gives the same figures as before at the three corners.

## Mismatch

Ten fixed-seed mismatch samples at tt, schematic, from `signoff sim signoff/sdm.toml stability --corner tt --samples 10`. The offset is the differential input that the closed loop holds at the op-amp (inp - inn, v(vgb) - v(vga)) at its operating point in the network, which equals the input-referred offset within 1/(1 + T0), about 1%: the network's DC noise gain is 21 and A0 about 64.6 dB.

| figure | nominal | 10 samples | row |
|---|---|---|---|
| input-referred offset (mV) | 0.00 | -1.68 to +1.82, mean +0.21, sigma 0.90 | mean less and plus 3 sigma within +-9.5 (opamp_offset_3sigma): -2.49 to +2.91, met |
| phase margin, differential loop (deg) | 74.2 | 73.2 to 77.4 | each >= 55 (opamp_pm_mismatch), met |
| phase margin, CM loop (deg) | 71.7 | 71.5 to 72.7 | each >= 55 (opamp_cm_pm_mismatch), met |
| loaded UGF (MHz) | 253 | 223 to 260 | |
| output CM error (mV) | 19.8 | 12.0 to 40.8 | |

The offset bound is the specification's noise row carried back: at 9.5 mV the outputs in the network sit 200 mV apart (DC noise gain 21), where the noise bench's balance row ends.

## Known limits

- With cmfb held, the output common mode has a small positive loop of its own: outputs, network, virtual grounds, the tail's output conductance, first stage, second stage (estimated gain about +3 at DC). The CM return ratio is therefore negative at DC (the CM plot starts at -180 degrees) and the CMFB, with a DC loop gain near 170, overrides it. A 20 us power-up transient of the same deck at ff_hot settled to an output CM of 0.913 V. A tail of higher output resistance would remove this; it was tried once (l = 4 um) and broke the operating point, so it stays open.
- GBW is nearly flat over corners (263 to 275 MHz) rather than following RC, because the core's gm/Id rises in the cold. At these figures the finite-GBW shift of f0 stays near 1%.
