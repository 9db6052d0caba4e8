comparator: offset, memory, input capacitance and kickback

* The threshold is found on a slow differential ramp, once upward and once downward, so
* every decision before it went the other way. Their mean is the offset and half their
* difference the memory (positive: the comparator favours its last decision).

* SUPPLIES
Vdd_comp vdd_comp 0 {vdd}

* CLOCK
Vclk clk_src 0 PULSE(0 {vdd} 5n 100p 100p 15.525n 31.25n)
Rclk clk_src clk 100

* INPUTS
* Rising edge k is at 5.05 ns + k periods. Edges 1 to 9 hold -10 mV at vcm; edges 10 to 18
* lift both inputs by 100 mV for the input capacitance; edges 24 to 104 ramp from -10 mV up
* to +10 mV (0.25 mV a period) and edges 104 to 184 ramp back down.
Vin_cm in_cm 0 PWL(0 {vcm} 313.55n {vcm} 563.55n {vcm + 0.1} 594.8n {vcm + 0.1} 719.8n {vcm})
Vin_p in_p_src in_cm PWL(0 -5m 751.05n -5m 3251.05n 5m 5751.05n -5m)
Vin_n in_n_src in_cm PWL(0 5m 751.05n 5m 3251.05n -5m 5751.05n 5m)
XRin_p in_p_src inp 0 sky130_fd_pr__res_high_po w=1 l=31  $ 10 kOhm, as the loop's Rq
XRin_n in_n_src inn 0 sky130_fd_pr__res_high_po w=1 l=31

* COMPARATOR
* No wire capacitor on inp and inn here, so the capacitance measured is the cell's own.
Xcomp inp inn clk q qn vdd_comp 0 comparator
Xload q qn clk vrefp vrefn outp outn bit vdd_comp 0 dac
Vrefp vrefp_src 0 {vcm + vref}
Vrefn vrefn_src 0 {vcm - vref}
Rrefp vrefp_src vrefp 10
Rrefn vrefn_src vrefn 10
XRi_p outp vcm 0 sky130_fd_pr__res_high_po w=1 l=77.5  $ Ri only; the DAC edges are not judged here
XRi_n outn vcm 0 sky130_fd_pr__res_high_po w=1 l=77.5
Vvcm vcm 0 {vcm}

.ic v(q)=0 v(qn)={vdd}

.options method=gear
.tran 20p 5790n
.save v(q) v(inp) v(inn) v(in_p_src) v(in_n_src) i(vin_p)

* THRESHOLDS
.meas tran up_p find v(in_p_src) when v(q)='vdd/2' rise=1 td=751n
.meas tran up_n find v(in_n_src) when v(q)='vdd/2' rise=1 td=751n
.meas tran down_p find v(in_p_src) when v(q)='vdd/2' fall=1 td=3251n
.meas tran down_n find v(in_n_src) when v(q)='vdd/2' fall=1 td=3251n
* The first changed decision lies up to one 0.25 mV step past the threshold.
.meas tran threshold_up param='up_p - up_n - 0.125m'
.meas tran threshold_down param='down_p - down_n + 0.125m'
.meas tran offset_mv param='(threshold_up + threshold_down) / 2 * 1e3'
.meas tran memory_mv param='(threshold_up - threshold_down) / 2 * 1e3'

* INPUT CAPACITANCE
* Charge into inp over nine periods with the common mode rising 100 mV, less nine periods held.
.meas tran charge_held integ i(vin_p) from=32.3n to=313.55n
.meas tran charge_lifted integ i(vin_p) from=313.55n to=594.8n
.meas tran cin_ff param='-(charge_lifted - charge_held) / 0.1 * 1e15'

* KICKBACK
* Common-mode excursion at inp behind 10 kOhm while the inputs are held
.meas tran inp_max max v(inp) from=32.3n to=313.55n
.meas tran inp_min min v(inp) from=32.3n to=313.55n
.meas tran kickback_mv param='(inp_max - inp_min) * 1e3'
* Differential error left at the sampling instant, from the last held edge
.meas tran residual_p find v(inp) at=286.3n
.meas tran residual_n find v(inn) at=286.3n
.meas tran kickback_residual_uv param='(residual_p - residual_n + 10m) * 1e6'

.end
