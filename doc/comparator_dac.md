# Comparator and DAC

## Comparator

The quantizer is a StrongARM latch with an NMOS input pair, followed by a NAND SR latch that holds the bit for the whole period. The same cell is the calibration comparator.

While clk is low, four PMOS precharge drain_p, drain_n, latch_p and latch_n to vdd, so no charge from the last decision is left on them. The rising clock edge turns on the tail. The pair discharges its drains, the cross-coupled NMOS and PMOS regenerate, and latch_p falls when inp > inn. Each latch node drives two minimum inverters and then one input of the NAND SR latch, which sets q = 1 when latch_p falls and q = 0 when latch_n falls. When clk falls, both latch nodes return high and the SR latch keeps its state, so q and qn change only a decision time after a rising edge, and only when the bit changes.

The clock pin drives one small inverter; a second one (3/6 um) drives the tail and the four precharge devices.

| port | meaning |
|---|---|
| inp, inn | inputs, common mode 0.9 to 1.03 V; gates only, about 15 fF each |
| clk | samples on the rising edge; the pin is a 0.84/1.68 um inverter |
| q, qn | SR latch outputs, q = 1 when inp > inn, held until the next decision that differs |
| vdd, vss | supply |

| device | size (um) | set by |
|---|---|---|
| input pair | 12/0.5, nf 4 | offset: 3.36 mV um for nfet_01v8 gives 1.9 mV for the pair |
| tail | 4/0.15 | integration time at ss_cold |
| latch NMOS | 6/0.2 | offset after the pair's gain |
| latch PMOS | 4/0.2 | restores the winning side late, so smaller |
| precharge PMOS | 1/0.15 | reset well inside the half period |
| latch buffers | 0.42/0.84, then 0.84/1.68 | keep the SR latch's state off the latch nodes |

## DAC

The DAC takes the comparator's bit on the falling clock edge, half a period after the comparator sampled it, so every DAC edge comes a fixed time after sampling whatever the comparator's regeneration time.

