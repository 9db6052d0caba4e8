# sdm3: the third-order loop and its model

The third-order variant sdm3 puts an integrator (op-amp #2) ahead of sdm's CXX resonator (architecture, Third-order variant). This document gives its loop: the target NTF, the fit of the loop's coefficients, the element values with their reasons and the out-of-band gain of the real loop. The real-number model of the loop and its bench follow in their own sections.

## Loop

The target is pydsm's `synthesizeNTF(3, 32, 1, 1.40, 0)`: one zero at DC, a pair at ±387.30 kHz (√(3/5) · 500 kHz), and Butterworth poles of radius 0.8435, 0.8435 and 0.7150 at an out-of-band gain of 1.40, which leaves room for the real loop to add to it (design review, finding 10).

```
 inp/inn --Rin1--+--[ integrator: opamp #2, Cint ]--+--Rc (from outn)--------+--[ CXX resonator, f0 ]--+--Rq--> comparator --> dac
 dacn    --Rd1--/                                   \--Rc'-Cc' (from outp)--/   dacn --Ri2             dbn --Rb (bypass)
```

The half-circuit's state equations are in model/loop3_model.py, beside sdm's. With ideal op-amps the loop filter from the DAC to the resonator's output y is

    o1 = wI (d - kin u)/s,                       wI = 1/(Rd1 Cint),  kin = Rd1/Rin1
    y  = (R0/Rc) Hc(s) o1 + (R0/Ri2) (1 + s/wx)/(1 + s²/w0²) d,   wx = √3 w0
    Hc(s) = (1 + s/wx)(1 + (1 − ρ) s/wp) / ((1 + s/wp)(1 + s²/w0²)),  ρ = Rc/Rc',  wp = 1/(Rc' Cc')

and the quantizer sees −kq (y + w d), w = Rq/Rb. In the circuit Rb hangs on a DAC of its own (dbp, dbn: a second dac cell on the same bit), so that the current that Rq–Rb carries from y flows in switches that feed neither Rd1 nor Ri2 (design failure note, sdm3's integrator: a positive feedback through the DAC's output resistance). Every DAC path has the sign of an integrator: the integrator inverts, and its outn feeds side a's virtual ground through Rc, so that the integrator's path reaches y with the sign of the resonator's own DAC path. With wp = wx the branch Rc'–Cc' from the integrator's outp into the same virtual ground cancels the resonator's intrinsic zero at wx and leaves one at wx/(1 − ρ) (finding 9).

A single-bit quantizer takes no notice of the loop's scale, so the design is the normalised loop of the NTF (quantizer gain 1) scaled by 0.25 at the quantizer input (model/loop3_model.py, LOOP_SCALE). At that scale the resonator's output swings about 0.18 V per side at −3.5 dBFS (model, design fit, 16384 clocks), 2.3 times sdm's level at the comparator; Rc and Rc' load each integrator output with 14 kΩ, which op-amp #2's phase margin in the integrator (the circuit's row) has to carry; the DAC's load stays near sdm's; and the thermal noise of Rc and Ri2, referred to the input through the integrator's gain, adds about 6 µV per side over the band against the 20 µV of Rin1 and Rd1 (hand estimate; the noise bench on transistors is the circuit's row). A second cut at 0.1075, which gave sdm's Rq/Rb, lightened that load to 33 kΩ for 10 µV of noise; the circuit was built at 0.25 and keeps it. The model's out-of-band gain is taken at the normalised quantizer gain 1/(0.25 kq).

## Fit

model/loop3_fit.py matches the loop's sampled pulse response (minus the quantizer input at the edges after a bit of 1, exact: the NRZ pulse through the state equations' transitions, as sdm's noise_transfer samples sdm's loop) to the impulse response of the target loop filter 1/NTF − 1 over its first 24 edges, by least squares over four coefficients: R0/Rc, Rc/Rc', R0/Ri2 and the bypass weight. Fixed before the fit: Rd1 = Rin1, Cint (from the integrator's swing) and the pole of Rc'–Cc' at the resonator's intrinsic zero √3 f0.

