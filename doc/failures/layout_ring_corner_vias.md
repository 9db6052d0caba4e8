# Tap-ring vias meeting at the ring's corners

## What failed

The first GDS of layout/opamp.tcl drew every device's tap ring with contacts to metal1 on all four sides (the generator's viagt, viagb, viagl and viagr at 100). `signoff run signoff/opamp.toml --only drc,lvs` then found mcon.2 (mcon spacing under 0.19 um) in Magic's rules at two corners of every ring, 185 places in all, and in each generated device alone.

## Cause

Each side's row of mcon runs into the corner square, where the two rows meet closer than 0.19 um.

## Fix

A ring carries metal on the side that faces the channel only (viagt for the NMOS row, viagb for the PMOS row and the resistors); the input pair's ring keeps its bottom side too, where its dummies' gates tie to vss. Every other side stays local interconnect. Sources on the body's net reach the ring on metal2.
