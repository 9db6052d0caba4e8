Design review
=============

The plan was reviewed before any circuit existed, by reading, symbolic solves of the network and behavioural loop models. A second reading of the plan and the specification added three cases. Each row below gives the failing case, its severity, the fix, and the bench or test that shows it, with its result on the schematic as it stands. Results name the run: ``signoff sim signoff/sdm.toml BENCH --corner C`` unless another command is given.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 22 8 30 20 20

   * - Failing case
     - Severity
     - Fix
     - Shown by
     - Result now
   * - 1. The DAC edge followed the comparator's regeneration (0.144 T at 1 mV, ss_cold), which acts as signal-dependent DAC jitter.
     - fatal
     - A flip-flop in the dac cell retimes the bit on the falling clock edge; a resistive bypass to the quantizer compensates the fixed T/2; f*x at 2.25 MHz.
     - comparator bench: DAC edge at 1, 10 and 100 mV (dac_edge_spread_ps); model SNDR with and without the bypass.
     - Met: the edges lie within 1 ps of each other at every corner. The bypass weight of the plan was half the needed value; see the last section. The real-number model with the tt parameters of the model bench (revision 35831a1) peaks at 60.03 dB with the bypass and at 49.6 dB with its weight set to zero (model/model_run.py on that run's parameter file).
   * - 2. The op-amp's finite GBW pulled f0 down, which the passive replica cannot see.
     - fatal
     - Loaded UGF aimed at 90 MHz or more at ss_cold; GBW made to track 1/RC; the replica base corrects the loop's excess at tt.
     - calibration bench (f0_error_pct at every corner, op-amp on transistors); stability bench (ugf_mhz).
     - Met on the schematic: UGF 250 to 270 MHz, f0 within -0.5 to +1.5% after calibration over corners and 10 samples. GBW does not track RC (nearly flat over corners), and at this GBW the residual is about 1%. With the op-amp drawn and extracted, the stability bench gives a loaded UGF of 216 to 241 MHz; the calibration bench has not been run on the extraction.
   * - 3. The search truncated, the tap was off, and the replica carried extra node load, all of one sign (+4 to +8%).
     - serious
     - Rounding by the replica base, a 37/68 tap, the base reduced by the replica node's own load.
     - calibration bench: f0 at code -1 and +1, nearest_code_error, replica_offset_lsb, 10 mismatch samples.
     - Met: nearest_code_error = 0 at every corner, replica_offset_lsb 0.47 to 0.50. The rounding sign is corrected by case 2 below.
   * - 4. Trim switches at the 0.9 V virtual grounds were off at ss_cold and 1.7 V.
     - fatal
     - Native nfet_03v3_nvt switches gated 0/vdd; Ron*C of each weight at most 0.27 ns.
     - trim_bank bench (ron_c_ns, row trim_switch_ron_c).
     - Met after widening the switches to 0.75 um a unit: 0.21 ns at tt, 0.24 ns at ss_cold.
   * - 5. The input pair left saturation at ff_hot with an NMOS second stage.
     - serious
     - PMOS common-source second stage.
     - stability bench: pair_vds_margin_v (row opamp_pair_headroom).
     - Met: 0.50 to 0.82 V over corners.
   * - 6. Unequal source impedances at the calibration comparator turned kickback into tens of mV of error.
     - serious
     - vth decoupled by a MIM equal to the replica capacitor; first decision 2 clocks after reset.
     - calibration bench at ss_cold and at code -1 and +1.
     - Met: the first decision comes 20 clocks after reset; f0 within +1.5% at ss_cold.
   * - 7. Building every weight from unit capacitors made the whole-circuit run too long for CI.
     - serious
     - One MIM instance for each weight and base; the replica and calibration comparator stop after done.
     - A pilot of the modulator at ss_cold, and the CI wall time that .ci/run prints.
     - Pilot of 200 clocks at ss_cold: 55 s with ngspice's XSPICE trtol of 1, 33 s with the analog default of 7 (``set xtrtol=7``). A whole run of 4300 clocks takes 10 to 15 minutes a corner.
   * - 8. The SNDR budget was too small and the row sits at the ideal ceiling.
     - serious
     - Each impairment budgeted as a noise power from model runs; the model averages 8 tones and phases; the transistor rows use -3 dBFS and 4096 clocks.
     - Model bench (sndr_peak_db with and without each impairment).
     - Unmet by 0.001 dB at ff_hot, pending: the model peaks at 60.03, 60.02 and 59.999 dB at tt, ss_cold and ff_hot (``signoff sim signoff/sdm.toml model --corner C``, revision 35831a1), after a bypass weight raised from 0.032 to 0.038 on transistors. Its ideal loop gives 59.8 to 60.0 dB by the same measure, and no impairment alone moves the figure by more than the measure's 0.1 dB scatter (doc/model.md, Budget and Attempts), so the row sits on the ideal ceiling as the review found.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 22 8 30 20 20

   * - Failing case
     - Severity
     - Fix
     - Shown by
     - Result now
   * - 1. The input kept the 500 kHz feed-in zero that only the DAC's Rx-Cx branch cancels, so the signal gain rose to 1.38 at the band edge and a -3 dBFS tone near 450 kHz overloaded the loop.
     - serious
     - The input takes the same Rin and Rx-Cx cross branch as the DAC, so both see the same transfer and the signal gain is flat in band.
     - An AC check of lf_network with an ideal scratch amplifier showed the input and DAC transfers equal to within 0.1% from 10 kHz to 5 MHz; the model bench prints sndr_450k_db, a -3 dBFS tone at 449.7 kHz over 4 phases.
     - Fixed: the model gives 60.60, 60.84 and 60.66 dB for the 449.7 kHz tone at tt, ss_cold and ff_hot (revision 35831a1), and the model bench measures the input's transfer within 0.3% of the DAC's (input_gain 1.0026 to 1.0032).
   * - 2. The half-unit rounding made the replica base larger, which ends the keep-while-passed search 0.5 to 1.5 LSB low.
     - serious
     - The replica base is half a unit smaller than the loop's.
     - calibration bench: nearest_code_error (row f0_nearest_code) and replica_offset_lsb; the ss_cold mismatch samples put the ideal code on both sides of a half step (2.34 to 2.52).
     - Fixed: nearest_code_error = 0 at every corner, replica_offset_lsb 0.47 to 0.50. Two ss_cold samples just above the half step found the lower code, from comparator offset and replica mismatch, with f0 within +1.5%.
   * - 3. Native trim switches in the replica do not turn off when their switched terminal sits at the replica node's 0 V start.
     - serious
     - The replica bank's b terminal returns to vcm, so its off switches see Vgs = -0.9 V.
     - trim_bank bench: charged-from-0 V capacitance against the small-signal value at codes 3, 12 and 24 (rows replica_bank_charged_code3/12/24).
     - Fixed: under 0.01% at every corner, ff_hot included. A one-off variant with b at 0 V read 3.50 pF at every code.

Found while building
--------------------

.. list-table::
   :header-rows: 1
   :widths: 22 8 30 20 20

   * - Failing case
     - Severity
     - Fix
     - Shown by
     - Result now
   * - The plan's bypass weight (Rq/Rb = 0.017) is half of the resonator's high-frequency gain times T/2, and gave 53.0 dB in the loop study.
     - serious
     - Rb = 310 kOhm against Rq = 10 kOhm (weight 0.031).
     - ``python3 model/loop_study.py``; the whole-modulator bench.
     - Fixed: 60.6 dB in the loop study; the transistor runs are in the datasheet.
   * - The output bitstream was read from the quantizer's latch while the DAC's two flip-flops took q and qn, so bits the loop never fed back reached the output (32.0 dB at tt).
     - fatal
     - Both DAC flip-flops take d; the output is the DAC's own retimed bit.
     - modulator bench.
     - Fixed; see the datasheet for the figures at each corner.
   * - The stability bench took the margins as 180 degrees plus the continuous phase of T, which near the resonance (396 kHz, abs(T) = 0.016) can unwrap either way; at ss, 1.7 V, -40 C with passives low it read -286 degrees.
     - serious
     - Both margins are the angle of -T at the crossover, 180/pi*ph(-T), which lies in (-180, 180].
     - ``make -j2 crossings``; the stability bench at tt, ss_cold and ff_hot; a 40 Hz sweep from 300 to 460 kHz shows the phase passing -180 degrees at abs(T) = 0.02.
     - Fixed: 73.8 degrees at that crossing on the schematic op-amp (72.2 extracted); the three corners unchanged.

Review of the first whole-circuit revision
------------------------------------------

The first revision that converted at three corners was read again against the specification, its benches and its runs.

.. list-table::
   :header-rows: 1
   :widths: 22 8 30 20 20

   * - Failing case
     - Severity
     - Fix
     - Shown by
     - Result now
   * - d_cosim's bridges drove t4..t0, charge, reset and cal_clk straight into the analog cells, with no output resistance and 100 ps edges, so the trim lines' 620 fF of switch gates cost the logic nothing.
     - moderate
     - Every pin of the logic passes one of the kit's standard-cell buffers as transistors (buf_4 on t4, buf_2 on t3, cal_clk and done, buf_1 elsewhere, inputs included).
     - calibration bench; a one-off edge check of each buffer on its trim line's load (10 to 90%: 2.5 ns on t4, 3.5 ns on t2 at tt).
     - Fixed: the calibration bench at tt finds the same code (11) and f0 error (-0.32%) as before.
   * - ``make modulator`` rewrote the committed doc/plots/spectrum_tt.png, so the main job left a fresh checkout modified.
     - minor
     - The main job writes build/plots/spectrum_tt.png; ``make doc-plots`` refreshes the committed figures.
     - ``git status`` after ``make modulator``.
     - Fixed.
   * - An empty op.sp was committed at the root, in the commit that reworked the noise bench.
     - minor
     - Removed. No script, deck or make target of the project names it, and the noise bench run through ``signoff sim`` leaves nothing at the root, so it was left by a command run outside the project's targets; which one is not known.
     - ``git ls-files``.
     - Fixed.
   * - At ff_hot the modulator gave 53.8 dB against 60.5 dB at tt. The review traced it to the transient, not the circuit: with ``set xtrtol=7`` the StrongARM's regeneration got about 15 time points in its first nanosecond and decisions of inputs under about 11 mV came out at random.
     - serious
     - ``set xtrtol=2``. Runs of 1400 clocks at ff_hot on the schematic op-amp resolved the decisions at xtrtol 3 and 2, not at 4 or 5; the whole run at xtrtol 3 with the extracted op-amp still decided one input of 2.09 mV wrongly at ff_hot, so the setting is one finer. The modulator bench prints the quantizer's threshold and its wrong decisions, held by two rows at every corner; a goal holds tt less ff_hot within 1.5 dB.
     - modulator bench (quantizer_threshold, quantizer_wrong_decisions, goal modulator_corner_spread_db); doc/failures/quantizer_time_step.md.
     - With the extracted op-amp at xtrtol 3 (``signoff sim signoff/sdm.toml modulator --corner C``): 62.6 dB at tt and 61.6 dB at ff_hot, a spread of 1.0 dB, thresholds 0.12 and 0.06 mV, no wrong decision at tt and one at ff_hot (2.09 mV). At xtrtol 2 in CI (``signoff run signoff/sdm.toml``): 62.0, 62.2 and 60.5 dB at tt, ss_cold and ff_hot, a spread of 1.49 dB against the goal's 1.5, no wrong decision at any corner. Over three input phases at ff_hot, the finest setting (xtrtol 1, reltol 1e-4, no bypass) gives a mean SNDR 0.3 dB below the kept setting's and an in-band floor 0.3 dB above it, under the 1.4 dB scatter of one tone from phase to phase (doc/failures/quantizer_time_step.md, section on solver, bypass and finer settings).
   * - CI took 70 minutes against the 30 it aims at, almost all of it the three modulator runs at xtrtol 2, and the two sign-off configurations ran one after the other.
     - moderate
     - The modulator deck sets ``.options klu bypass=1`` (1.37 times faster over 600 clocks, with the same time points); ``make signoff`` runs every configuration side by side. The setting was compared with the finest (xtrtol 1, reltol 1e-4, no bypass) over three input phases at ff_hot.
     - .ci/run's printed wall time; doc/failures/quantizer_time_step.md.
     - Fixed: CI on a fresh clone with an empty HOME passed in 1007 s (17 minutes) beside shared/ and in 1193 s (20 minutes) in /tmp with nothing beside it, each modulator corner taking about 16 minutes. Most of that drop is not the setting's: the 600-clock profile of the old setting (197 s, two runs side by side) scales to about 24 minutes a corner on a quiet machine, so KLU and bypass gave the factor of 1.37 and the rest was load on the machine during the earlier run, which was not recorded; SNDR 60.9, 61.6 and 61.6 dB at tt, ss_cold and ff_hot with no wrong decision. Running the configurations side by side first broke the logic's flow, which inherited make's -j; flow/run.sh now clears the caller's make flags (doc/failures/flow_make_flags.md).
   * - The plan put the ideal loop's peak at 60.1 to 60.3 dB over four tones; the model's measure of 8 tones and phases of 2^16 clocks gives 59.8 to 60.0 dB for the ideal loop, so the binding 60 dB row lies at or above this loop's ceiling.
     - serious
     - The bypass weight raised from 0.032 to 0.038 (Rb 259.2 um), the best of the weights tried on the model and on transistors; the row stays pending with its best figure, and the third-order mode of the plan is the way past it.
     - model bench (sndr_peak_db and the budget of doc/model.md); modulator bench at ss_cold for the new weight.
     - Unmet by 0.001 dB at ff_hot (60.03, 60.02, 59.999 dB), pending; the transistor modulator at ss_cold gave 62.18 dB with the new weight. A third attempt, Rq and Rb at 0.79 of their lengths for a shorter quantizer-node pole, lowered the peak at every corner (59.91, 59.90, 59.94 dB) and was returned (doc/model.md, Attempts).
   * - The replica divider tapped one unit off (38/68) moves f0 after calibration by +3.8 to +4.1%, inside the +-5% of the f0 rows at every corner and every mismatch sample, so no row of the specification catches the slip.
     - moderate
     - The project's row model_f0_error holds the model's resonance at the calibrated code within +-2.4% of 288.7 kHz, the calibration budget's lines without mismatch; the planted fault fault_divider_tap is aimed at it.
     - signoff run (faults); doc/calibration.md, planted fault.
     - The model's resonance lies at -0.51, +0.94 and +0.20% without the fault (revision 35831a1). The row now has the short bench model_f0 (model/resonance_bench.py): -0.515, +0.943 and +0.197% without the fault, +4.07, +3.81 and +3.75% with it (doc/ci_time.md); caught in CI on revision 1012438.

Review of the model's landing
-----------------------------

The revision that landed the real-number model (d2278ac) was read again against its CI run and the model's own spread.

.. list-table::
   :header-rows: 1
   :widths: 22 8 30 20 20

   * - Failing case
     - Severity
     - Fix
     - Shown by
     - Result now
   * - The goals on the model's agreement compared one transistor tone of 4096 clocks with one model run of the same tone, which scatter by about 1 dB sigma from phase to phase, so a 1.5 dB bound decided nothing.
     - moderate
     - The model bench runs the modulator bench's input at 32 phases and gives the mean and sigma of the SNDR and of the noise per bin in three bands; goals bound (transistor - mean) / sigma within +-3 at each corner. The single-tone goals stay as listed misses.
     - model and modulator benches; goals model_agreement_*_z_CORNER.
     - Met in CI on revision 1012438: z from -1.68 to +2.45 over the twelve goals (doc/model.md, Agreement with the transistors).
   * - CI took 56 minutes: both sign-off configurations took all 8 cores, so the modulator's corners ran at half speed, and the divider fault reran the whole model bench at every corner.
     - moderate
     - The Makefile gives signoff/sdm.toml 7 cores and signoff/opamp.toml 1; the divider fault is aimed at the short bench model_f0.
     - .ci/run's printed wall time; doc/ci_time.md.
     - 1413 s on a fresh clone of revision 1012438, faults 33 s, each modulator corner about 20 minutes.
   * - The crossings and the modulator's mismatch samples were of the first bypass weight (Rb 311 um), and slow_hot's 57.4 dB was not explained.
     - moderate
     - Both run again on the design as it stands; the model bench run at slow_hot places the transistor figures in the model's spread there.
     - ``make -j3 crossings``, ``make modulator-mismatch``, ``signoff sim build/crossings/crossings.toml model --corner slow_hot``.
     - 59.8 to 61.5 dB at the crossings, 59.8 to 63.0 dB over the samples; at slow_hot every figure lies within 1.2 of the model's sigmas of its mean (doc/modulator.md, Crossings).
   * - The op-amp-alone bench kept its own copy of the network with the first Rb (311 um); with 259.2 um its margin, taken through the continuous phase, read -290.3 degrees at tt.
     - moderate
     - The bench takes the design's Rb and the margins as the angle of -T, as the modulator's stability bench does.
     - ``signoff run signoff/opamp.toml``; doc/failures/phase_margin_unwrap.md.
     - 69.67, 63.12 and 69.66 degrees at tt, ss_cold and ff_hot in CI on revision 1012438.
   * - The README's results table and the generated datasheet gave different figures for the same rows.
     - minor
     - tools/datasheet.py writes both tables from one run's values (``make datasheet RUN=...``), and shows a figure with the digits that keep it on its side of its bound.
     - tests/test_datasheet.py.
     - Both from the CI run of revision 1012438.

Review of the third-order variant
---------------------------------

The plan's third-order variant sdm3 was reviewed before any of it was built (architecture, Third-order variant), and its four findings were built into sdm3 with the runs that show them. The figures below are from the runs named; the CI run's figures are in the README's and the datasheet's sdm3 tables.

.. list-table::
   :header-rows: 1
   :widths: 22 8 30 20 20

   * - Failing case
     - Severity
     - Fix
     - Shown by
     - Result now
   * - 9. The integrator's path into the resonator kept the intrinsic zero at 670 kHz, so the signal transfer rose by 1.9 dB at 500 kHz and 5 to 7 dB at 1 to 1.5 MHz.
     - serious
     - A cross-coupled Rc'-Cc' from the integrator output to the opposite virtual ground (Rc/Rc' = 0.548 from the fit, Rc'Cc' on a trimmed bank at sqrt(3) f0) moves the zero to 1.53 MHz; the DAC paths are refitted (model/loop3_fit.py).
     - The model's signal transfer from DC to 2 MHz (doc/sdm3.md, plot sdm3_ntf_stf); row model3_sndr_480k.
     - STF +0.49 dB at 480 kHz, +0.53 dB at the band edge, +2.0 dB peak near 1.3 MHz (design fit). The 480 kHz tone at the peak level gives 67.79 to 68.33 dB in the model bench at the three corners (row: 62 dB; CI run of revision 731c61a).
   * - 10. The real loop spent the out-of-band gain margin: with the DAC delay, the loaded op-amp pole and an RC error of -1.4%, the loop ran away in long records.
     - serious
     - The fit takes ss_cold's DAC delay, op-amp and quantizer pole, to an out-of-band gain of 1.40; the stable range is judged in records of 2^18 clocks at RC -5% and a 45/55% duty, up to the peak level + 1 dB.
     - Rows model3_stable_range, model3_out_of_band_gain and model3_out_of_band_gain_stressed of signoff/sdm3.toml.
     - In the CI run of revision 731c61a the transistor loop's fitted out-of-band gain is 1.474 to 1.479, 1.551 to 1.558 with the stress terms, and the longest run up to the peak level + 1 dB is 13, 14 and 13 at tt, ss_cold and ff_hot (row: under 16).
   * - 11. The +-5% calibration budget did not close at 387 kHz.
     - serious
     - R2 and R3 at 0.740 of sdm's length take the fixed terms out; the 10-sample mismatch run decides; a sixth SAR bit is the fallback.
     - Rows f0_error_387k and f0_error_387k_mismatch (calibration3 bench).
     - +0.93, +2.53 and +1.55% at tt, ss_cold and ff_hot; +0.71 to +1.07% over 10 mismatch samples at tt (CI run of revision 731c61a). The sixth bit was not needed and is not built.
   * - 12. The sdm3 transistor runs did not fit CI.
     - serious
     - One sdm3 transient a corner (calibration, a 200-clock 0 dBFS burst, 300 clocks of recovery, 2048 clocks of a -6 dBFS tone) gives the SNDR, run-length and decision rows; the recovery from the peak tone stays in the model. A 64-clock pilot at ss_cold set the bench's time.
     - .ci/run's wall time; doc/ci_time.md.
     - The pilot took 0.46 s a clock at ss_cold. In CI (revision 731c61a) the 2712 clocks at xtrtol 1, which the quantizer's decisions ask for at ff_hot, took 29 to 35 minutes a corner, and CI 2311 s, 15 to 17 minutes more than without sdm3: over the 30 minutes that CI aims at (doc/ci_time.md, With sdm3).
   * - 13. (found in building) The bypass Rb returned a current from the resonator's output into the DAC switch's on-resistance, which Rd1 passed back into the integrator: a positive feedback that gave the open-loop integrator a real pole near +4 kHz in the modulator, and the model bench's fit a negative leak.
     - moderate
     - The bypass on a second instance of the DAC cell, driven by the same comparator, so that Rd1's node carries only its own current; the model bench's AC deck drives the DAC nodes through the DAC's own switches.
     - doc/failures/sdm3_dac_node_feedback.md; the model bench's fitted integrator_leak_khz.
     - Built (revision 1ca5524): the model bench's fitted integrator pole went from +4.2 kHz (right half plane, with the DAC's own switches in the AC deck) to -1.10, -1.15 and -1.32 kHz at tt, ss_cold and ff_hot, the finite gain's; the stable range's longest run at tt from 16 to 13. CI run of revision 731c61a: every sdm3 row but the SFDR met.

Review of the op-amp's loop margins
-----------------------------------

Every op-amp loop of sdm and sdm3 was held to 60 degrees of phase margin at every corner, as goals beside the 55-degree rows, with the op-amp's extraction in the loop.

.. list-table::
   :header-rows: 1
   :widths: 22 8 30 20 20

   * - Failing case
     - Severity
     - Fix
     - Shown by
     - Result now
   * - sdm3's integrator loop (op-amp #2, feedback factor near 1 through Cint) crossed at 231 MHz, where the nulling resistor's zero flattens the gain and the higher poles turn the phase: 56.1 degrees at ff_hot, 59.1 at tt.
     - moderate
     - Cc on the kit's largest MIM plate (30 um) and the nulling resistor at l = 6 um.
     - stability3 bench (int_pm_deg); goal integrator_opamp_pm_goal_deg; failure note "Phase margins under 60 degrees at ff_hot".
     - 68.70, 75.86 and 62.33 degrees at tt, ss_cold and ff_hot (``signoff sim signoff/sdm3.toml stability3 --corner C --samples 0``, revision 77a2d76).
   * - The CM loops of both op-amps had 58.4 to 59.7 degrees at ff_hot, from the pole of the cmfb net, which carried the gates of the controlled loads and the diode at l = 1 um, and from its extracted wiring.
     - moderate
     - The controlled loads and diodes at l = 0.5 um with W/L kept (a quarter of the gate area on cmfb), cmfb's bus between the quiet pbias and vdd buses.
     - stability and stability3 benches (cm_pm_deg, int_cm_pm_deg, res_cm_pm_deg); goals opamp_cm_pm_goal_deg, integrator_opamp_cm_pm_goal_deg, resonator_opamp_cm_pm_goal_deg.
     - sdm 70.95, 77.16 and 64.10 degrees; sdm3 71.00, 77.23, 63.77 (op-amp #2) and 71.77, 77.89, 64.91 (op-amp #1) at tt, ss_cold and ff_hot (revision 77a2d76). The op-amp's A0 under the network's load fell by 1.2 to 1.7 dB (63.2 dB at tt).
   * - (found in building) A second Cc plate (2.15 pF a side) gave the margins but lowered the op-amp's GBW by 16%, which pulled f0 down by 0.5% and moved the calibration's rounding from 0.55 to 0.58 LSB above the ideal code to 0.79 to 0.82 LSB, close to a wrong nearest code.
     - serious
     - Replaced by the fix above, which keeps the GBW within 7%.
     - calibration bench (replica_offset_lsb, nearest_code_error, f0_error_pct).
     - Rounding 0.590, 0.575 and 0.545 LSB, f0 after calibration -0.545, +0.875 and +0.221% at tt, ss_cold and ff_hot, nearest code at every corner (``signoff sim signoff/sdm.toml calibration --corner C --samples 0``, revision 77a2d76).
   * - (found in building) After the op-amp's layout changed by a few fF, sdm3's noise bench at ss_cold read the resonator at a rail (1457 mV of offset): gmin stepping left the bypass DAC's held slave latches between their states.
     - moderate
     - Node sets on both DACs' slave latch nodes, at the state that the bench's d holds.
     - noise3 bench (rows noise3_balance, noise3_integrator_balance); failure note "sdm3's noise bench read the loop at a rail at ss_cold".
     - 38.81, 38.69 and 31.35 uV at tt, ss_cold and ff_hot, offsets under 0.00002 mV (revision 247236a).

sdm3 over mismatch and crossings
--------------------------------

sdm3 had been run at its three corners only. Its short benches were run at the five crossings that sdm's crossings run (``make crossings3``), its op-amps' loops and the noise run over 10 mismatch samples at tt (CI rows since revision 9b1db7a), and its whole transient over 3 mismatch samples at tt (``make modulator3-mismatch``). Figures and runs: sdm3: the circuit and its transistor runs, Mismatch and crossings.

.. list-table::
   :header-rows: 1
   :widths: 22 8 30 20 20

   * - Failing case
     - Severity
     - Fix
     - Shown by
     - Result now
   * - 14. (found in building) stability3 and noise3 railed both op-amps on mismatch samples: 10 MOhm across Cint gave the integrator a DC gain of 400 with the DAC idle, and only the nominal runs' symmetry balanced them.
     - serious
     - 245 kOhm across Cint (bench only) and a search of the differential DC into the integrator that balances the resonator's output within 1 mV, as the loop's duty does (benches/balance3.inc).
     - Rows integrator_opamp_pm_mismatch, integrator_opamp_cm_pm_mismatch, resonator_opamp_pm_mismatch, resonator_opamp_cm_pm_mismatch, noise3_balance_mismatch, noise3_integrator_balance_mismatch; doc/failures/sdm3_bench_balance.md.
     - Met over the 10 samples at tt on revision 9b1db7a: the least margin 55.35 degrees (op-amp #2, differential), offsets within 4.9 mV.
   * - 15. The model's stable range misses at three fast crossings: runs of 18 at fast_cold and fast_low, 16 at fast_passives_high (15 at slow_passives_low).
     - serious
     - Open: not run down; the SNDR peak lies at -2.75 to -3.0 dBFS there against -3.25 at the corners.
     - ``make crossings3``; row model3_stable_range at the crossings.
     - In signoff/pending (sdm3_crossings_stable_range).
   * - 16. Op-amp #2's differential margin in the integrator falls under 55 degrees on mismatch samples at ff_hot: 53.91 degrees, 4 of 10 under.
     - moderate
     - Open: the op-amp cell's margin; the cell was not changed here.
     - ``signoff sim signoff/sdm3.toml stability3 --corner ff_hot --samples 10 -j 1``.
     - Closed by the op-amp's compensation for 60 degrees (Review of the op-amp's loop margins): on revision f8f158b the integrator's differential margin is 60.31 to 63.38 degrees over the 10 samples at ff_hot and 63.66 to 71.49 at tt (``signoff sim signoff/sdm3.toml stability3 --corner C --samples 10 -j 2``).
   * - 17. The calibration uses its whole code range at the crossings: code 0 where the passives are high (slow_hot, fast_passives_high), 27 and 28 where they are low.
     - moderate
     - None: the resonance stays within 2.25% of 387.3 kHz at every crossing, the row's bar 5%; at slow_hot no lower code is left.
     - ``make crossings3``; row f0_error_387k at the crossings.
     - Met at every crossing; recorded.
   * - 18. On the whole transient's mismatch samples the quantizer rows, judged without mismatch, would miss: a threshold of +2.79 mV and 12 decisions against the sign of their input in sample 1, 2 in sample 3.
     - minor
     - None: every one of those decisions lies within 2 mV of its sample's own threshold, the quantizer's offset, which sdm's comparator offset row bounds at a sigma of 3 mV; the rows' 2 mV bar checks resolution, without mismatch.
     - ``make modulator3-mismatch``; benches/decisions.py on each run's records.
     - Recorded; SNDR 65.6 to 67.6 dB over the samples (nominal 65.85).

Review of sdm3's closing
------------------------

The revision that landed sdm3 (1a20df3) was read again against its CI run: its time, its ff_hot tone, and what its reset lines and start were shown by.

.. list-table::
   :header-rows: 1
   :widths: 22 8 30 20 20

   * - Failing case
     - Severity
     - Fix
     - Shown by
     - Result now
   * - 19. CI took 1884 to 2311 s with sdm3, over the 30 minutes that it aims at, and 204 minutes of CPU, near CI's limit on a 2-core machine; sdm3's 2712-clock transient was the long pole, and the model benches spent most of their time on a comparator ramp at a 20 ps step.
     - moderate
     - sdm3's transient as a tone bench (2216 clocks) and an overload bench (917 clocks) side by side; the model benches' ramp over 2.4 mV in the same 80 uV steps (60 edges each way in place of 100); the core split taken from the machine's count, the Python tests beside the sign-off runs.
     - .ci/run's wall time and the run's CPU time (doc/ci_time.md, Closing sdm3).
     - Not met. The ramp moved no model figure at the three corners (doc/ci_time.md, The model benches' comparator ramp), and sdm3's spec check ended at about 1770 s, but with the start-up benches and the mismatch rows added CI took 2131 s and 240 CPU minutes on revision d060ac3; the simulations alone need 29 minutes on 8 cores. Since then the ramp in coarse and fine steps (45 s less a model bench, no row's figure moved), the build on every core and five eighths of the cores for each configuration: CI took 2028 s and 256 CPU minutes on revision baa3ecf, bound by its CPU (doc/ci_time.md, The CI run of revision baa3ecf); sdm3's transients at xtrtol 2 read its SNDR 3.6 dB low at tt and were not kept (doc/ci_time.md, Closing sdm3). In signoff/pending (ci_time).
   * - 20. ff_hot's tone fell 5.2 dB in CI (62.66 dB) against the single-DAC circuit's run, with no comparison against the model: one 2048-clock tone could not tell the circuit from the scatter.
     - moderate
     - The model bench runs the tone bench's own input at 32 phases; goals bound the transistor figure within 3 model sigmas for the SNDR and the noise per bin from 0.5 to 2 and 2 to 8 MHz at every corner.
     - model3 and modulator3 benches; goals model3_agreement_*_z_CORNER.
     - On revision b6fa5e8 at ff_hot: 62.30 dB against a model mean of 64.63 dB and sigma of 1.42 dB, z = -1.64; the bands' z -0.99 and -0.50 (sdm3: the circuit and its transistor runs, Against its own model). The scatter of one tone, not the circuit. CI run of revision d060ac3: 67.24, 65.37 and 64.99 dB at tt, ss_cold and ff_hot, every z within 1.7.
   * - 21. The reset lines' edges in levels/sdm3.spice were estimated, not measured.
     - minor
     - Measured in the transient.
     - A 420-clock copy of the modulator3 bench at ss_cold with rst and rstb saved.
     - rst rises in 0.81 to 0.85 ns and falls in 0.25 ns, rstb falls in 0.19 to 0.24 ns and rises in 0.58 ns (10 to 90%), each under 3% of the 2-clock pulse (revision 583e1a1).
   * - 22. (found in building) The op-amp's compensation for 60 degrees moved sdm3's model peak level at ss_cold from -3.25 to -3.0 dBFS, one step of the level sweep, so the stable range's records reach -2.0 dBFS, where the loop at RC -5% and a 45 or 55% duty runs 16 equal bits.
     - moderate
     - Open: the loop is as stable at a given level as before (13 to 14 at -2.25 dBFS); no change of the loop was tried.
     - Row model3_stable_range at ss_cold (``signoff sim signoff/sdm3.toml model3 --corner ss_cold``, revisions b6fa5e8 and 06c21d5).
     - In signoff/pending (sdm3:spec:model3_stable_range).

Start-up
--------

sdm and sdm3 were powered up from a supply ramp on transistors at every corner (benches/startup*.sp).

.. list-table::
   :header-rows: 1
   :widths: 22 8 30 20 20

   * - Failing case
     - Severity
     - Fix
     - Shown by
     - Result now
   * - 23. (found in building) sdm3's loop filter has a second DC state, both op-amps' outputs near ground, and nothing showed that a power-up never settles there; released 250 ns after a 100 ns supply ramp, the calibration set code 16 at tt in place of 11, its threshold still settling.
     - serious
     - No change to the loop: the state needs a DC path around the integrator, which Cint blocks. rst_n is held 2 us or more after the supply is up (datasheet, Pins and Operating conditions; design failure note, the calibration's threshold after a fast supply ramp).
     - Start-up benches of sdm and sdm3 (10 us and 100 ns ramps): output common modes, longest run, ovl pulses, decisions and trim code from done, rows startup_* and startup3_*.
     - Met at every corner in both (revision fa34e62): after the supply is up the outputs pass near ground for up to 9 clocks and leave it; from done the common modes lie 17 to 22 mV above vcm, the longest run is 2, no ovl pulse, no wrong decision, and the codes are 11, 2 and 23 (sdm3: the circuit and its transistor runs, Start-up from a supply ramp; Modulator on transistors, Start-up).

Simulation accuracy
-------------------

Figures of the transient benches were run again at other accuracy settings while bringing CI's time down (doc/ci_time.md, Closing sdm3).

.. list-table::
   :header-rows: 1
   :widths: 22 8 30 20 20

   * - Failing case
     - Severity
     - Fix
     - Shown by
     - Result now
   * - 24. (found in building) The power table's quantizer and loop DAC currents move with the transient's step: sdm3's tone bench at tt gave the quantizer 9.63 to 9.64 uA at its xtrtol of 1, 10.22 uA at 2 and 9.11 to 9.12 uA at the finest setting.
     - minor
     - None to the circuit: the benches keep their settings and the datasheet states the error, about 5% in sdm3 and about 11% in sdm (design failure note: The power table's quantizer and DAC currents move with the transient's step).
     - Copies of the modulator3 bench at tt at three settings and two or three phases (revision 80b28e0; doc/ci_time.md, Closing sdm3).
     - Recorded; no row bounds these currents, and the power row moves by under 0.03%. sdm's bench not run finer. In signoff/pending (power_currents_step).
   * - 25. (found in building) The comparator offset bench does not run at a finer step than its 20 ps: at 10 ps it stops on the first falling clock ramp, so its input capacitance (15.0 fF at tt) is not shown to have settled, and it moves to 12.3 and 10.7 fF at 50 and 100 ps.
     - minor
     - Open: the cause was not found; the row's 30 fF lies twice over the figure (design failure note: The comparator offset bench does not run at a finer step).
     - Copies of the comparator_offset bench at tt at 10, 50, 100 and 200 ps (revision 80b28e0).
     - Not shown. The step stays at 20 ps. In signoff/pending (comparator_cin_step).