| fit | DAC delay | op-amps | quantizer pole | residual (rms, of the target's rms) | R0/Rc | Rc/Rc' | R0/Ri2 | w |
|---|---|---|---|---|---|---|---|---|
| ideal loop | T/2 | 180 dB, 10 THz | none | 7.7e-9 | 8.242 | 0.5327 | 3.773 | 0.07719 |
| design | T/2 + 0.402 ns | 84.75 dB, 95.09 MHz | 0.47 ns | 1.3e-4 | 8.546 | 0.5484 | 4.023 | 0.08989 |

The ideal fit is exact: its residual goes as one over the op-amps' gain-bandwidth (7.7e-8 at 1 THz). The design fit takes the DAC's clock-to-output delay, the one-pole op-amp and the quantizer node's pole that sdm's model bench fits at ss_cold (`signoff sim signoff/sdm.toml model --corner ss_cold` at revision 8f33d5a: A0 17283, GBW 95.09 MHz, DAC delay 16.027 ns, quantizer pole 0.471 ns), with the passive f0 set so that the loaded resonance lies at 387.30 kHz (398.55 kHz). That GBW is the one-pole op-amp that gives the transistor loop filter's response to 30 MHz; the loaded unity-gain frequency of the stability bench, 216 MHz at ss_cold, is shown in the next table as the other bound. Rc/Rc' comes out at 0.548, the 0.56 of finding 9: the integrator's path keeps a zero at wx/(1 − ρ) = 1.53 MHz.

The DAC's path into the resonator keeps the intrinsic zero. Fitted with a cross-coupled Rx2–Cx2 branch of the DAC as well (pole at wx, Rc/Rc' held at 0.56), the branch came out at Ri2/Rx2 = 0.061 for the ideal loop and 0.016 for the design, that is Rx2 = 2.8 MΩ (8.8 mm of res_high_po) and Cx2 = 83 fF, a bank whose switches would lie under the kit's minimum width; without it and with Rc/Rc' free, the fit is as exact and the design's out-of-band gain is the same (1.4020 against 1.4025). sdm3 has no Rx2–Cx2.

Out-of-band gain (largest |NTF| to 16 MHz at the normalised quantizer gain) of the design fit, from the same run:

| loop | out-of-band gain |
|---|---|
| design: DAC T/2 + 0.402 ns, op-amps of ss_cold, quantizer pole 0.47 ns | 1.401 |
| the same, RC −5% | 1.450 |
| the same, RC +5% | 1.406 |
| clock duty 45% (DAC edge at 0.45 T + 0.402 ns) | 1.466 |
| clock duty 55% | 1.448 |
| RC −5% and duty 45% | 1.459 |
| RC −5% and duty 55% | 1.515 |
| op-amps at the 216 MHz loaded pole | 1.429 |
| ideal op-amps, DAC at T/2, no quantizer pole | 1.502 |

The real loop stays at about 1.45 with RC −5% or a 55% duty alone, 1.47 with a 45% duty, and reaches 1.52 with RC −5% and a 55% duty; whether it stays stable there is the model bench's stable-range row. A faster op-amp raises the gain (1.43 at 216 MHz, 1.50 with ideal ones), so ff_hot's op-amp, not ss_cold's, is the one to watch.

Run: `build/venv/bin/python3 model/loop3_fit.py --write model/sdm3_loop.txt` (about 2 s), which writes the fitted loop as a parameter file of the model and these element values; the file says that it is generated.

![NTF and STF of the sdm3 loop](plots/sdm3_ntf_stf.png)

The NTF and STF of the design fit from 1 kHz to 2 MHz (model/plot_loop3.py on model/sdm3_loop.txt, the run above), with pydsm's target NTF: the model's NTF lies on the target's. The signal transfer rises by 0.32 dB at 387 kHz, 0.49 dB at 480 kHz and 0.53 dB at the band edge, and peaks at +2.0 dB near 1.3 MHz (finding 9 modelled +0.44 dB at 480 kHz and +2.3 dB near 1.5 MHz).

