# Gate contacts at both ends: one strap over every terminal

## What failed

The first placed layout failed LVS with every port shorted to the substrate's net, and DRC with thousands of metal1 and local-interconnect spacing errors in the PMOS row (`signoff run signoff/opamp.toml --only drc,lvs`).

## Cause

Two faults together. The generator's defaults put poly contact heads at both ends of each gate (topc and botc at 1); the script joined "the heads" by the bounding box of all of them, a metal1 sheet over the whole device. And each device was drawn twice into the same scratch cell, once to measure its width with the defaults and once with the heads chosen, so the two drawings overlapped.

## Fix

Each device has heads on the side facing the channel only (topc in the NMOS row, botc in the PMOS row and for the input pair, whose gate lines run below it), and its width is measured in a cell of its own (g_w_NAME). Scratch cells of an earlier run are deleted at the start.
