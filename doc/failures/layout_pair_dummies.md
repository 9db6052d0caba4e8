# Input-pair dummies that LVS does not drop

## What failed

With the pair drawn as one diffusion with a dummy finger at each end, LVS (`signoff run signoff/opamp.toml --only drc,lvs`) counted six nfet_01v8_lvt in the layout against four in the schematic, and vss with two more bodies and gates than the schematic gives it.

## Cause

A dummy shares its inner end with the pair's outer source (tail), and its outer end was tied to the tail too: gate at vss, both ends on the tail. LVS kept such a finger as a device of its own and did not drop it as a dummy.

## Fix

The schematic (cells/opamp.spice) carries the two dummies, xmd1 and xmd2, as drawn: 5/1 um nfet_01v8_lvt, gate at vss, both ends on the tail, with their junctions. They add a little capacitance to the tail, in the schematic and the extraction alike.