## Element values

At code 12 of the trim banks and the kit's nominal res_high_po (sheet 317.39 Ω/sq over l + 0.247 µm, two heads of 345.83 Ω/sq; model/loop3_fit.py, resistance). Every capacitor is a trim_bank on the one code of the calibration, and every resistor res_high_po of sdm's widths, so the integrator, the resonator and the Rc'–Cc' pole move together with the code.

| element | value | netlist | set by |
|---|---|---|---|
| Rin1, Rd1 | 24.46 kΩ per side | res_high_po w=1 l=75.79 | input noise as sdm's Rin; equal, so the in-band gain is 1 |
| Cint | 8.91 pF per side | trim_bank s=3.5 wb=57.02 lb=57.02 | integrator swing 0.27 V per side at −3.5 dBFS and 480 kHz, 0.25 V at 80 kHz (model, design fit, 16384 clocks) |
| R2, R3 | 90.59 kΩ | res_high_po w=1 l=283.94 (0.740 of sdm's 383.7) | f0 = 387 kHz from sdm's code, the GBW pull and the switches' load taken out (architecture) |
| C1, C2, C3 | 2.546 pF | trim_bank, as sdm | sdm's banks |
| Rc | 21.20 kΩ | res_high_po w=1 l=65.54 | R0/Rc = 8.546 (fit) |
| Rc' | 38.65 kΩ | res_high_po w=1 l=120.48 | Rc/Rc' = 0.5484 (fit) |
| Cc' | 5.97 pF | trim_bank s=2.344 wb=46.63 lb=46.63 | Rc'Cc' = 1/(2π √3 f0), 1/(2π · 690 kHz) |
| Ri2 | 45.03 kΩ | res_high_po w=1 l=140.55 | R0/Ri2 = 4.023 (fit) |
| Rq | 9.78 kΩ | res_high_po w=1 l=29.6 | as sdm |
| Rb | 108.8 kΩ | res_high_po w=0.35 l=110.84 | w = Rq/Rb = 0.0899 (fit) |

R0 = R2 + R3 = 181.2 kΩ and C = √3/2 · 2.546 pF give a passive f0 of 398.4 kHz at code 12; the fit asks for 398.6 kHz at ss_cold's op-amp, which the calibration's code sets. The circuit (levels/loopfilter3.spice) carries the first cut of these values (revision 24ec7fb, whose design fit took the ss_cold figures rounded to three digits): Rc 65.63 µm, Rc' 120.12 µm, Cc' s = 2.35, Ri2 140.59 µm, Rb 110.91 µm, within 0.3% of the table; the model bench fits whatever the circuit holds.

## Model

The real-number model is sdm's (model/sdm_model.sv), built a second time at ORDER 3 (`make model3`, build/model3/sdm3_model). At that order its state is the integrator's virtual grounds and output, the resonator's virtual grounds, midpoints and output, and the Rc'–Cc' midpoints (g1, o1, g, m, c, o), with the input sine, the DAC output and the quantizer node as in sdm. It writes Kirchhoff's law at g1, g, m and c with the same element formulas as model/loop3_model.py (Loop, above), solves them for the slopes, and takes each clock in the same two exact steps (scaling and squaring of the augmented system's exponential, the DAC edge between them). With the conductance across Cint, Kirchhoff's law at g1 gains (o1 − g1)/Rleak. sdm's order is untouched: `signoff sim signoff/sdm.toml model --corner ss_cold` gave the same figures, parameter file and level sweep to the last digit before (revision 8f33d5a) and after the change (revision 6ac83b2): peak 60.022 dB at −3.25 dBFS, SFDR 62.03 dB, 100 kHz tone 61.02 dB, 450 kHz 60.84 dB, f0 match −0.00003%.

Parameters of the third order (a file that lacks one, holds another, or breaks a bound stops the model with a message; `overload_run` and `overload_clocks` must be whole numbers):

| name | meaning |
|---|---|
| clock_hz | clock; the quantizer samples on the rising edge |
| integrator_hz | 1/(2π Rd1 Cint), the integrator's unity-gain frequency from the DAC |
| input_gain | Rd1/Rin1 |
| integrator_leak_hz | 1/(2π Rleak Cint) of a conductance across Cint, of either sign (0 in the design; the model bench fits it, Model bench) |
| f0_hz | passive resonance 1/(2π R0 C) |
| coupling_gain, coupling_cross, coupling_pole_hz | R0/Rc, Rc/Rc', 1/(2π Rc' Cc') |
| dac_gain | R0/Ri2 |
| integrator_a0, integrator_gbw_hz, resonator_a0, resonator_gbw_hz | one pole for each op-amp |
| quantizer_gain, bypass_weight, quantizer_tau_s, comparator_offset_v, comparator_hysteresis_v, dac_delay_s, dac_level_v | as sdm's |
| overload_run, overload_clocks | ovl_reset: the edge that decides the 16th equal bit in a row holds g1, o1, g, m and o at zero for 2 periods (the switches across Cint and the resonator capacitors; Cc' keeps its charge), and the bits decided meanwhile are not counted (0: no reset) |

A third job, `burst NAME BURST_CLOCKS BURST_DBFS LEVEL FREQ PHASE SKIP CLOCKS`, runs a tone whose level is BURST_DBFS for the first BURST_CLOCKS edges and LEVEL after them; it serves both orders.

Tests (tests/test_loop3_model.py, 17 cases): the state equations' open loop against the closed form of y/d and y/u, without a conductance across Cint and with one of either sign; the sampled loop's NTF against a closed form from the partial fractions of y/d (step responses of each pole, geometric sums of the NRZ pulse's samples), at two quantizer gains, with the same three conductances, and with a moved DAC edge and bypass; the ideal file's NTF against pydsm's target (out-of-band gain 1.4000); the compiled model's AC against the state equations, its bits against model/loop3_model.py's own exact steps (3000 clocks, with and without a burst into the reset, with and without a conductance of −1.4 kHz across Cint); pydsm's simulateDSM on the target against the ideal model over the 8 peak tones at −6 dBFS (power-mean SNDR within 1 dB, noise per bin from 2 to 8 MHz within 0.3 dB); bad parameter files; and two slips built into copies of the compiled model by sed, Cc' into the same-side virtual ground and the integrator's path with the wrong sign, each of which moves the model's AC by more than 1%. The same two slips made by hand in model/loop3_model.py's element list made 8 of the 13 cases then in the file fail each (the closed-form cases among them); the change was returned.

## Model bench

model/bench3.py (bench model3 in signoff/sdm3.toml) runs, at one corner, the calibration search on transistors with the modulator bench's clock and reset (sdm's search: one code for every bank), the AC of sdm3's loop filter (levels/loopfilter3.spice, both op-amps extracted, the reset switches open, calibration3's deck) at the code found, driven from the input and from the DAC, and sdm's comparator-ramp and DAC-edge transients with sdm3's network as the DAC's load. It fits the model's loop-filter parameters to y/d and y/u of both sweeps (1 kHz to 30 MHz at 50 points a decade, and 250 to 650 kHz at 4000, every 8th taken), from 1 kHz to 10 MHz, by least squares on the log of the complex ratio, each sweep weighted alike, and fails above 2% rms misfit or without convergence; the quantizer gain, bypass weight and quantizer pole come from q as in sdm's bench. Two parameters are not fitted on their own, since y holds them only together with others: the integrator's gain stays the design's at the code found (Cint is a bank on the same code), and R0/Rc takes the product; the integrator's DC gain is the resonator's fitted A0 (the same cell), and integrator_leak_hz takes the rest of the integrator's pole (fitted apart, the two ran to an A0 of 1.7 against a leak of −576 kHz at tt, with the same misfit). The deck is calibration3's, with its DC paths across Cint made 1 GOhm (design failure note, the sdm3 loop filter's AC deck) and both DACs' outputs driven through the DAC cell's own switches in place of calibration's 250 Ω a side: on each side, for the loop DAC (dacp, dacn: Rd1 and Ri2) and for the bypass DAC (dbp, dbn: Rb) each, the PMOS and the NMOS switch in series at twice the cell's width, at their on state's Vgs and Vbs moved to vcm, behind the modulator bench's 5 Ω of reference, which both DACs share as in the modulator (for either bit the differential loop sees one PMOS and one NMOS on; next paragraph). Above 10 MHz the op-amps' second poles and the resistors' distributed capacitance act, as in sdm's fit, and the input's path lies 70 dB down.

While the bypass Rb shared the DAC's outputs with Rd1 and Ri2 (revisions up to a18e76d), the transistor loop filter needed the conductance across Cint, and a negative one: its integrator had a real pole in the right half plane. The bypass carried a current from the resonator's output (through Rq and Rb) into the DAC's on switch, whose resistance Rdac turned it into a voltage that Rd1 passed to the integrator. Around the integrator, which has no DC path of its own, that is a positive feedback κ = (R0/Rc) Rdac/(Rq + Rb + Rdac), and it put the integrator's pole at about fI (κ − 2/A) with fI = 1/(2π Rd1 Cint) and A the op-amp's gain (design failure note, sdm3's integrator: a positive feedback through the DAC's output resistance, which gives the diagnosis). With calibration's 250 Ω a side in the deck (revisions 38d6037 to f3779f9) the fit read integrator_leak_hz = −14.3 kHz and A0 = 54.2 dB at tt, a net pole near +11.4 kHz; with the DAC's switches (135 Ω PMOS and 74 Ω NMOS on at tt; revision f9764a6) −5.9 kHz and 59.0 dB, a net pole of +4.2 kHz (+4.8 and +3.8 kHz at ss_cold and ff_hot). The circuit now gives Rb a DAC of its own (revision 1ca5524), and the only path left from the bypass current to Rd1's node is the reference pins' 5 Ω, which both DACs share: κ = (R0/Rc) · 5 Ω/(Rq + Rb) = 0.00036, +0.25 kHz at the integrator (hand estimate). The fit now reads integrator_leak_hz = +0.33 kHz and A0 = 65.8 dB at tt, a net pole of −1.10 kHz (−1.15 and −1.32 kHz at ss_cold and ff_hot, Results): a plain integrator with its finite gain's pole in the left half plane, as the diagnosis's deck without Rb gave (−1.3 kHz at tt). integrator_leak_hz stands for the part of the integrator's net pole that the resonator's A0, to which the integrator's is tied, does not give, and for the little feedback left; only their sum is read from y. The fitted A0 is the value that makes the two op-amps' tied one-pole models fit y best, not either op-amp's own gain: in place, from the loop filter's AC at tt (the diagnosis deck, revision f3779f9), op-amp #2 shows 60.7 dB under Rc and Rc'–Cc' (65.5 dB without them) and op-amp #1 63.8 dB. The model's resonance is read from the state equations (model/model3_run.py, resonance_khz: the peak of the open loop's |y/u| on the grid of the transistors' fine sweep, found by the calibration bench's finder) and not from the compiled model's AC job, which runs the open loop in time and grew without bound while the fitted integrator had its pole in the right half plane. The figures:

| figure | how |
|---|---|
| sndr_peak_db, peak_level_dbfs | peak over level (0.25 dB steps, widened while the peak sits at an end) of the power-mean SNDR of sdm's 8 tones (60 to 180 kHz, 2^16 clocks, one phase each) |
| sfdr_db | the smallest SFDR of the 8 tones at the peak level |
| sndr_480k_db | a 479.98 kHz tone at the peak level, power mean over 4 phases |
| out_of_band_gain, out_of_band_gain_stressed | largest \|NTF\| at the normalised quantizer gain; the same with RC −5% and a 45% or 55% duty, the larger |
| f0_model_khz, f0_match_pct | peak of the model's open-loop \|y/u\| from the state equations against the peak of the transistor loop filter's input-driven \|y/u\|, both by the calibration bench's finder on the same grid |
| longest_run | longest run of equal bits in records of 2^18 clocks, reset off, RC −5%, duty 45% and 55%, at the peak level and 0.25 to 1 dB above it, tones of 60, 180 and 480 kHz |
| recovery_db | power mean SNDR over the 8 tones of the 2^16 clocks after a 200-clock 0 dBFS burst of the same tone, less that of the same clocks of a clean run, reset on |

## Results

From `signoff sim signoff/sdm3.toml model3 --corner C` at revision 1ca5524 (the bypass Rb on a DAC of its own; the deck drives both DACs through their own switches), tt and ff_hot at once and ss_cold after them, each beside the transistor modulator's run, 5.3 to 5.9 minutes each (op-amps extracted, the other cells schematics, sdm3's loop filter as levels/loopfilter3.spice holds it). Every figure is the model's with this corner's transistor parameters. The last column gives tt at revision f9764a6, where Rb shared the DAC's outputs with Rd1 and Ri2 (the same deck's DAC switches).

