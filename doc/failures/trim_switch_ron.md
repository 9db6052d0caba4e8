# Trim switches too narrow for the 0.27 ns Ron*C bar

## What failed

The trim_bank bench (`signoff sim signoff/sdm.toml trim_bank --corner CORNER`, schematic) measures each weight's series branch at 100 MHz with the switch at vcm and its gate at vdd. With 0.5 um of nfet_03v3_nvt (L = 0.5 um) per unit of 56.5 fF, the largest Ron*C came out as:

| corner | ron_w0_ohm | ron_c_ns |
|---|---|---|
| tt | 5625 | 0.318 |
| ss_cold | 5599 | 0.366 |
| ff_hot | 5402 | 0.264 |

The bar is 0.27 ns at ss_cold (design review, finding 4). A DC operating point of the bare switch at the same bias gives the same 5.6 kOhm, so the figure is the switch and not the measurement.

## Cause

The cell was sized for 0.23 ns from a hand estimate of the native device's resistance. With both terminals at 0.9 V the body effect lifts the native threshold, and the switch sees about 0.8 V of gate drive at 1.7 V; its resistance is then about 2.8 kOhm per um of width, and the MIM at ss_cold is 15% above nominal.

## Fix

Ron scales as 1/W at fixed L. A copy of the bank with 0.75 um per unit (s = 1), run through the same bench at ss_cold, gave ron_w0_ohm = 3690 and ron_c_ns = 0.241, 11% under the bar; the charged-from-0 V errors stayed under 0.01%. The trim_bank cell is to be widened to 0.75 um per unit, with its junction areas, and the trim_bank bench rerun at every corner. Until then the row trim_switch_ron_c is missed at ss_cold and tt.
