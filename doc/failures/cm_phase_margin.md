# CM phase margin 46 degrees

With the whole first-stage load driven by the CMFB diode, the cmfb net carried about 200 fF against a diode gm near 0.1 mS, a pole near 95 MHz, and the CM loop had 46 degrees at tt. Two thirds of each load now come from a fixed PMOS bias and one third from cmfb, which lowers both the CM loop gain and the net's capacitance; the margin is 64 to 79 degrees.
