# sdm3: the third-order loop and its model

The third-order variant sdm3 puts an integrator (op-amp #2) ahead of sdm's CXX resonator (architecture, Third-order variant). This document gives its loop: the target NTF, the fit of the loop's coefficients, the element values with their reasons and the out-of-band gain of the real loop. The real-number model of the loop and its bench follow in their own sections.

## Loop

The target is pydsm's `synthesizeNTF(3, 32, 1, 1.40, 0)`: one zero at DC, a pair at ±387.30 kHz (√(3/5) · 500 kHz), and Butterworth poles of radius 0.8435, 0.8435 and 0.7150 at an out-of-band gain of 1.40, which leaves room for the real loop to add to it (design review, finding 10).

```
 inp/inn --Rin1--+--[ integrator: opamp #2, Cint ]--+--Rc (from outn)--------+--[ CXX resonator, f0 ]--+--Rq--> comparator --> dac
 dacn    --Rd1--/                                   \--Rc'-Cc' (from outp)--/   dacn --Ri2             dac out --Rb (bypass)
```

The half-circuit's state equations are in model/loop3_model.py, beside sdm's. With ideal op-amps the loop filter from the DAC to the resonator's output y is

    o1 = wI (d - kin u)/s,                       wI = 1/(Rd1 Cint),  kin = Rd1/Rin1
    y  = (R0/Rc) Hc(s) o1 + (R0/Ri2) (1 + s/wx)/(1 + s²/w0²) d,   wx = √3 w0
    Hc(s) = (1 + s/wx)(1 + (1 − ρ) s/wp) / ((1 + s/wp)(1 + s²/w0²)),  ρ = Rc/Rc',  wp = 1/(Rc' Cc')

and the quantizer sees −kq (y + w d), w = Rq/Rb. Every DAC path has the sign of an integrator: the integrator inverts, and its outn feeds side a's virtual ground through Rc, so that the integrator's path reaches y with the sign of the resonator's own DAC path. With wp = wx the branch Rc'–Cc' from the integrator's outp into the same virtual ground cancels the resonator's intrinsic zero at wx and leaves one at wx/(1 − ρ) (finding 9).

A single-bit quantizer takes no notice of the loop's scale, so the design is the normalised loop of the NTF (quantizer gain 1) scaled by 0.25 at the quantizer input (model/loop3_model.py, LOOP_SCALE): the resonator's output then swings about 0.19 V per side at −3.5 dBFS (model, design fit), Rc and Rc' load each integrator output with 14 kΩ, and the DAC's load stays near sdm's. The model's out-of-band gain is taken at the normalised quantizer gain 1/(0.25 kq).

## Fit

model/loop3_fit.py matches the loop's sampled pulse response (minus the quantizer input at the edges after a bit of 1, exact: the NRZ pulse through the state equations' transitions, as sdm's noise_transfer samples sdm's loop) to the impulse response of the target loop filter 1/NTF − 1 over its first 24 edges, by least squares over four coefficients: R0/Rc, Rc/Rc', R0/Ri2 and the bypass weight. Fixed before the fit: Rd1 = Rin1, Cint (from the integrator's swing) and the pole of Rc'–Cc' at the resonator's intrinsic zero √3 f0.

| fit | DAC delay | op-amps | quantizer pole | residual (rms, of the target's rms) | R0/Rc | Rc/Rc' | R0/Ri2 | w |
|---|---|---|---|---|---|---|---|---|
| ideal loop | T/2 | 180 dB, 10 THz | none | 7.8e-9 | 8.242 | 0.5327 | 3.773 | 0.07719 |
| design | T/2 + 0.402 ns | 84.75 dB, 95.09 MHz | 0.47 ns | 1.6e-4 | 8.534 | 0.5509 | 4.022 | 0.08983 |

The ideal fit is exact: its residual goes as one over the op-amps' gain-bandwidth (7.7e-8 at 1 THz). The design fit takes the DAC's clock-to-output delay, the one-pole op-amp and the quantizer node's pole that sdm's model bench fits at ss_cold (`signoff sim signoff/sdm.toml model --corner ss_cold` at revision 8f33d5a: A0 17283, GBW 95.09 MHz, DAC delay 16.027 ns, quantizer pole 0.471 ns), with the passive f0 set so that the loaded resonance lies at 387.30 kHz (399.03 kHz). That GBW is the one-pole op-amp that gives the transistor loop filter's response to 30 MHz; the loaded unity-gain frequency of the stability bench, 216 MHz at ss_cold, is shown in the next table as the other bound. Rc/Rc' comes out at 0.551, the 0.56 of finding 9: the integrator's path keeps a zero at wx/(1 − ρ) = 1.54 MHz.

The DAC's path into the resonator keeps the intrinsic zero. Fitted with a cross-coupled Rx2–Cx2 branch of the DAC as well (pole at wx, Rc/Rc' held at 0.56), the branch came out at Ri2/Rx2 = 0.061 for the ideal loop and 0.016 for the design, that is Rx2 = 2.8 MΩ (8.8 mm of res_high_po) and Cx2 = 83 fF, a bank whose switches would lie under the kit's minimum width; without it and with Rc/Rc' free, the fit is as exact and the design's out-of-band gain is the same (1.4020 against 1.4025). sdm3 has no Rx2–Cx2.