Two identical master-slave flip-flops (subcircuit dac_flop) take d, the first through a minimum inverter, so the two outputs hold opposite bits whenever d has settled by the falling edge, even where q and qn of the SR latch are both high for a moment; dn only loads a matching inverter. Their two clock phases come from one node, clk_early: clk_d through an inverter and clk_b through an always-on transmission gate of the same size, so the slave gate opens for a 1 and a 0 at the same time. Three inverters (the slave's own, then 3/9 um and 8/20 um) drive the gate of each output's switch pair. gate_p is low for d = 1, which connects outp to vrefp through a 36 um PMOS whose n-well sits at vrefp, and the other flip-flop connects outn to vrefn through a 15 um NMOS. The NMOS is wider than equal Ron would ask, because it has less overdrive than the PMOS (0.4 V of body bias) and must discharge its output as fast as the PMOS charges the other one.

| port | meaning |
|---|---|
| d | the comparator's q; taken on the falling edge of clk |
| dn | the comparator's qn; one inverter's load, which keeps the SR latch balanced |
| clk | the same clock as the comparator's; the pin is a 1.5/3 um inverter |
| vrefp, vrefn | references, vcm + vref and vcm - vref (1.4 and 0.4 V) |
| outp, outn | outp = vrefp and outn = vrefn while the bit taken is 1 |
| q | the bit the switches hold, buffered from gate_n (the gate_p line carries a matching inverter); the modulator's output |
| vdd, vss | supply |

Each output drives the loop filter network: Ri = 25 kOhm to a virtual ground, Rx = 32.1 kOhm with Cx = 9.9 pF to the other one, and Rb to a quantizer node. The reference pins each carry the load current of one output (an estimated 20 to 40 uA) and a charge of about 0.16 to 0.2 pC on every transition (a scratch transient at ss_cold with a discrete Ri and Rx-Cx load), which the top level must decouple.

## Figures

The rows below were measured before the DAC took both bits from d and gained its q output; the tt row of the comparator bench was run again after that change and gave the same decision time, DAC edge and skew to within 0.2 ps.

Schematic with estimated wire loads, from `signoff sim signoff/sdm.toml comparator --corner C` and `signoff sim signoff/sdm.toml comparator_offset --corner C` (the offset sigma with `--samples 10` at tt). The comparator bench loads the DAC with lf_network from levels/loopfilter.spice at trim code 12.

| figure | tt | ss_cold | ff_hot | target |
|---|---|---|---|---|
| decision time, 1 mV (ns) | 1.18 | 1.70 | 0.96 | <= 4 at ss_cold, aim 2 |
| decision time, 10 mV (ns) | 1.08 | 1.43 | 0.89 | |
| decision time, 100 mV (ns) | 0.94 | 1.22 | 0.79 | |
| input capacitance (fF) | 15.0 | 15.5 | 14.5 | <= 30 |
| offset sigma, 10 samples (mV) | 2.36 | | | <= 3 |
| memory (mV) | -0.08 | -0.08 | -0.08 | within +-0.5 |
| kickback at inp behind 10 kOhm, common mode, peak to peak (mV) | 747 | 568 | 890 | |
| kickback left at the next sample, differential (uV) | -11 | -13 | -9 | |
| comparator supply current at 32 MHz (uA) | 7.1 | 6.4 | 8.4 | |
| DAC clock to output, 1 mV (ns) | 0.308 | 0.401 | 0.255 | <= 0.5 |
| DAC edge spread over 1, 10, 100 mV (ps) | 0.5 | 1.0 | 0.3 | <= 20 |
| DAC p/n skew (ps) | 1.1 | 9.8 | 3.1 | <= 20 |
| DAC Ron, PMOS / NMOS (Ohm) | 136 / 74 | 166 / 81 | 117 / 68 | <= 250 |
| DAC supply current at 32 MHz, a transition every period (uA) | 9.0 | 8.1 | 11.5 | |
| reference pin disturbance behind 10 Ohm (mV peak to peak) | 29 | 22 | 35 | |

Under mismatch (10 samples at tt) the offset ranged from -4.1 to +3.7 mV, the memory from -0.08 to +0.04 mV and the input capacitance from 14.7 to 15.2 fF.

![comparator and DAC](plots/comparator_dac.png)

The plot is drawn by tools/plot_comparator.py (`make comparator-plot`) from the comparator bench at the three corners.

## How the figures are measured

The comparator bench drives inp and inn from vcm through 10 kOhm of res_high_po each and the clock through 100 Ohm with 100 ps edges, and starts from q = 0 with both flip-flops holding 0. The overdrive sequence is -100, +1, -1, +10, -10, +100 and -100 mV, one value a period, each set at the falling edge before its sample, so every decision changes the bit. The decision time runs from the rising clock edge at the pin (50%) to the later of q and qn crossing vdd/2, and delay_ns is the slower of the +1 and -1 mV decisions. The DAC edge is the crossing of outp and outn after the falling clock edge at the pin. Each dac_edge figure is the slower direction at its overdrive, and the spread is taken over all six edges, so a difference between rising and falling edges counts as well. The skew compares outp and outn crossing vcm on the same transition. Ron is the drop across each switch over the reference source's current, late in a period. Rb ends at vcm in this bench instead of at the comparator's inputs, so that the overdrive is set by the input sources alone.

The offset bench ramps the differential input at 0.25 mV a period from -10 to +10 mV and back. The first changed decision on each ramp, less half a step, is the threshold, their mean the offset and half their difference the memory (positive: the comparator favours its last decision). The input capacitance is the charge into inp over nine periods while both inputs rise by 100 mV, less the charge over nine periods held, over 100 mV. The kickback rows are read while the inputs are held.

## Crossings

The crossings that the three corners leave out, schematic with estimated wire loads, from `make -j2 crossings` (mk/crossings.mk): each is `signoff sim build/crossings/crossings.toml comparator --corner C --samples 0`, where the configuration is signoff/sdm.toml with these corners added by tools/crossings_config.py and ngspice's default trtol of 1. The runs are of revision c8f265c (the figures are the same on fce4a1b, before the drawn op-amp, which this bench does not hold); build/crossings/summary.md holds every figure.

| figure | slow_hot | fast_cold | fast_low | slow_passives_low | fast_passives_high | limit |
|---|---|---|---|---|---|---|
| process, supply, temperature, passives | ss, 1.7 V, 85 C, high | ff, 1.9 V, -40 C, low | ff, 1.7 V, 85 C, low | ss, 1.7 V, -40 C, low | ff, 1.9 V, 85 C, high | |
| decision time, 1 mV (ns) | 1.40 | 1.03 | 1.00 | 1.56 | 1.06 | <= 4 at ss_cold |
| decision time, 10 mV (ns) | 1.29 | 0.95 | 0.92 | 1.29 | 0.98 | |
| decision time, 100 mV (ns) | 1.14 | 0.82 | 0.82 | 1.11 | 0.86 | |
| DAC clock to output, 1 mV (ns) | 0.395 | 0.245 | 0.297 | 0.398 | 0.258 | <= 0.5, met |
| DAC edge spread (ps) | 0.7 | 0.3 | 0.5 | 1.1 | 0.3 | <= 20, met |
| DAC p/n skew (ps) | 12.2 | 2.6 | 8.0 | 11.1 | 3.3 | <= 20, met |
| DAC Ron, larger of PMOS and NMOS (Ohm) | 148 | 126 | 117 | 167 | 117 | <= 250, met |
| decisions against the overdrive's sign, 1, 10, 100 mV | 0 | 0 | 0 | 0 | 0 | 0, met |

Every row holds at every crossing; the decision time at 1.7 V, slow and hot is 1.40 ns against the 4 ns that the specification sets at slow and cold.

## Mismatch

Ten fixed-seed mismatch samples at tt, from `signoff sim signoff/sdm.toml comparator --corner tt --samples 10` (row dac_skew_mismatch, each sample <= 20 ps), on revision c8f265c and, with the same figures, on ee2a7f7: the DAC skew ranged from 0.63 to 7.19 ps (nominal 1.28 ps), met. In 7 of the 10 samples the comparator's own offset exceeded 1 mV, so its +-1 mV decisions went the other way and the 1 mV decision time read a later edge (63.6 ns); the six transitions then include repeats, and the skew is still taken between outp and outn on the same transition.

## Not covered yet

- The comparator and the DAC are not drawn. The figures are schematic with wire loads estimated as MIM capacitors in the benches (4.5 fF on clk, 2.2 fF on each input and on q and qn, and the network's own 15 fF on each DAC output).
- The offset bench (comparator_offset) has not been run at the crossings.
- The offset is measured at a common mode of 0.9 V only, not at the calibration's 0.92 to 1.03 V, and under mismatch only at tt.
- The DAC edge spread has not been judged under mismatch, and the skew under mismatch covers fewer transitions where the 1 mV decisions went the other way (see Mismatch).
- The common-mode kickback is large (0.6 to 0.9 V peak to peak behind 10 kOhm, gone within a few ns). It is common mode when both inputs see the same source impedance and capacitance, which the calibration's replica and threshold nodes are built to do.
