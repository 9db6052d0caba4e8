# sdm3's noise bench read the loop at a rail at ss_cold

## What failed

sdm3's noise bench, built as sdm's (the DAC's clock low, both reference pins at vcm) with a resistor across each Cint for the integrator's operating point, printed 507 mV of input noise at ss_cold with 1.67 V of differential output offset (1 GOhm, 10 MOhm and 1 MOhm across Cint alike); with 100 kOhm every loop node came out near ground. tt and ff_hot gave 35 and 31 uV.

## Cause

The operating point's search failed at ss_cold (dynamic gmin stepping failed) and true gmin stepping ended with the DAC's latches between their states: both switches of each output off, dacp and dacn at 0.67 and 1.19 V, fed from the loop instead of the references, which let the loop settle at a rail. Node sets at vcm on the loop's nodes did not change the outcome. With the DAC cell replaced by 250 Ohm to vcm the same corner converged (38.5 uV).

## Fix

The bench holds the DAC's clock high, so that its master latch follows d and the operating point leaves no latch undecided, and gives the quantizer a clock of its own, low, so that it stays in precharge. The three corners then read 35.21, 29.13 and 31.09 uV with output offsets under 0.00001 mV.

## Again, with the op-amp's CMFB bus moved

On revision 77a2d76, whose op-amp layout moves the cmfb bus between pbias and vdd (a few fF of wiring), the bench at ss_cold read 1457 mV of resonator offset and 177 mV at the integrator: dynamic gmin stepping completed, but left the bypass DAC's slave latches between their states (dbp and dbn at 0.85 and 1.25 V) while the loop DAC's came out right. With the clock high the slave latches hold, so they stay bistable at the operating point. The bench now sets both DACs' slave latch nodes to the state that d holds (.nodeset on xflop_n.slave_in and xflop_p.slave_in of xdac and xdacb). `signoff sim signoff/sdm3.toml noise3 --corner C --samples 0` then gives 38.81, 38.69 and 31.35 uV at tt, ss_cold and ff_hot, with both offsets under 0.00002 mV.
