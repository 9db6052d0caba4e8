# The power table's quantizer and DAC currents move with the transient's step

## What failed

sdm3's tone bench at tt (`signoff sim signoff/sdm3.toml modulator3 --corner tt --samples 0 -j 1` in copies of revision 80b28e0 that differ only in the setting and the tone's phase) gave the quantizer's supply current as 9.63 to 9.64 uA at the bench's xtrtol of 1, 10.22 uA at xtrtol 2 and 9.11 to 9.12 uA at the finest setting (xtrtol 1, reltol 1e-4, no device bypass), and the loop DAC's current from vdd as 9.51 to 9.55, 10.03 to 10.11 and 9.12 to 9.19 uA. These are lines of the datasheet's power table. The power row moved by under 0.03% (3.0034 to 3.0041 mW), and no decision went wrong at any setting.

## Cause

Both currents are the charge of fast edges, the StrongARM's regeneration and reset and the DAC's retiming flip-flops. The truncation-error control integrates those edges coarsely enough at xtrtol 1 and 2 to add charge, and more at 2 than at 1. At the same settings at tt, xtrtol 2 also read the SNDR 3.6 dB lower than xtrtol 1, on the mean of three phases (doc/ci_time.md, Closing sdm3).

## Fix

None to the circuit. sdm3's benches keep xtrtol 1, and the datasheet's power section now says that its quantizer and DAC lines read about 5% high in sdm3 and, at sdm's xtrtol of 2, about 11% high in sdm. The table's figures stay as the benches print them. sdm's bench was not run at a finer setting for these currents, and no row bounds them.