| figure | limit | tt | ss_cold | ff_hot | tt, Rb on the loop's DAC |
|---|---|---|---|---|---|
| code found | | 11 | 2 | 23 | 11 |
| fit's rms misfit, 1 kHz to 10 MHz (%) | ≤ 2 | 0.24 | 0.25 | 0.21 | 0.20 |
| op-amps' A0 (dB), integrator and resonator alike | | 65.8 | 69.9 | 61.9 | 59.0 |
| GBW, integrator / resonator (MHz) | | 107.3 / 133.2 | 85.5 / 104.5 | 134.6 / 169.0 | 114.2 / 123.2 |
| integrator_leak_hz (kHz) | | +0.33 | +0.66 | +0.12 | −5.89 |
| integrator's net pole, −leak − 2 fI/A0 (kHz) | | −1.10 | −1.15 | −1.32 | +4.2 |
| R0/Rc, Rc/Rc', R0/Ri2 fitted | | 8.276, 0.5413, 4.015 | 8.309, 0.5384, 4.015 | 8.230, 0.5443, 4.013 | 8.460, 0.5433, 4.059 |
| bypass weight, quantizer gain, quantizer pole (ns) | | 0.0897, 0.918, 0.32 | 0.0917, 0.916, 0.39 | 0.0876, 0.919, 0.26 | 0.0891, 0.918, 0.32 |
| DAC delay from the sampling edge (ns) | | 15.934 | 16.026 | 15.881 | 15.935 |
| peak SNDR, 8 tones (dB), row model3_sndr_peak | ≥ 65 | 66.41 | 66.59 | 66.46 | 66.45 |
| peak level (dBFS) | | −3.25 | −3.25 | −3.25 | −3.0 |
| SNDR of 480 kHz at the peak level (dB), row model3_sndr_480k | ≥ 62 | 68.15 | 68.33 | 67.79 | 67.52 |
| SFDR at the peak level (dB), row model3_sfdr | ≥ 70 | 68.32 (missed) | 66.99 (missed) | 67.52 (missed) | 66.42 (missed) |
| out-of-band gain | | 1.479 | 1.474 | 1.474 | 1.469 |
| out-of-band gain, RC −5% and duty 45% or 55% | | 1.558 | 1.551 | 1.555 | 1.547 |
| transistor loop's resonance (kHz) | | 390.61 | 396.72 | 393.06 | 389.20 |
| model against it (%), row model3_f0_match | ±3 | +0.0005 | +0.0005 | +0.0004 | +0.0009 |
| longest run to the peak level + 1 dB, row model3_stable_range | ≤ 15 | 13 | 14 | 13 | 16 (missed) |
| recovery after a 0 dBFS burst (dB), row model3_overload_recovery | ±1 | +0.00 | +0.20 | −0.20 | −0.24 |

