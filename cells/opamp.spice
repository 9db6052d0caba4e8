.subckt opamp inp inn outp outn vcm ibias vdd vss
* ibias sinks the bias cell's reference (10 uA nominal, tracking 1/R) into a diode to vss.
* The CMFB control net is named cmfb: the stability bench injects its test current there.

* BIAS MIRROR
* One unit is 2/1 um of nfet_01v8 at 10 uA, so every current below is a whole count of units.
xmb ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* PMOS bias for the fixed loads, 10 uA into a diode of an eighth of a load
xmpn pbias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpd pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6

* FIRST STAGE
* 24 units of tail, 120 uA a side; 0.18 V of Vdsat leaves the pair in saturation at ss_cold
xmt tail ibias vss vss sky130_fd_pr__nfet_01v8 w=48 l=1 nf=24 ad=6.96 as=7.54 pd=54.9 ps=59.5
* LVT pair in moderate inversion: gm for 8 nV/rtHz, same l and current density as the bias cell's core
xm1 x1n inp tail vss sky130_fd_pr__nfet_01v8_lvt w=120 l=1 nf=24 ad=17.4 as=18.0 pd=135 ps=141
xm2 x1p inn tail vss sky130_fd_pr__nfet_01v8_lvt w=120 l=1 nf=24 ad=17.4 as=18.0 pd=135 ps=141
* drawn dummies at the ends of the pair's diffusion, off, both ends on the tail
xmd1 tail vss tail vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.6 ps=10.6
xmd2 tail vss tail vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.6 ps=10.6
* loads, 80 uA fixed at l=2 for gain and 40 uA set by the CMFB, which keeps the cmfb net light.
* The tail mirror runs at low Vds and delivers about 8% short, so the fixed share is 2/3 of the nominal side current.
xm3 x1n pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=2 nf=8 ad=9.28 as=11.1 pd=70.3 ps=84.4
xm4 x1p pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=2 nf=8 ad=9.28 as=11.1 pd=70.3 ps=84.4
* l=0.5: a quarter of the gate area on cmfb, whose pole took the CM loops under 60 deg at ff_hot at l=1
xm3c x1n cmfb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 nf=3 ad=1.16 as=1.16 pd=10.3 ps=10.3
xm4c x1p cmfb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 nf=3 ad=1.16 as=1.16 pd=10.3 ps=10.3

* SECOND STAGE
* PMOS common source puts x1 at vdd - Vsg2, which keeps the pair's Vds above 0.5 V
xm6 outp x1n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=90 l=0.8 nf=10 ad=13.1 as=15.7 pd=95.8 ps=115
xm7 outn x1p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=90 l=0.8 nf=10 ad=13.1 as=15.7 pd=95.8 ps=115
* 25 units, 250 uA a side, for the output pole
xm8 outp ibias vss vss sky130_fd_pr__nfet_01v8 w=50 l=1 nf=25 ad=7.54 as=7.54 pd=57.6 ps=57.6
xm9 outn ibias vss vss sky130_fd_pr__nfet_01v8 w=50 l=1 nf=25 ad=7.54 as=7.54 pd=57.6 ps=57.6

* COMPENSATION
* Cc sets GBW = gm1/Cc; MIM and the bias resistor together make it track 1/RC
* the kit's largest MIM plate, 1.80 pF
xcc1 x1n zp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc2 x1p zn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* nulling resistor of about 1.17k, above 1/gm2, puts the Miller zero in the left half plane near the output pole;
* at 1.34k (l=7) the integrator's loop, with a feedback factor near 1, crossed where the zero flattens the gain
xrz1 zp outp vss sky130_fd_pr__res_high_po w=2 l=6
xrz2 zn outn vss sky130_fd_pr__res_high_po w=2 l=6

* COMMON-MODE FEEDBACK
* sense resistors, 200k so that they barely load the second stage
xrs1 outp cms vss sky130_fd_pr__res_high_po w=0.35 l=215
xrs2 outn cms vss sky130_fd_pr__res_high_po w=0.35 l=215
* bypass the sense resistors so that the sense node follows the outputs at the CM crossover;
* top plate on cms, so that the bottom plate's stray capacitance loads the outputs instead
xcs1 cms outp sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcs2 cms outn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
* error amplifier, 4 units of tail, diodes mirror 1:1.5 into the controlled loads
xmet etail ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=4 ad=1.16 as=1.45 pd=10.3 ps=12.9
* four fingers of 2.5 um: at l=0.5 two fingers leave no room between the drain's and the gate's exits in the layout
xmea cmfb cms etail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=4 ad=1.45 as=2.18 pd=11.2 ps=16.7
xmeb eref vcm etail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=4 ad=1.45 as=2.18 pd=11.2 ps=16.7
* at the controlled loads' l
xmda cmfb cmfb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=5.16 ps=10.3
xmdb eref eref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=5.16 ps=10.3
.ends opamp
