# The input pair's headroom lost on the extraction

## What failed

The stability bench read opamp_pair_headroom from device probes, @m.xop.xm1.msky130_fd_pr__nfet_01v8_lvt[vds] and [vdsat]. On the extracted op-amp the devices are numbered by Magic (X0, X1, ...), split into fingers, and xm1 does not exist: the row would have had no value at any corner once the op-amp's layout key was set in signoff/sdm.toml.

## Fix

The layout labels x1n, x1p and tail in its top cell, so Vds of each half is a difference of node voltages. Vdsat comes from a copy of each half (same model, w = 120, l = 1, nf = 24) on nodes of its own in the bench, whose gate, drain and source ngspice holds at the pair's voltages after the operating point (alter, then a second op at the end of the run). On the schematic at tt the two ways agree within 0.2 mV (0.65784 V against 0.65771 V from the devices). On the extraction (`signoff sim signoff/sdm.toml stability --corner C`) the row reads 0.67, 0.50 and 0.81 V at tt, ss_cold and ff_hot.

Under mismatch sampling the copies draw their own threshold offsets; for a device of 120/1 um we estimate that at about half a millivolt (one sigma) of Vdsat, against a margin of 0.4 V or more over the 0.1 V bar. No mismatch run has been made with the copies.
