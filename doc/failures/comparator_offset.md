# Comparator offset sigma 3.1 mV

## What failed

With an 8/0.5 um input pair, 4/0.15 um latch NMOS and 4/0.15 um latch PMOS, the comparator_offset bench over 10 fixed-seed mismatch samples at tt gave an offset sigma of 3.11 mV against 3 mV (samples from -5.5 to +4.9 mV).

## Cause

The kit's nfet_01v8 has a threshold mismatch of 3.36 mV um, so the pair alone gave 2.4 mV. The latch NMOS (0.6 um2, 6.1 mV um for the pair of them after the square root of two) and PMOS (5.86 mV um) added the rest, divided only by the small gain that the pair builds up before the latch takes over.

## Fix

The pair went to 12/0.5 um (1.9 mV), the latch NMOS to 6/0.2 um and the latch PMOS to 4/0.2 um. The input capacitance rose from 11 fF to 15 fF and the decision time at ss_cold from 1.43 to 1.70 ns at 1 mV. The same 10 samples now give 2.36 mV.
