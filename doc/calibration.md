# Calibration

At start-up the modulator times a replica of the resonator's RC product against the clock and sets the binary trim banks of every resonator capacitor. The replica is R_rep = R0 = 250 kOhm, built of two of the loop's 125 kOhm R2/R3 units, charging a trim bank of the C1 unit from vdd through a PMOS switch. With the code right, its time constant is R0·C1 = 636.6 ns and after exactly 16 clocks (500 ns) the node reaches 1 - e^(-500/636.6) = 0.5441 of vdd. A res_high_po divider gives that threshold as a 37/68 tap, so the supply cancels between the charge and the threshold. A calibration comparator, the same cell as the quantizer, compares the replica node with the tap at the end of each trial, and a 5-bit successive-approximation search in SystemVerilog (rtl/cal_sar.sv) keeps a trial bit while the replica passed the tap, because its RC is then still too short.

## Sequence

After reset, and again on a rising cal, the search runs five trials, MSB first.

| clocks | replica | comparator clock |
|---|---|---|
| 2 after reset or cal | held in reset | two pulses, which clear the comparator's latch |
| trial: 2 | discharged (reset) | off |
| trial: 16 | charged from a rising edge (charge) | off |
| trial: edge 16 | charge ends; the comparator samples on this edge | one pulse |
| trial: 1 | held | off; the bit is read on the next edge, 31 ns after the decision |

A trial takes 19 clocks and the search ends 97 clocks after reset (3.03 us). done then rises and stays high, the code is held, the replica stays in reset and no output of the logic toggles. The first decision comes 20 clocks after reset, so the kickback of the comparator's first clocks has settled on the threshold's decoupling capacitor.

The comparator's clock is a gated copy of clk: an enable register on the falling edge and an AND, so the gate never glitches. The comparator's input pair sees the replica node (inp) and the tap (inn), so q = 1 when v(cap) > vth.

## Ports

cal_sar (rtl/cal_sar.sv), one clock domain:

| port | direction | meaning |
|---|---|---|
| clk | in | 32 MHz |
| rst_n | in | asynchronous reset, active low |
| cal | in | a rising edge restarts the search (two-register synchroniser) |
| comp | in | calibration comparator's q |
| trim[4:0] | out | trim code, MSB first; 0 in reset |
| charge | out | 1 charges the replica |
| reset | out | 1 discharges the replica; high in reset and after done |
| cal_clk | out | comparator clock, pulses only while calibrating |
| done | out | high from the end of the search until the next reset or cal |

replica (cells/replica.spice): vdd vss vcm charge reset cap vth. The level `calibration clk rst_n cal vcm vdd vss t4 t3 t2 t1 t0 done` (levels/calibration.spice) holds the replica, its trim bank (a = cap, b = vcm), the comparator clocked by cal_clk, and cal_sar in d_cosim under Icarus (`make cosim` compiles rtl/cal_sar.sv with its wrapper rtl/cal_sar_cosim.sv, which packs the ports into one input and one output vector, into build/cosim/cal_sar.vvp).

Every pin of the logic passes one of the kit's standard-cell buffers, simulated as transistors from the kit's SPICE netlist: buf_1 on clk, rst_n, cal and comp, and on the outputs a drive scaled to the load. Each trim line reaches the switch gates of the eleven banks, about 620 fF of 3.3 V gate on t4, so t4 takes buf_4, t3 buf_2 and t2 to t0 buf_1; charge and reset take buf_1, cal_clk and done buf_2. d_cosim's bridges then stand only for the registers' input threshold and clock to output. The calibration bench at tt gave the same code (11) and f0 error (-0.32%) with the buffers as without them (`signoff sim signoff/sdm.toml calibration --corner tt`, schematic).

## Design values

| element | value | reason |
|---|---|---|
| R_rep | 2 x res_high_po w = 1, l = 383.7 um | the loop's R2/R3 unit, so R_rep tracks R0 |
| charge switch | pfet_01v8 4/0.15 um at the vdd end | 0.9 kOhm (0.34% of R_rep, taken into the base); its junction is off the replica node |
| reset switch | nfet_01v8 1/0.15 um | 2 clocks are about 30 time constants |
| divider | 31 over 37 units of w = 1, l = 23.98 um (a sixteenth of the R0/2 unit) | 37/68 tap, 3.4 uA |
| vth decoupling | cap_mim_m3_1 35 x 35 um to vcm (2.48 pF) | equal to the replica at code 12, so kickback is common mode |
| replica bank | trim_bank s = 1, base plate 30.03 um (1821 fF) | see below |

The replica's bank returns its b terminal to vcm and not to vss. Its native switches see Vgs = -0.9 V when off; with b at 0 V they see 0 V and conduct, since the replica node starts every trial at 0 V, and the bank then reads 3.50 pF at every code (trim_bank bench with b at 0 V, tt).