The SFDR misses 70 dB at every corner; the five other rows hold at every corner, the stable range among them, which missed at tt by one clock while Rb shared the loop's DAC. The integrator's net pole now lies in the left half plane at every corner, near the finite gain's (hand estimate above: −1.35 kHz from the op-amp's gain, +0.25 kHz from the shared reference's 5 Ω), and the fit's A0 rose by 3 to 10 dB, since it no longer has to take the pole's move. The transistor loop's resonance moved up by 1.4 to 1.6 kHz: the bypass current's voltage on the DAC node also reached the resonator's virtual ground through Ri2. The out-of-band gain of the transistor loop is 1.47 to 1.48 at each corner, above the design fit's 1.40: the fitted loop carries op-amps of 62 to 70 dB in place of the design's 85 dB, and its bypass weight and quantizer gain are the transistors'. With RC −5% and a 45/55% duty it reaches 1.55 to 1.56. The stable range turns on the peak level: at every corner the peak now lies at −3.25 dBFS, and the longest run to −2.25 dBFS is 13 at tt and ff_hot and 14 at ss_cold (the 60 kHz tone, RC −5%, both duties). The SNDR curve has a flat top (within 0.25 dB from −4 to −2.75 dBFS at revision f9764a6), whose highest step sets that level; the design fit itself, run in the model alone with ss_cold's op-amp and DAC, peaks at −3.0 dBFS and gives a run of 16 at −2.0 dBFS (Attempts). With calibration's 250 Ω in the deck (revision 38d6037) the peaks lay at −3.25 to −4.0 dBFS, the longest runs were 14, 11 and 14 and the SFDR 66.58, 69.47 and 66.85 dB at tt, ss_cold and ff_hot, and the peak SNDR 66.29, 66.60 and 66.15 dB. At revision f9764a6 (Rb on the loop's DAC, the deck's DAC on its own switches) ss_cold and ff_hot gave: A0 60.2 and 57.2 dB, leak −6.34 and −5.85 kHz (net poles +4.8 and +3.8 kHz), peak SNDR 66.65 and 66.35 dB at −3.25 and −3.0 dBFS, SFDR 67.91 and 66.48 dB, 480 kHz 68.08 and 67.53 dB, out-of-band gain 1.464 and 1.467 (stressed 1.560 and 1.555), longest runs 14 and 15, recovery +0.07 and −0.24 dB.