Out-of-band gain (largest |NTF| to 16 MHz at the normalised quantizer gain) of the design fit, from the same run:

| loop | out-of-band gain |
|---|---|
| design: DAC T/2 + 0.402 ns, op-amps of ss_cold, quantizer pole 0.47 ns | 1.402 |
| the same, RC −5% | 1.451 |
| the same, RC +5% | 1.405 |
| clock duty 45% (DAC edge at 0.45 T + 0.402 ns) | 1.466 |
| clock duty 55% | 1.448 |
| RC −5% and duty 45% | 1.459 |
| RC −5% and duty 55% | 1.515 |
| op-amps at the 216 MHz loaded pole | 1.428 |
| ideal op-amps, DAC at T/2, no quantizer pole | 1.502 |

The real loop stays at about 1.45 with RC −5% or one duty error alone, and reaches 1.52 with both at their limits; whether it stays stable there is the model bench's stable-range row (quoted from 2^18-clock runs at RC −5%, duty 45/55% and the slow op-amp). A faster op-amp raises the gain (1.43 at 216 MHz, 1.50 with ideal ones), so ff_hot's op-amp, not ss_cold's, is the one to watch.

Run: `build/venv/bin/python3 model/loop3_fit.py --write model/sdm3_loop.txt` (about 2 s), which writes the fitted loop as a parameter file of the model and these element values; the file says that it is generated.

## Element values

At code 12 of the trim banks and the kit's nominal res_high_po (sheet 317.39 Ω/sq over l + 0.247 µm, two heads of 345.83 Ω/sq; model/loop3_fit.py, resistance). Every capacitor is a trim_bank on the one code of the calibration, and every resistor res_high_po of sdm's widths, so the integrator, the resonator and the Rc'–Cc' pole move together with the code.

| element | value | netlist | set by |
|---|---|---|---|
| Rin1, Rd1 | 24.46 kΩ per side | res_high_po w=1 l=75.79 | input noise as sdm's Rin; equal, so the in-band gain is 1 |
| Cint | 8.91 pF per side | trim_bank s=3.5 wb=57.02 lb=57.02 | integrator swing 0.28 V per side at −3.5 dBFS and 480 kHz, 0.25 V at 80 kHz (model, design fit) |
| R2, R3 | 90.59 kΩ | res_high_po w=1 l=283.94 (0.740 of sdm's 383.7) | f0 = 387 kHz from sdm's code, the GBW pull and the switches' load taken out (architecture) |
| C1, C2, C3 | 2.546 pF | trim_bank, as sdm | sdm's banks |
| Rc | 21.23 kΩ | res_high_po w=1 l=65.63 | R0/Rc = 8.534 (fit) |
| Rc' | 38.54 kΩ | res_high_po w=1 l=120.12 | Rc/Rc' = 0.5509 (fit) |
| Cc' | 5.98 pF | trim_bank s=2.35 wb=46.70 lb=46.70 | Rc'Cc' = 1/(2π √3 f0), 1/(2π · 690 kHz) |
| Ri2 | 45.04 kΩ | res_high_po w=1 l=140.59 | R0/Ri2 = 4.022 (fit) |
| Rq | 9.78 kΩ | res_high_po w=1 l=29.6 | as sdm |
| Rb | 108.9 kΩ | res_high_po w=0.35 l=110.91 | w = Rq/Rb = 0.0898 (fit) |

R0 = R2 + R3 = 181.2 kΩ and C = √3/2 · 2.546 pF give a passive f0 of 398.4 kHz at code 12; the fit asks for 399.0 kHz at ss_cold's op-amp, which the calibration's code sets. The lengths of Rc, Rc', Ri2 and Rb come from the ohms through the same formula, heads included.