The replica base is the loop's C1 base (1868 fF), less half a unit (28 fF) so that the keep-while-passed search rounds to the nearest code, less the replica node's own load (74 fF: comparator input, R_rep's distributed capacitance, reset drain and wire), plus the loop's own excess at code 12 (56 fF: the op-amp's finite GBW and the network's parasitics). Both loads come from the tt run of the calibration bench: the replica's from a fit of the five trial decisions, the loop's from its resonances. The excess keeps its size in units of the MIM step over the corners, which a base corrects at every code; one unit of the 37/68 tap moves f0 by 4%, so the tap is not used for it.

## Benches

**calibration** is a command (benches/calibration.py) of two decks, since d_cosim's Icarus simulation runs only in the first analysis of an ngspice session. The first deck runs the search that follows reset, for 3.5 us, with the logic in d_cosim and every analog part on transistors; it writes the trial transient. The second holds the same calibration circuit in reset and adds the loop filter (levels/loopfilter.spice, with the op-amp and bias cells and the comparator cell as the quantizer's load), its trim gates driven by bench sources; it runs an AC sweep from the input to the op-amp output (4000 points a decade, 150 to 550 kHz) at the code found, at code - 1 and + 1, and at code 12. Both decks start with the same calibration circuit, so a mismatch sample gives it the same values in both.

benches/calibration_measure.py reads the code from the final trim levels (each within 20% of a rail, done high), finds each resonance as the peak of |H| by a parabola through the three highest points in dB over log frequency, and fits the replica's crossing from the five decisions: for an RC charged from 0 V for a fixed time, 1/ln(vdd/(vdd - v)) is linear in C and so in the code. tests/test_calibration_measure.py and tests/test_calibration_bench.py hold the known-answer, ordering and garbled-input cases.

| figure | meaning |
|---|---|
| code | trim code at the end of the search |
| search_us | reset release to done |
| f0_error_pct | loop resonance at the code found against 288.7 kHz |
| f0_error_untrimmed_pct | the same at code 12 |
| f0_minus_khz, f0_plus_khz | resonance at code - 1 and + 1 |
| nearest_code_error | code found less the code, of the three, whose f0 lies nearest 288.7 kHz |
| replica_code | code at which the replica reaches vth after 16 clocks |
| ideal_code | code at which the loop meets 288.7 kHz (capacitance, and so code, taken as 1/f0) |
| replica_offset_lsb | replica_code - ideal_code; 0.5 rounds to the nearest code |

**trim_bank** (benches/trim_bank.sp) measures the replica's bank. Each weight's series branch is the admittance a-b with that weight on less that with all off, at 100 MHz with both terminals at vcm and the gate at vdd; Ron*C = Re/Im over omega. The charged value is the charge drawn by a ramp of a from 0 V to the tap's level with b at vcm, as in a trial, against the small-signal value with a at vcm.

## Figures

Schematic (every analog part on transistors with estimated wire loads, logic in d_cosim), from `signoff sim signoff/sdm.toml calibration --corner C` and `... trim_bank --corner C`. Mismatch is ten fixed-seed samples at each corner.

| figure | tt | ss_cold | ff_hot | bar |
|---|---|---|---|---|
| code found | 11 | 2 | 23 | |
| f0_error_pct | -0.32 | +1.22 | +0.36 | -5 to 5 |
| f0_error_pct over 10 samples | -0.47 to -0.15 | +0.95 to +1.48 | +0.26 to +0.52 | -5 to 5 |
| f0_error_untrimmed_pct (code 12) | -2.48 | -20.71 | +24.09 | recorded |
| f0 at code - 1, + 1 (kHz) | 294.25, 281.56 | 300.55, 284.19 | 294.73, 284.42 | |
| nearest_code_error | 0 | 0 | 0 | 0 |
| ideal_code | 10.85 | 2.43 | 23.19 | |
| replica_offset_lsb | 0.50 | 0.47 | 0.48 | 0.5 by design |
| replica_offset_lsb over 10 samples | 0.36 to 0.60 | 0.36 to 0.56 | 0.31 to 0.60 | |
| search_us | 3.00 | 3.00 | 3.00 | |
| ron_c_ns (largest weight) | 0.209 | 0.241 | 0.176 | <= 0.27 |
| ron_w0_ohm, ron_w4_ohm | 3693, 202 | 3691, 175 | 3624, 220 | |
| replica bank charged from 0 V against small signal, codes 3, 12, 24 (%) | 0.008, 0.005, 0.004 | 0.008, 0.005, 0.004 | 0.003, 0.002, 0.004 | -0.2 to 0.2 |

![calibration](plots/calibration.png)

tools/plot_calibration.py draws the plot from the same bench at each corner.

