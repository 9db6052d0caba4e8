# Overload reset switches that held the loop filter at ground

## What failed

The first reset switch of sdm3 was the trim banks' native 3.3 V NMOS (nfet_03v3_nvt, 4/0.5 um), gate at vss when open. The operating point of sdm3's stability bench (`signoff sim signoff/sdm3.toml stability3 --corner tt`, schematic switches, extracted op-amps) put both op-amps' outputs at 17 mV and 8 mV, the integrator's virtual grounds at 0.44 V and the resonator's at 43 mV, with the CMFB nets at the rail: no loop gain, and every margin failed to measure.

## Cause

The native device's threshold sits near 0 V without body effect. With its source near ground it conducts at vgs = 0: 21 uA at 0.1 V across it (tt, 4/0.5 um; 5.6 uA at l = 0.6), about 5 kOhm. Near vcm, with 0.9 V of source-to-body voltage, it is off (1 pA). So the loop filter had a second stable state: the op-amps' outputs at ground, each switch on from output to virtual ground, the virtual grounds pulled below the input pairs' range and the pairs starved, which keeps the outputs at ground. A supply ramp starts every node near ground (no ramp was simulated with this switch).

## Fix

The switch is a transmission gate of 1.8 V LVT devices (cells/reset_switch.spice), driven by rst and its complement rstb, both off at vgs = 0 near ground and at -0.9 V near vcm. The same operating point then gave outputs at vcm and phase margins of 59.1 and 69.2 degrees at tt. Sized for Ron * Cint under 12.5 ns at ss_cold (8/0.15 and 16/0.35 um: 1.06 kOhm, 9.4 ns); its open load on a midpoint is 8.3 fF at ss_cold, within the 12.7 fF of the calibration budget's share (`signoff sim signoff/sdm3.toml reset_switch` at each corner). The C2 switches were dropped: with C1 and C3 shorted and the op-amp in unity gain, C2 holds no charge, and each midpoint then carries only one switch.
