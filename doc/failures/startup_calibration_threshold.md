# The calibration's threshold after a fast supply ramp

## What failed

The first start-up benches released rst_n 8 clocks (250 ns) after the supply was up. After the 100 ns ramp the search set code 16 at tt, in sdm and in sdm3, where the calibration bench and the 10 us ramp find 11: five codes, about 11% of the RC product, too short. At ss_cold (code 2) and ff_hot (code 23) it found the right code. The loops still converted (longest run 1 and 2, output common modes within 23 mV of vcm), so only the trim code showed it. Runs: `signoff sim signoff/sdm.toml startup_fast --corner tt` and the same for sdm3's startup3_fast, decks of revision b2fcb5a.

## Cause

The search's threshold vth is the replica's 37/68 tap of vdd, 132 kOhm of divider on the 2.48 pF that decouples it to vcm: 0.33 us at tt. At power-up vth starts near 0 V and follows the supply with that time constant. A copy of the tt run's deck that also wrote v(vth) (a diagnosis deck, not committed) read vth 74 mV low at clock 32, where the first trial decides (20 clocks after the release), 11 mV low at clock 52 and within 1 mV from clock 80. A threshold 74 mV low is reached 11% early, so the first trial read the RC as short and kept the MSB; at tt the right code, 11, lies 5 codes below that bit's boundary, so the error took it over. At ss_cold and ff_hot the right code lies far from the MSB's boundary. After the 10 us ramp vth follows the supply within a few tens of mV and has settled before the first decision.

## Fix

rst_n must stay low for 2 us after the supply is up (datasheet, Pins and Operating conditions): the first decision then comes 2.6 us (about 8 time constants at tt) after the supply, with vth within about 1 mV at tt, against about 3.5 mV for a quarter of a code. The start-up benches release rst_n at that least hold, and a row at each corner holds the trim code that each sets to the calibration bench's code (rows startup_*_trim_code_*, startup3_*_trim_code_*). With it the tt run of sdm's fast ramp set code 11 (`signoff sim signoff/sdm.toml startup_fast --corner tt`, revision 5d141b8), and every start-up bench of sdm and sdm3 set the calibration bench's code at every corner (decks of revision 703e02d).

Not done: a mend in the circuit that would free the user of the hold. Two were weighed: more settling clocks before the first trial after rst_n (about 64 in cal_sar), which lengthens every calibration and moves the clocks of the modulator benches built around done near clock 100, and a divider of about four times the current (13.6 uA) for a quarter of the time constant, which moves the replica's calibrated figures and needs the calibration rerun at every corner. A supervisor that releases reset microseconds to milliseconds after the supply meets the 2 us hold.
