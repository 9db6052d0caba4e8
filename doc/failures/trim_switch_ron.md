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

Ron scales as 1/W at fixed L, so the switches went to 0.75 um per unit (s = 1), junction areas with them. The same bench then gave:

| corner | ron_w0_ohm | ron_c_ns |
|---|---|---|
| tt | 3694 | 0.209 |
| ss_cold | 3690 | 0.241 |
| ff_hot | 3623 | 0.176 |

The replica bank's charged-from-0 V errors stayed under 0.01% at every corner.
