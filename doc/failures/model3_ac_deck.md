# The sdm3 loop filter's AC deck: a shared reset node, DC paths to nowhere, and a DC path in the band

## What failed

The first runs of the sdm3 model bench (`signoff sim signoff/sdm3.toml model3 --corner tt`) stopped in the loop filter's AC deck with "Transient op failed, timestep too small" and a singular matrix at vreset#branch; the calibration3 bench, whose deck the model bench shares, stopped the same way. With that corrected, the operating point converged, but the fit of the model to the AC missed by 11 to 19% rms, most of it below 20 kHz.

## Cause

Three faults in the deck's lines for sdm3's loop filter (calibration3's LOOP3). The bench source of the loop filter's reset line sat on node rsts, which the calibration body already drives with the logic's reset source: two voltage sources in parallel. The 1 GOhm resistors that give the integrator a DC path named its virtual grounds xloop.xnet.via and xloop.xnet.vib; ngspice names the ports of xnet after the parent's nodes, xloop.via and xloop.vib, so both resistors ended on new nodes of their own and the integrator had no DC path but the switches' leakage. The circuit's corrected deck then put 100 kOhm across each Cint, which keeps the integrator in its range under mismatch but puts a pole at 179 kHz into the integrator's response, inside the band that the model's fit reads. (Most of the fit's miss below 20 kHz was none of these: it is a positive feedback around the integrator through the DAC's output resistance, which the deck's 250 Ω a side in place of the DAC overstated; design failure note, sdm3's integrator: a positive feedback through the DAC's output resistance.)

## Fix

The circuit's deck gives the reset line's source a node of its own and puts its DC paths on xloop.via and xloop.vib. The model bench (model/bench3.py, ac_deck) takes that deck with the two DC paths made 1 GOhm again, which puts the integrator's pole at 18 Hz, far below the 1 kHz where the fit starts; it runs no mismatch samples, and a railed integrator would leave a dead response that the fit's 2% limit rejects. Inductors of 1 GH in their place let the operating point settle in another DC state of the loop filter, with both op-amps' outputs near 40 mV and 4 mV and the resonator's virtual grounds at 0.29 V (tt), and the AC was dead; that state is the circuit's to rule out at start-up. The bench fails when the deck holds other than two such paths, names a node inside xnet, or drives rsts with any source but the calibration's reset (tests/test_bench3.py). Since revision f9764a6 the model bench's deck also drives the DAC's outputs through the DAC cell's own switches in place of the 250 Ω (the note above), which moved the fitted leak across Cint from −14.3 to −5.9 kHz at tt (`signoff sim signoff/sdm3.toml model3 --corner tt` at f3779f9 and at f9764a6).
