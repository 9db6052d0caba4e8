# DAC PMOS switch at 258 Ohm at ss_cold

The first PMOS reference switch (24 um) measured 209 Ohm at tt and 258 Ohm at ss_cold against 250 Ohm. Its gate swings to 0 V against vrefp = 1.4 V, so the supply does not help, and the threshold is highest cold. The switch is now 36 um (166 Ohm at ss_cold); its n-well sits at vrefp so that it has no body effect.
