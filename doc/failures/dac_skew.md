# DAC outputs 51 ps apart at ss_cold

## What failed

The first DAC cell gave a p/n skew (outp and outn crossing vcm on the same transition) of 30 ps at tt, 51 ps at ss_cold and 22 ps at ff_hot, against 20 ps.

## Cause

Two causes added up.

- The flip-flop's clock phases came from two inverters in a row, so clk_d lagged clk_b by one inverter (43 ps at ss_cold). The slave transmission gate passes a 0 through its NMOS as soon as clk_b rises, but needs its PMOS, and so clk_d, to pass a 1. A bit going to 1 left the slave about 50 ps after a bit going to 0.
- With the phases fixed, the switches were sized for equal Ron (PMOS 24 um, NMOS 8 um). A falling gate turns the PMOS on with 0.7 V of overdrive while a rising gate gives the NMOS, with 0.4 V of body bias, about 0.55 V, so the NMOS discharged its output more slowly in saturation. The skew went the other way, to 46 ps at ss_cold.

## Fix

clk_b now comes from clk_early through an always-on transmission gate and clk_d through an inverter of the same size, so the two phases cross within 15 ps at every corner. The stages from the slave to the switch gate have PMOS 2.5 to 3 times their NMOS. The switches are 36 um PMOS and 15 um NMOS, sized for equal saturation current. The skew is now 1 to 10 ps over the three corners with the loop filter network as load.
