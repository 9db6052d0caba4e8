calibration: replica SAR search on transistors, then the loop filter's resonance at the code found
.include ../levels/calibration.spice
.include ../levels/loopfilter.spice

* SUPPLIES
vsupply vdd 0 {vdd}
vcommon vcms 0 {vcm}
rcommon vcms vcm 50

* CLOCK, RESET AND CAL
* 32 MHz, 100 ps edges. Reset is released after 2 clocks; cal stays low, so the run
* is the search that follows reset.
vclock clks 0 pulse(0 {vdd} 10n 100p 100p 15.525n 31.25n)
rclock clks clk 50
vreset rsts 0 pwl(0 0 70n 0 70.1n {vdd})
rreset rsts rst_n 1k
vcal cals 0 0
rcal cals cal 1k
xw_clk clk 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xw_rst_n rst_n 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xw_cal cal 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* CALIBRATION
xcalibration clk rst_n cal vcm vdd 0 t4 t3 t2 t1 t0 done calibration

* LOOP FILTER
* Its trim gates come from bench sources, set to each code after the search.
xbias vdd 0 ibias bias
xloop inp inn dacp dacn outp outn qp qn lt4 lt3 lt2 lt1 lt0 vcm ibias vdd 0 loopfilter
xquantizer qp qn qclk q qb vdd 0 comparator
vqclk qclks 0 0
rqclk qclks qclk 50
vlt4 lt4s 0 0
vlt3 lt3s 0 0
vlt2 lt2s 0 0
vlt1 lt1s 0 0
vlt0 lt0s 0 0
rlt4 lt4s lt4 1k
rlt3 lt3s lt3 1k
rlt2 lt2s lt2 1k
rlt1 lt1s lt1 1k
rlt0 lt0s lt0 1k

* Differential input of 1 V through the 200 ohm source of the modulator bench; the
* DAC outputs held at vcm through the DAC switch's 250 ohm.
vinp sinp 0 dc {vcm} ac 0.5
vinn sinn 0 dc {vcm} ac 0.5 180
rinp sinp inp 200
rinn sinn inn 200
vdacp sdacp 0 {vcm}
vdacn sdacn 0 {vcm}
rdacp sdacp dacp 250
rdacn sdacn dacn 250

.save v(xcalibration.cal_clk) v(xcalibration.charge) v(xcalibration.cap) v(xcalibration.vth)
+ v(t4) v(t3) v(t2) v(t1) v(t0) v(done) v(rst_n) v(vdd) v(outp) v(outn)

.control
set num_threads=1

* SEARCH
tran 1n 3.5u
set wr_singlescale
wrdata trials.txt v(xcalibration.cal_clk) v(xcalibration.charge) v(xcalibration.cap) v(xcalibration.vth)
+ v(t4) v(t3) v(t2) v(t1) v(t0) v(done) v(rst_n) v(vdd)
unset wr_singlescale

* RESONANCE
* The code is read here only to choose the AC runs; the post script reads it again
* from trials.txt and fails unless the runs it needs are there.
let last = length(time) - 1
let supply = v(vdd)[last]
let found = 16*(v(t4)[last] gt supply/2) + 8*(v(t3)[last] gt supply/2) + 4*(v(t2)[last] gt supply/2)
let found = found + 2*(v(t1)[last] gt supply/2) + (v(t0)[last] gt supply/2)
set supply = $&supply
let below = found - 1
let above = found + 1
set txt = .txt
foreach run $&below $&found $&above 12
  if $run >= 0
    if $run <= 31
      let level = floor($run/16)*$supply
      alter vlt4 dc = $&level
      let level = (floor($run/8) - 2*floor($run/16))*$supply
      alter vlt3 dc = $&level
      let level = (floor($run/4) - 2*floor($run/8))*$supply
      alter vlt2 dc = $&level
      let level = (floor($run/2) - 2*floor($run/4))*$supply
      alter vlt1 dc = $&level
      let level = ($run - 2*floor($run/2))*$supply
      alter vlt0 dc = $&level
      ac dec 4000 150k 550k
      wrdata resonance_code$run$txt v(outp)-v(outn)
    end
  end
end
.endc
.end
