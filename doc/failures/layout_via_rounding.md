# A via rounded below its size: open resistor ends

## What failed

After the via stacks were split (via1, then via2 a step further on metal2), LVS of the drawn op-amp (`signoff run signoff/opamp.toml --only drc,lvs`) found both ends of each CMFB sense resistor on nets of their own: "port outp lacks 1 res_high_po end", with unmatched nets at the resistors' bottom contacts. DRC passed.

## Cause

The script snapped each corner of a via's box to the 5 nm grid on its own. Where the centre lay off the grid (the resistor's contact centre, 1.7325 um), the 0.26 um via1 box became 0.255 um tall. Magic writes no cut into a via1 area under 0.26 um, so the GDS had metal1 and metal2 but no via there, and nothing in DRC flags a missing cut.

## Fix

crect snaps the centre first and then adds half the size, so every via keeps its full width; sizes are whole multiples of 10 nm. The opened vias came back and LVS matched.
