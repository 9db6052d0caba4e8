# Calibration one code off: replica resistor and base

## What failed

The calibration bench (schematic, with the op-amp, bias and comparator cells) printed where the replica reaches vth in units of the trim code (replica_code, fitted from the five trial decisions) and where the loop meets 288.7 kHz (ideal_code, from the resonances at the code found and its neighbour). The search rounds to the nearest code when the first lies half a step above the second. Two faults stacked:

| replica | corner | code | f0_error_pct | nearest_code_error | replica_offset_lsb |
|---|---|---|---|---|---|
| R units of 390 um, base 1750 fF | tt | 11 | -0.32 | 0 | 1.12 |
| | ss_cold | 3 | -1.56 | 1 | 1.22 |
| | ff_hot | 24 | -1.48 | 1 | 0.91 |
| R units of 383.7 um, base 1750 fF | tt | 12 | -2.47 | 1 | 1.86 |
| | ss_cold | 4 | -4.07 | 1 | 1.84 |
| | ff_hot | 25 | -3.10 | 1 | 1.93 |

## Cause

- The replica's two resistors were 390 um long, 1.6% more than the loop's R2/R3 unit (383.7 um), so R_rep was 255 kOhm against R0 = 250 kOhm and the replica asked for 1.6% less capacitance.
- The base took off the replica node's own load (estimated at 90 fF) but none of the loop's own excess at its virtual grounds. The loop meets 288.7 kHz at code 10.85 instead of 12 at tt, because finite GBW and the network's parasitics add about 56 fF to C1. Both loads have the same sign, so one cancels most of the other. The long resistor hid this in the first set of runs.

## Fix

- The replica uses the loop's unit (w = 1, l = 383.7 um), and each divider unit is a sixteenth of it.
- The base is 1821 fF (plate 30.03 um): the loop's 1868 fF, less half a unit (28 fF), less the replica node's load (74 fF with the comparator cell as placed, fitted from the tt search), plus the loop's excess (56 fF). The offset is then 0.50 at tt, 0.47 at ss_cold and 0.48 at ff_hot, with nearest_code_error = 0 at each (`signoff sim signoff/sdm.toml calibration --corner C`, schematic).

The offset stays within 0.04 step of its tt value over the corners, so the excess scales with the MIM unit. A base corrects that at every code, whereas one unit of the 37/68 tap moves f0 by 4% and its correction grows with the code, so the tap stays at 37/68.
