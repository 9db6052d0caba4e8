# sdm3's integrator: a positive feedback through the DAC's output resistance

## What failed

The sdm3 model bench's fit to the transistor loop filter's AC needed a negative conductance across Cint (integrator_leak_hz −14.3 kHz at tt) and gave both op-amps 54 dB: below 20 kHz the loop filter's |y/d| levelled off near 540 and lagged an integrator's by about 85° at 1 kHz, the response of an integrator with a real pole in the right half plane.

## Cause

The DAC's outputs dacp and dacn feed three branches of the loop filter: Rd1 into the integrator's virtual ground, Ri2 into the resonator's and the bypass Rb into the quantizer node. The bypass carries a current from the resonator's output (through Rq and Rb, 118.6 kΩ) into the DAC's output, whose resistance turns it into a voltage, and Rd1 passes that voltage on to the integrator. Around the loop (integrator output o1, through R0/Rc to the resonator's output y, through the Rq–Rb divider onto the DAC's resistance Rdac, through Rd1 back into the integrator) the sign is positive. An integrator without a DC path of its own turns any positive feedback κ into a real pole at +κ fI (fI = 1/(2π Rd1 Cint), 709 kHz at tt), less the finite gain's 2 fI/A:

    κ = (R0/Rc) · Rdac / (Rq + Rb + Rdac),   pole ≈ fI (κ − 2/A)

With the bench's 250 Ω a side (the calibration deck's stand-in for the DAC), κ = 8.47 · 250/118.8 k = 0.0178: +12.6 kHz, less 1.3 kHz for A = 1083, +11.3 kHz by hand. The pole went down as Rc went up because κ goes as R0/Rc, not because of the load on op-amp #2.

## Evidence

