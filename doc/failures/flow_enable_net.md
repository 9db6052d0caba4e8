# The timing script lost the comparator clock's gate inside sdm3_logic

## What failed

The first run of sdm3_logic through the flow (`bash flow/run.sh sdm3_logic`, revision 73be461 with the flow's design argument) routed the block with no violation, but its timing at the slow corner stopped with "net 'clock_enable' not found" and "clock_enable drives 0 pins, not the gate alone", so the script gave no slack.

## Cause

flow/time.tcl times the AND that gates cal_clk by finding the enable net by name, clock_enable. In cal_sar alone that is a net of the top. In sdm3_logic the search is the instance search, and Yosys flattens it to a net named search.clock_enable, which the exact name does not match.

## Fix

time.tcl looks for the net as clock_enable or *.clock_enable and stops unless exactly one net matches, so the gate's setup and hold checks are made in both designs and neither can match a second net unnoticed. On revision 1baaa69, `signoff sim signoff/sdm3.toml logic_flow --corner tt` timed sdm3_logic with its gate checks in place (at fast: hold 0.082 ns, setup 15.04 ns), and `signoff sim signoff/sdm.toml flow --corner tt` gave cal_sar's figures as before (setup 8.6305 ns, hold 0.0809 ns, 0 violations).
