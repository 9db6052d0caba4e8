# Second stage of standard PMOS left the pair no headroom

The first cut used pfet_01v8 in the second stage. Its threshold is near 1 V at tt, so the first-stage output sat at 0.71 V at tt and the input pair had 0.43 V of Vds, with less at ss_cold. The second stage, the first-stage loads and the CMFB diodes were moved to pfet_01v8_lvt; the first-stage output now sits at 0.83 to 1.28 V over the corners.
