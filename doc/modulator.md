# Modulator on transistors

The whole modulator (benches/modulator.sp) converts a -3 dBFS tone at 101.6 kHz through 2 x 200 Ohm after its calibration, for 4300 clocks, with every analog block on transistors and the calibration logic in d_cosim; tools/spectrum.py takes the SNDR in 500 kHz from 4096 bits. The three corners are in the README's results.

## Decisions

A bench where the comparator decides must show its decisions resolved. The crossing and mismatch runs use a copy of the deck (build/crossings/modulator.sp, written by tools/crossings_config.py) that also writes the quantizer's input and decision, and tools/decisions.py reads them: the differential input at each rising clock edge after done, and the decision 0.45 T later, before the DAC takes it.

| figure | meaning |
|---|---|
| decisions | decisions judged |
| decision_overlap_mv | highest input decided 0 less the lowest decided 1; at most 0 when the decisions split the inputs cleanly |
| decisions_mixed | decisions whose input lies in that overlap |
| wrong_sign_max_mv | largest input of a decision against its sign; this includes the comparator's offset |

## Crossings

RESULTS
