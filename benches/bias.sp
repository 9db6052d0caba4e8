bias generator start-up on slow and fast supply ramps, loaded by the op-amp
* Three copies: one started in its intended state (supply up, core nodes set near their
* running values), one on a fast ramp (1 us) and one on a slow ramp (1 ms), where a beta
* multiplier without start-up stays at zero current.

.param tslow=1m tfast=1u tend=1.3m

* INTENDED STATE
vss0 sb0 0 {vdd}
rss0 sb0 vb0 1
vso0 so0 0 {vdd}
rso0 so0 vo0 1
vcm0 cm0s 0 {vcm}
rcm0 cm0s cm0 100
xbias0 vb0 0 ib0 bias
* ammeter into the op-amp's bias input, and about 20 fF of wire
vam0 ib0 ibo0 0
xw0 ibo0 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xop0 in0 in0 op0 on0 cm0 ibo0 vo0 0 opamp
rin0 cm0 in0 200
xl0p op0 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xl0n on0 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ic v(vb0)={vdd} v(vo0)={vdd} v(xbias0.n1)=0.5 v(xbias0.pg)={vdd-1.25}

* SLOW RAMP
vss1 sb1 0 pwl(0 0 {tslow} {vdd})
rss1 sb1 vb1 1
vso1 so1 0 pwl(0 0 {tslow} {vdd})
rso1 so1 vo1 1
vcm1 cm1s 0 pwl(0 0 {tslow} {vcm})
rcm1 cm1s cm1 100
xbias1 vb1 0 ib1 bias
vam1 ib1 ibo1 0
xw1 ibo1 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xop1 in1 in1 op1 on1 cm1 ibo1 vo1 0 opamp
rin1 cm1 in1 200
xl1p op1 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xl1n on1 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* FAST RAMP
vss2 sb2 0 pwl(0 0 {tfast} {vdd})
rss2 sb2 vb2 1
vso2 so2 0 pwl(0 0 {tfast} {vdd})
rso2 so2 vo2 1
vcm2 cm2s 0 pwl(0 0 {tfast} {vcm})
rcm2 cm2s cm2 100
xbias2 vb2 0 ib2 bias
vam2 ib2 ibo2 0
xw2 ibo2 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xop2 in2 in2 op2 on2 cm2 ibo2 vo2 0 opamp
rin2 cm2 in2 200
xl2p op2 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xl2n on2 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10

.save i(vam0) i(vam1) i(vam2) i(vss0)
.tran 0.2u {tend} 0 2u uic

* Every current is read after the slow ramp has ended.
.meas tran iref_ua find par('1e6*i(vam0)') at={tend}
.meas tran iref_slow_ua find par('1e6*i(vam1)') at={tend}
.meas tran iref_fast_ua find par('1e6*i(vam2)') at={tend}
.meas tran bias_current_ua find par('-1e6*i(vss0)') at={tend}
.meas tran startup_ratio param='iref_slow_ua/iref_ua'
.meas tran fast_ramp_ratio param='iref_fast_ua/iref_ua'
.end