The mismatch samples at ss_cold place the loop's ideal code from 2.34 to 2.52, on both sides of a half step. Every sample found code 2. The two samples whose ideal code lies above 2.5 (2.51 and 2.52) had a replica offset of 0.38 and 0.40 there, so their nearest code is 3 (nearest_code_error = -1) and their f0 errors are +1.45% and +1.48%, the most that rounding to either neighbour allows. The comparator's offset (its cell gives the pair's sigma as 1.9 mV, against about 15 mV a step at the replica) and the replica's own mismatch (replica_offset_lsb sigma 0.07 to 0.08 step) move the rounding point, so the row on nearest_code_error stands at the three corners without mismatch.

One calibration run, the 3.5 us search deck alone, takes 3.4 s of wall time at tt on one thread; the whole bench (search and four AC sweeps) takes about 6 s a run.

## Crossings

The crossings that the three corners leave out, from `make -j2 crossings` (mk/crossings.mk): each is `signoff sim build/crossings/crossings.toml calibration --corner C --samples 0`, where the configuration is signoff/sdm.toml with these corners added by tools/crossings_config.py and no xtrtol, so ngspice's default trtol of 1. The runs are of revision c8f265c: the calibration logic's pins buffered by the kit's standard cells, the op-amp of the resonance deck its extracted layout, the rest schematic. build/crossings/summary.md holds every figure.

| crossing | process, supply, temperature, passives | code | f0_error_pct | f0_error_untrimmed_pct | nearest_code_error | replica_code | ideal_code | wrong decisions |
|---|---|---|---|---|---|---|---|---|
| slow_hot | ss, 1.7 V, 85 C, high | 0 | +0.75 | -25.48 | 0 | 0.81 | 0.25 | 0 |
| fast_cold | ff, 1.9 V, -40 C, low | 27 | -0.44 | +31.68 | 0 | 27.29 | 26.72 | 0 |
| fast_low | ff, 1.7 V, 85 C, low | 23 | +0.26 | +23.92 | 0 | 23.64 | 23.14 | 0 |
| slow_passives_low | ss, 1.7 V, -40 C, low | 28 | -0.03 | +34.35 | 0 | 28.53 | 27.98 | 0 |
| fast_passives_high | ff, 1.9 V, 85 C, high | 0 | -1.21 | -26.96 | 0 | 0.10 | below 0, not printed | 0 |

Every row (f0_error within +-5%, f0_nearest_code 0, calibration_wrong_decisions 0) holds at every crossing. With the passives high at 85 C the code reaches 0 at both crossings: at fast_passives_high the loop would need a code below 0, so code 0 leaves -1.21% and no margin, as the plan expected; at slow_hot the ideal code is 0.25. On the schematic op-amp (revision fce4a1b) the codes were the same and the errors +0.94, -0.38, +0.34, +0.11 and -1.12%, as in the earlier hand-edited runs of four of these crossings.

## Planted fault: divider tapped one unit off

tests/faults/divider_tap.patch moves one unit of the threshold divider from above the tap to below it, 38/68 in place of 37/68, a slip that the 68-unit chain allows. The tap then sits at 0.559 of vdd, which the replica reaches with a 4% shorter RC, so the search ends on a smaller capacitance and the loop's f0 rises. We ran the calibration bench on a copy of revision c1a3eaa with the patch applied (`signoff sim signoff/sdm.toml calibration --corner C -j 1`, runs tap_tt, tap_ss_cold and tap_ff_hot) and on the same revision without it (`... --samples 0`, runs clean_tt, clean_ss_cold and clean_ff_hot). The op-amp of the resonance deck is its extraction, the rest schematic.

| corner | code, 37/68 | code, 38/68 | f0_error_pct, 37/68 | f0_error_pct, 38/68 | f0_error_pct, 38/68, 10 samples | replica_code, 37/68 and 38/68 | nearest_code_error, 38/68 |
|---|---|---|---|---|---|---|---|
| tt | 11 | 9 | -0.45 | +4.14 | +4.03 to +4.28 | 11.34, 9.55 | -1 |
| ss_cold | 2 | 1 | +1.01 | +3.88 | +3.74 to +4.12 | 2.89, 1.44 | -1 |
| ff_hot | 23 | 21 | +0.27 | +3.83 | +3.73 to +3.91 | 23.66, 21.36 | -1 |

The clean runs repeat CI's figures exactly. The fault moves the replica's crossing by 1.8, 1.4 and 2.3 steps (the step is a fixed share of the nominal capacitance, so the 4% is more steps where the code is high) and f0 by +4.6, +2.9 and +3.6%. It stays inside the +-5% of the f0_error rows at every corner and in every sample, so those rows cannot catch it. The project's f0_nearest_code row misses at all three corners. The fault's entry in signoff/sdm.toml is aimed at the project's row model_f0_error, the model's resonance at the calibrated code within +-2.4% of 288.7 kHz, the calibration budget's lines without mismatch (architecture, Calibration). Without the fault the model bench puts that resonance at -0.51, +0.94 and +0.20% (revision 35831a1, doc/model.md). That row is now measured by a short bench of its own (model_f0: the search, the loop filter's AC, its fit and the model's resonance, without the model bench's transients and level sweeps; Model bench, Resonance bench), which gives the same figures, and with the patch +4.07, +3.81 and +3.75% at tt, ss_cold and ff_hot in about 25 s a corner.

## Limits

- The code holds the resonance at the temperature at which the search ran. With the code held from one end of -40 to 85 C, the resonance of sdm and of sdm3 misses +-5% at the other end, so the search must be run again (a rising cal) after the temperature moves.
- With the passives high at 85 C the code reaches 0 and has no margin left; the two runs there still land within 1.2%.
- The figures are from the schematic; the op-amp's extracted layout has not been run in this bench.
