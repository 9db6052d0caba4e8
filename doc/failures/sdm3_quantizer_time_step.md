# sdm3's quantizer decided one small input wrongly at ff_hot

## What failed

The first whole-sdm3 run at ff_hot (`signoff sim signoff/sdm3.toml modulator3 --corner ff_hot`, revision 6505f9c, at the configuration's xtrtol of 2 as sdm's modulator bench runs) decided one input of 2.14 mV against its sign in 2610 decisions: the quantizer_wrong_decisions row failed, while the SNDR (63.80 dB) and every other row held.

## Cause

The transient's step, not the comparator: at xtrtol 2 a StrongARM regeneration at ff_hot gets few time points (Toolchain notes, ngspice; failure note: Quantizer decisions lost to the transient's time step at ff_hot).

## Fix

benches/modulator3.sp sets xtrtol to 1 for its own transient. At tt and ff_hot every decision beyond 2 mV then followed its sign (thresholds -1.21 and +0.49 mV, 8 and 4 inconsistent of 2610), at up to 0.57 s a clock against 0.40 to 0.45; the bench's time-out went from 90 to 120 minutes.