Diagnosis copies of the model bench's AC deck (the deck of `signoff sim signoff/sdm3.toml model3 --corner tt` at revision f3779f9: op-amps extracted, the other cells schematics, code 11), one change each, run with ngspice at tt. The integrator's pole is read from o1 = v(intp) − v(intn) driven from the DAC: fI/|o1| at 100 Hz, its sign from the phase there (about 180° away from the high-frequency integrator's for a pole in the right half plane, about 4° for one in the left).

| deck | integrator's pole |
|---|---|
| as the bench: DAC 250 Ω a side, 1 GΩ across Cint | +11.05 kHz |
| 10 MΩ across Cint | +9.28 kHz |
| DAC 178 / 140 / 110 / 79 Ω a side | +7.53 / +5.66 / +4.17 / +2.62 kHz |
| DAC 1 mΩ a side | −1.35 kHz |
| bypass resistors Rb removed | −1.33 kHz |
| Rc and Rc'–Cc' removed (op-amp #2 unloaded) | −0.78 kHz |
| Rc and Rc' at 2.3 times their length | +4.45 kHz |
| the DAC's own switches (below) | +4.14 kHz |

The pole moves linearly with the DAC's resistance (0.050 kHz an ohm) and crosses zero near 27 Ω a side; without Rb, or with an ideal DAC, the integrator is a plain one with its finite-gain pole. The 1 GΩ across Cint is not the cause (10 MΩ leaves the pole at +9.3 kHz).

The operating point is clean: every node of both op-amps' inputs and outputs lies within 22 mV of vcm (via and vib 0.9001 V, intp and intn 0.9201 V, vga and vgb 0.9143 V, outp and outn 0.9218 V), the first stages' outputs at 1.069 V in both op-amps. The open-loop gains in place, from the same AC at 100 Hz: op-amp #2 (intp − intn)/(vib − via) = 1083 (60.7 dB) at 0°, 1892 (65.5 dB) without Rc and Rc'–Cc'; op-amp #1 (outp − outn)/(vgb − vga) = 1544 (63.8 dB). Neither op-amp shows the fit's 54.2 dB, and neither gain has the wrong sign.

In the modulator each DAC output sits on vrefp (1.4 V) through its PMOS switch for one bit and on vrefn (0.4 V) through its NMOS switch for the other, behind the reference's 5 Ω. At tt the switches measure 135 Ω and 74 Ω on (AC of the single device at its reference, 1 kHz). For either bit the differential loop sees one PMOS and one NMOS, so the loop filter in the modulator has the same feedback with about 110 Ω a side and a pole near +4.1 kHz. Sampled at 32 MHz, that pole puts the NTF's zero at DC 0.0008 outside the unit circle (the op-amps' finite gain alone would put it 0.0003 inside), which by that zero alone moves |NTF| by under 0.03 dB at 60 kHz, the bench's lowest tone (hand estimate). With the loop open, the integrator runs away with a time constant of about 40 µs.

## Fix: built

The bypass has a DAC of its own (revision 1ca5524). levels/sdm3.spice holds a second instance of the dac cell (cells/dac.spice, unchanged), xdacb, on the same dec, decb and clock as the loop's DAC, whose outputs dbp and dbn feed Rb alone; Rd1 and Ri2 stay on dacp and dacn. lf3_network and loopfilter3 (levels/loopfilter3.spice) take dbp and dbn as pins, with 15 fF of estimated wire each as dacp and dacn; the second cell's unused bit carries the modulator bench's pin load on out, and dec and decb an estimated wire to both cells. The only path left from the bypass current to Rd1's node is the reference pins' resistance, which both DACs share: in the modulator bench's 5 Ohm, κ = 8.47 · 5/118.6 k = 0.00036, +0.25 kHz at the integrator (hand estimate). Ri2's far end is a virtual ground, so it carries no current from y; but with Rb on dacp and dacn the bypass current's voltage on the DAC node reached the resonator's virtual ground through Ri2 too, and that is gone as well.

The decks that drive the loop filter's DAC nodes (benches/stability3.sp, benches/noise3.sp, benches/calibration3.py and the model bench's AC deck, model/bench3.py) drive dbp and dbn on their own: stability3 and calibration3 through a 250 Ohm of their own, noise3 with a second dac cell, and the model bench's AC deck through a second pair of the DAC cell's switches on the same reference node, so that its fit reads the circuit as it runs. That deck had already replaced calibration's 250 Ohm a side by the DAC's own switches (revision f9764a6), since the 250 Ohm made the fit read +11 kHz where the modulator's DAC gives about +4 kHz.

Runs on revision 1ca5524, each `signoff sim signoff/sdm3.toml BENCH --corner C`:

| run | Rb on the loop's DAC | Rb on its own DAC |
|---|---|---|
| model3 tt: integrator_leak_hz, A0 (integrator's net pole) | −5.89 kHz, 59.0 dB (+4.2 kHz) | +0.33 kHz, 65.8 dB (−1.10 kHz) |
| model3 ss_cold | −6.34 kHz, 60.2 dB (+4.8 kHz) | +0.66 kHz, 69.9 dB (−1.15 kHz) |
| model3 ff_hot | −5.85 kHz, 57.2 dB (+3.8 kHz) | +0.12 kHz, 61.9 dB (−1.32 kHz) |
| model3 longest run to the peak level + 1 dB, tt / ss_cold / ff_hot | 16 / 14 / 15 | 13 / 14 / 13 |
| model3 SFDR (dB), tt / ss_cold / ff_hot | 66.42 / 67.91 / 66.48 | 68.32 / 66.99 / 67.52 |
| model3 out-of-band gain, tt / ss_cold / ff_hot | 1.469 / 1.464 / 1.467 | 1.479 / 1.474 / 1.474 |
| stability3 ff_hot: op-amp #2 differential PM | 56.10 deg | 56.10 deg |
| noise3 tt: input-referred noise | 35.21 uV | 38.75 uV |
| calibration3 tt (no mismatch): code, f0 | 11, 389.33 kHz | 11, 390.88 kHz |
| modulator3 tt: SNDR, longest run, power | 65.73 dB, 4, 2.99 mW | 65.85 dB, 5, 3.01 mW |
| modulator3 tt: ovl pulses in the burst / in the tone, decisions against an input beyond 2 mV, inconsistent | 4 / 0, 0, 8 of 2610 | 4 / 0, 0, 4 of 2610 |

The integrator's net pole now lies in the left half plane at every corner; at tt it is the hand estimate's −1.10 kHz (the finite gain's −1.35 kHz plus the shared reference's +0.25 kHz). The before column is revision f9764a6 for the model bench (the deck's DAC on its own switches) and 6505f9c for the others (sdm3: the circuit and its transistor runs). The noise figure's move is in ngspice's integrated total, not in the input-referred spectrum, which agrees within 0.01% with Rb back on dacp and dacn (sdm3: the circuit and its transistor runs, Input-referred noise).

Not run on revision 1ca5524: stability3, noise3 and calibration3 at the other corners, calibration3's mismatch samples, and the modulator at ss_cold and ff_hot.
