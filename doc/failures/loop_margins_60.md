# Phase margins under 60 degrees at ff_hot

With the op-amp as drawn up to revision 376758a (Cc on a 29.4 um plate, nulling resistor at l = 7 um, the CMFB's controlled loads and diodes at l = 1 um), four loops had less than 60 degrees at ff_hot, all above their rows' 55: sdm3's integrator (op-amp #2) 56.1 differential and 58.4 CM, sdm3's resonator 59.7 CM, sdm's resonator 58.6 CM; the integrator's differential loop had 59.1 at tt too (extracted op-amp).

## Cause

Differential, integrator: Cint is its feedback, so the feedback factor is near 1 at the crossover, against about 0.4 in the resonator, and the loop crossed at 231 MHz (resonator: 193 MHz). Above 50 MHz the nulling resistor's zero flattens the gain (|T| fell only from 1.9 to 0.78 between 100 and 300 MHz) while the output pole and the pole of Rz with the first stage's node turn the phase by 45 degrees over the same span, so the crossover sat where the phase falls fastest. More capacitance on the integrator's virtual grounds (0.5 to 2 pF) moved the crossover down to 122 MHz but loaded the output through Cint and gave no margin back (54.9 to 56.5 degrees); a second stage of 30 units in place of 25 raised the flat gain and lost 2.6 degrees.

CM, both op-amps: the cmfb net carried the gates of both controlled loads (2 x 12/1 um) and of its diode (8/1 um), about 200 fF against the diode's gm, a pole near the CM crossover of 19 to 20 MHz at ff_hot. The extraction costs the CM loops about 6 degrees against the schematic (58.4 against 64.4 degrees for op-amp #2 at ff_hot).

Diagnosis decks at ff_hot (copies of the stability3 run's deck with the extracted netlist edited, not benches): Rz at l = 6 gave the integrator 60.0 degrees and cost the CM loops 1.6; Cc alone on plates of 30, 31 and 32 um gave 57.4, 59.5 and 61.4 degrees; the CMFB's PMOS at l = 0.5 um, W/L kept, gave the CM loops 5.7 and 6.1 degrees more and cost nothing differential; the CMFB's tail at 6 units with the diodes to match gave 1.8 and 2.4 more; sense capacitors of 10 um gave 3.9 more CM and cost 0.4 to 1.2 differential.

## Fix

Cc on the kit's largest MIM plate (30 um, 1.80 pF in place of 1.75 pF), the nulling resistor at l = 6 um (1.17 kOhm at tt in place of 1.34), and the CMFB's controlled loads and diodes at l = 0.5 um with W/L kept (6/0.5 um in three fingers, diodes 4/0.5 um in two), which quarters the gate area on cmfb. Drawn with cmfb's bus between the quiet pbias and vdd buses, the least margin of the six loops is 62.3 degrees (integrator, differential, ff_hot); the table is in the op-amp's document (Op-amp and bias generator, Phase margins of 60 degrees). It costs 1.2 to 1.7 dB of the op-amp's DC gain under the network's load, from the shorter loads' output resistance.

A first fix, Cc of 2.15 pF in two plates a side (29.4 and 14 um, revision a4ff411), gave 62.3 degrees too, but lowered the op-amp's GBW by 16% (the model bench's fit at tt: 100 MHz, against 118.6 before and 111.4 with the fix), which pulled the loop's f0 down by 0.5%. The calibration's rounding above the ideal code went from 0.576, 0.551 and 0.559 LSB to 0.817, 0.793 and 0.795 LSB at tt, ss_cold and ff_hot, so the nearest-code row would fail wherever the ideal code's fraction lies between 0.2 and 0.5, and f0 after calibration went from -0.52 to -1.04% at tt. It was replaced by the fix (revision e8d39a8), which leaves the rounding at 0.590, 0.575 and 0.545 LSB.

## Runs

`signoff sim signoff/sdm3.toml stability3 --corner C --samples 0` and `signoff sim signoff/sdm.toml stability --corner C` at each corner, and `signoff sim signoff/sdm.toml calibration --corner C --samples 0` for the rounding, on revisions 376758a (before), a4ff411 (two plates) and 77a2d76 (the fix, cmfb's bus moved), extracted op-amp.
