# The sdm3 loop filter's AC deck: a shared reset node and DC paths to nowhere

## What failed

The first runs of the sdm3 model bench (`signoff sim signoff/sdm3.toml model3 --corner tt`) stopped in the loop filter's AC deck with "Transient op failed, timestep too small" and a singular matrix at vreset#branch; the calibration3 bench, whose deck the model bench shares, stopped the same way. With the first fault corrected, the operating point converged, but the fit of the model to the AC missed by 19% rms: below 20 kHz the transistor loop filter lagged the model by up to 60 degrees.

## Cause

Two faults in the deck's lines for sdm3's loop filter (calibration3's LOOP3). The bench source of the loop filter's reset line sat on node rsts, which the calibration body already drives with the logic's reset source: two voltage sources in parallel. The 1 GOhm resistors that give the integrator a DC path named its virtual grounds xloop.xnet.via and xloop.xnet.vib; ngspice names the ports of xnet after the parent's nodes, xloop.via and xloop.vib, so both resistors ended on new nodes of their own and the integrator had no DC path but the switches' leakage.

## Fix

The model bench (model/bench3.py, DECK_FIXES) puts the reset line's source on a node of its own and the resistors on xloop.via and xloop.vib, and fails if the deck names any node inside xnet (tests/test_bench3.py). With both corrected the operating point converges and the integrator's outputs sit at 0.920 V with 20 mV across each resistor. The 60-degree lag stayed: it is the loop filter's (sdm3 loop and model, Model bench), which the model now fits with a conductance across Cint of either sign. calibration3's own deck is the circuit's, and keeps its lines.