The sdm model bench at ss_cold (`signoff sim signoff/sdm.toml model --corner ss_cold`) gave the same figures, parameters and level sweep at revisions 8f33d5a, 6ac83b2 (Model) and 00711f6, which shares the benches' transients and the model's elimination step between the two orders (6.2 minutes, beside the next run). At 00711f6 the sdm3 model bench at tt gave every row's figure of revision 38d6037 again to the last digit (6.8 minutes; its parameter file differs only in a note's wording), and so did it at f3779f9, the last revision with calibration's 250 Ω in the deck (peak 66.29 dB at −3.25 dBFS, SFDR 66.58 dB, 480 kHz 67.97 dB, longest run 14, recovery −0.18 dB, leak −14.26 kHz, A0 54.19 dB).

Not run: mismatch samples of the model bench; the model with the comparator's mismatch offset or thermal noise, which it does not hold (as sdm's: the model bench document, Not done); the sdm model bench after the change, which holds none of sdm3's files. The transistor modulator of sdm3 is the circuit's (sdm3: the circuit and its transistor runs).

## Attempts on the SFDR

The SFDR of the 8 tones at the peak level misses 70 dB at every corner. The worst tone is 161.6 kHz (bin 331), whose third harmonic at 484.9 kHz lies where the NTF has risen from its zero at 387 kHz: at −3.0 dBFS the spur is 66.45 dB below the tone both in the model's design fit and in pydsm's simulateDSM on the target NTF itself, and the 8 tones' smallest SFDR on the target is 70.3 dB at −4.0 dBFS, 69.5 dB at −3.5 dBFS and 66.45 dB at −3.0 dBFS (run by hand in the venv, simulateDSM of `synthesizeNTF(3, 32, 1, 1.40, 0)` on the bench's 8 tones and phases, 2^16 clocks). It is the target's, and it turns on where the flat top of the SNDR curve (within 0.25 dB from −4 to −2.75 dBFS) puts the peak: with Rb on a DAC of its own (Results, revision 1ca5524) every corner's peak lies at −3.25 dBFS and gives 68.3, 67.0 and 67.5 dB at tt, ss_cold and ff_hot; with Rb on the loop's DAC and the deck's DAC on its own switches (revision f9764a6), ss_cold's peak at −3.25 dBFS gave 67.9 dB, tt's and ff_hot's at −3.0 dBFS 66.4 and 66.5 dB; with calibration's 250 Ω (revision 38d6037) ss_cold's peak lay at −4.0 dBFS and gave 69.5 dB.

