# The comparator offset bench does not run at a finer step

## What failed

To see whether the comparator offset bench's 20 ps step settles its figures, copies of the bench were run at tt with a finer step, `.tran 10p 5790n` and `.tran 20p 5790n 0 10p` (`signoff sim signoff/sdm.toml comparator_offset --corner tt --samples 0`, revision 80b28e0). Both stopped at 51.9 ns, the end of the first falling clock ramp, with ngspice's "Timestep too small" on the clock source's branch. At 50 ps and 100 ps the input capacitance read 12.3 and 10.7 fF against 15.0 fF at 20 ps. At 100 ps the 10 mismatch samples' memories spread from -0.21 to +0.17 mV, against -0.08 to +0.04 mV at 20 ps.

## Cause

Not found. The deck runs Gear integration with a fixed 20 ps step, and the failure comes at the clock source's own ramp; whether it is the breakpoint handling at that step or the circuit was not looked into.

## Fix

None yet. The bench keeps its 20 ps step. The input capacitance figure (15.0 fF at tt) is therefore not shown to have settled, against its row's 30 fF. Both the thresholds and the memory move at coarser steps, so no lighter deck was kept for the mismatch samples (doc/ci_time.md, The comparator's offset bench: its step kept).
