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

## Fix

In the circuit (levels/loopfilter3.spice and the DAC, not changed here): keep the bypass current out of the integrator's DAC node, for example with Rb (and Ri2) on a switch pair of their own driven by the same flop, so that Rd1's node carries only its own current; or Rd1 on a switch pair of its own. A lower DAC resistance alone would need under about 27 Ω a side, five times the switches' width.

In the model bench (model/bench3.py, ac_deck): the AC deck drove the DAC outputs through calibration's 250 Ω a side, which made the fit read +11 kHz where the modulator's DAC gives about +4 kHz. The deck now holds the DAC cell's own switches: on each side the PMOS and the NMOS in series at twice the cell's width (for either bit the differential loop sees one of each), at the on state's Vgs and Vbs moved to vcm, behind the modulator bench's 5 Ω. The fit's leak term then stands for the DAC node's feedback as the modulator has it (the sdm3 loop and model document, Model bench and Results).
