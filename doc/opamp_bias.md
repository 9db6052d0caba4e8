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

## Known limits

- With cmfb held, the output common mode has a small positive loop of its own: outputs, network, virtual grounds, the tail's output conductance, first stage, second stage (estimated gain about +3 at DC). The CM return ratio is therefore negative at DC (the CM plot starts at -180 degrees) and the CMFB, with a DC loop gain near 170, overrides it. A 20 us power-up transient of the same deck at ff_hot settled to an output CM of 0.913 V. A tail of higher output resistance would remove this; it was tried once (l = 4 um) and broke the operating point, so it stays open.
- GBW is nearly flat over corners (263 to 275 MHz) rather than following RC, because the core's gm/Id rises in the cold. At these figures the finite-GBW shift of f0 stays near 1%.
- No mismatch run and no noise bench have been made for these cells yet.
