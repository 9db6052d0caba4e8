.subckt bias vdd vss ibias rlen=17
* ibias sources 10 uA nominal into the op-amp's diode; gm of the core tracks 1/R of res_high_po.

* CORE
* LVT at l=1 and 1 uA/um, the input pair's density, so the pair's gm follows the core's
xmn1 n1 n1 vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=2 ad=1.45 as=2.9 pd=11.5 ps=23
* K = 4
xmn2 pg n1 nr vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=8 ad=5.8 as=6.96 pd=46.4 ps=55.7
xr nr vss vss sky130_fd_pr__res_high_po w=1 l={rlen}
* long PMOS for output resistance, so Iref moves little with vdd
xmp1 n1 pg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.3
xmp2 pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.3
* filter the PMOS gate line
xcp vdd pg sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* OUTPUT
xmp3 ibias pg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.3

* START-UP
* su rises through the 20 um pull-up while the core is off; the core's n1 pulls it low once running
xms1 su vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xms2 su n1 vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* off in operation, since its source n1 sits above su
xms3 pg su n1 vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends bias
