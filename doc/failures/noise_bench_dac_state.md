# Noise bench read the op-amp at a rail

## What failed

The first noise bench held the DAC at d = 1 with its clock low and the input at 0 V. It printed 2.55 mV at tt. With the input moved to +full scale to balance the DAC, it printed 394 mV.

## Cause

The resonator has a DC gain of R0/Ri = 10, so a DAC held at full scale with no balancing input drives the op-amp to a rail, where its gain and the input-referred noise are meaningless. Balancing the input did not help, because at the operating point the DAC's flip-flops hold with their clock low, and which bit they hold is the solver's choice. Node sets were dropped by gmin stepping, and under source stepping the bit still differed between corners and even between the `op` and `.noise` analyses of one run.

## Fix

Both reference pins of the bench's DAC sit at vcm, so the DAC output is mid-scale, its average over a bitstream, whatever bit it holds. The switches still carry their on-resistance noise. The input is at 0 V differential, and the bench prints the op-amp's output offset at the same operating point; the row noise_balance fails the run where that offset exceeds 200 mV. At tt, ss_cold and ff_hot the offset is below 1 uV.