Three other targets were fitted and run in the model alone (`build/venv/bin/python3 model/loop3_fit.py --h-inf H --write build/attempts/loop_H.txt`, then `model/model3_run.py build/attempts/loop_H.txt --out build/attempts/run_H` and `... --stress-levels=-3.5,-3.0,-2.75,-2.5,-2.25,-2.0` for the longest run at fixed levels, RC −5% and duty 45/55%, reset off; revision 38d6037, 10 to 20 s each). Each is a whole loop: its own fit with ss_cold's op-amp, DAC delay and quantizer pole, as the design's.

| target out-of-band gain | 1.35 | 1.40 (design) | 1.45 | 1.50 |
|---|---|---|---|---|
| fitted R0/Rc, Rc/Rc', R0/Ri2, w | 6.239, 0.5614, 3.551, 0.0809 | 8.546, 0.5484, 4.023, 0.0899 | 11.225, 0.5454, 4.490, 0.0985 | 14.272, 0.5473, 4.953, 0.1067 |
| peak SNDR (dB) at level (dBFS) | 65.32 at −3.0 | 66.61 at −3.0 | 67.62 at −4.0 | 68.66 at −3.5 |
| SFDR at the peak level (dB) | 65.34 | 66.45 | 69.10 | 68.79 |
| SNDR of 480 kHz (dB) | 66.18 | 67.82 | 68.99 | 69.93 |
| out-of-band gain, stressed | 1.444 | 1.515 | 1.587 | 1.659 |
| longest run to the peak level + 1 dB | 14 | 16 | 11 | 14 |
| longest run at −2.5 / −2.25 / −2.0 dBFS, stressed | 12 / 13 / 14 | 12 / 14 / 16 | 13 / 15 / 18 | 14 / 17 / 58 |
| recovery (dB) | −0.04 | −0.12 | +0.03 | −0.10 |

None reaches 70 dB. A higher out-of-band gain buys up to 2.7 dB of SFDR only where its peak falls lower (1.45, at −4.0 dBFS), and it costs the stable range: at 1.45 a record at −2.0 dBFS holds a run of 18, at 1.50 one at −2.0 dBFS runs away (58), against 16 at 1.40 and 14 at 1.35. A lower one (1.35) lengthens the stable range but loses 1.3 dB of peak SNDR, leaving 0.3 dB over the 65 dB row, and 1.1 dB of SFDR. So the design keeps 1.40 (finding 10), and the SFDR row stays open with its best figure, 68.32 dB at tt (66.99 dB at ss_cold, the worst corner; revision 1ca5524). Not tried: NTF zeros away from 387 kHz, which would move the resonator off the calibration's target; dither, which the circuit has no source for.
