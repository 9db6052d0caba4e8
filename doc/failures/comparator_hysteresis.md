# Comparator held its last decision against 1 mV

## What failed

The first comparator bench at tt started from q = 0 after a -100 mV decision and then applied +1 mV. The comparator kept q = 0, and the +1 mV and -1 mV decisions came out one 10 mV step late (delay_ns read 63 ns, the time to the next changed decision). No mismatch was drawn, so this was a systematic hysteresis of more than 1 mV.

## Cause

The NAND SR latch hung directly on latch_p and latch_n, with the latch-node NMOS at the top of each stack. The NAND whose output is low carries a channel under that NMOS and a Miller path to its output, the other NAND carries neither, so the load on the two latch nodes followed the last decision. The side that had lost the last time was the slower one to fall.

Moving the latch-node NMOS to the bottom of each stack removed the channel term. The 1 mV decisions were then right (1.05 ns at tt), but the offset bench still found the upward and downward thresholds at +0.44 and -0.44 mV on 0.2 mV steps, a memory of 0.33 mV against 0.5 mV.

## Fix

Two minimum inverters per side now sit between the latch nodes and the NAND SR latch, so both latch nodes see the same inverter input whatever the SR latch holds. The memory is within one ramp step of zero (-0.07 mV at tt on 0.2 mV steps), and the decision time at tt did not grow (1.05 ns before, 1.04 ns after, with the first input pair).
