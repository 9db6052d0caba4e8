# The logic's flow failed under a parallel make signoff

## What failed

Once `make signoff` ran the two sign-off configurations side by side (`$(MAKE) -j2 -O signoff-opamp signoff-sdm`), CI's run of the flow bench (flow/run.sh, the ORFS flow of cal_sar) stopped at once with "No rule to make target .../2_1_floorplan.sdc, needed by .../2_floorplan.sdc", and the three logic rows (setup slack, hold slack, route violations) gave no value, so signoff/sdm.toml ended SIGNOFF FAIL.

## Cause

The outer make's flags reach every child through the environment. signoff passed MAKEFLAGS (-j2, output sync and the job server) on to flow/run.sh, and the flow's own make then ran its steps in parallel, which its Makefile does not support. Run by hand with `MAKEFLAGS=' -j2 -Otarget' MAKELEVEL=1 bash flow/run.sh`, the previous script failed in the same way.

## Fix

flow/run.sh clears MAKEFLAGS, MFLAGS and MAKELEVEL before it calls the flow, so the flow runs the same whatever calls it. With the same environment it then completed in 59 s with setup slack 8.63 ns, hold slack 0.081 ns and no route violation, as before.
