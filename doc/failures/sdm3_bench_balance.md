# sdm3's stability and noise benches railed under mismatch

## What failed

Over 10 fixed-seed mismatch samples at tt (`signoff sim signoff/sdm3.toml stability3 --corner tt --samples 10 -j 1`, and the same for noise3, revision 376758a), the stability bench printed integrator output offsets from -1291 to +1382 mV and resonator output offsets of -+1763 mV, and gave no figure at all for op-amp #1 in some samples; the noise bench printed resonator output offsets of -+1764 mV and up to 17873 uV of input noise. The nominal runs balanced to under 0.0001 mV.

## Cause

The integrator has no DC path of its own; in the modulator the loop closes it, and the bitstream's duty sets the DAC's average so that the quantizer sees no mean, whatever the op-amps' offsets. Both benches idled the DAC at mid-scale and put 10 MOhm across each Cint, a DC gain of 400 from Rin1: an op-amp offset of a few millivolts railed the integrator, and the resonator's DC gain of 8.5 from the integrator's output railed it too. The nominal runs balanced only by their symmetry. A search of the input DC that balances the resonator alone did not mend it: at a gain of 3400 from that DC to the resonator's output, operating points near the balance jumped between the balanced solution and a railed one.

## Fix

Both benches put 245 kOhm across each Cint (bench only, a DC gain of 10, pole at 73 kHz; noiseless in the noise bench), and benches/balance3.inc sets a differential DC into the integrator (the stability bench through the DAC's 250 Ohm switch models, the noise bench at its input, as the DAC's average does through Rd1) by bisection on the sign of the resonator's output, stopping within 1 mV; a DAC range with no sign change stops the run. At ss_cold the noise bench's DAC, both outputs on an NMOS switch at vcm, barely holds its outputs and the operating point has a railed solution beside the balanced one, so that bench starts the solver from vcm on the loop's nodes. The 10 samples then balance (revision 9b1db7a): resonator output offsets from -0.99 to +0.81 mV (stability) and from -0.65 to +0.53 mV (noise), integrator output offsets from -4.86 to +2.22 mV and from -2.43 to +1.54 mV; the nominal figures at tt move by under 0.2 degrees and 0.1 uV (sdm3: the circuit and its transistor runs, Mismatch and crossings).
