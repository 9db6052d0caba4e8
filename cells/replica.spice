.subckt replica vdd vss vcm charge reset cap vth

* CHARGE PATH
XMinvp charge_b charge vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ gate driver of the charge switch
XMinvn charge_b charge vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMcharge top charge_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16  $ 0.9k, 0.34% of R_rep, taken into the replica base; its junction is off the cap node
XRrep1 top mid vss sky130_fd_pr__res_high_po w=1 l=383.7  $ the loop R2/R3 unit, 125k
XRrep2 mid cap vss sky130_fd_pr__res_high_po w=1 l=383.7  $ two units give R0 = 250k

* RESET
XMreset cap reset vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ about 500 ohm, 2 clocks = 30 tau; small drain on cap

* THRESHOLD 37/68
* One unit is a sixteenth of the R0/2 unit, so the divider draws about 3.4 uA.
XRup1 vdd up1 vss sky130_fd_pr__res_high_po w=1 l=23.98  $ 31 units above vth
XRup2 up1 up2 vss sky130_fd_pr__res_high_po w=1 l=23.98
XRup3 up2 up3 vss sky130_fd_pr__res_high_po w=1 l=23.98
XRup4 up3 up4 vss sky130_fd_pr__res_high_po w=1 l=23.98
XRup5 up4 up5 vss sky130_fd_pr__res_high_po w=1 l=23.98
XRup6 up5 up6 vss sky130_fd_pr__res_high_po w=1 l=23.98
XRup7 up6 up7 vss sky130_fd_pr__res_high_po w=1 l=23.98
XRup8 up7 up8 vss sky130_fd_pr__res_high_po w=1 l=23.98
XRup9 up8 up9 vss sky130_fd_pr__res_high_po w=1 l=23.98
XRup10 up9 up10 vss sky130_fd_pr__res_high_po w=1 l=23.98
XRup11 up10 up11 vss sky130_fd_pr__res_high_po w=1 l=23.98
XRup12 up11 up12 vss sky130_fd_pr__res_high_po w=1 l=23.98
XRup13 up12 up13 vss sky130_fd_pr__res_high_po w=1 l=23.98
XRup14 up13 up14 vss sky130_fd_pr__res_high_po w=1 l=23.98
XRup15 up14 up15 vss sky130_fd_pr__res_high_po w=1 l=23.98
XRup16 up15 up16 vss sky130_fd_pr__res_high_po w=1 l=23.98
XRup17 up16 up17 vss sky130_fd_pr__res_high_po w=1 l=23.98
XRup18 up17 up18 vss sky130_fd_pr__res_high_po w=1 l=23.98
XRup19 up18 up19 vss sky130_fd_pr__res_high_po w=1 l=23.98
XRup20 up19 up20 vss sky130_fd_pr__res_high_po w=1 l=23.98
XRup21 up20 up21 vss sky130_fd_pr__res_high_po w=1 l=23.98
XRup22 up21 up22 vss sky130_fd_pr__res_high_po w=1 l=23.98
XRup23 up22 up23 vss sky130_fd_pr__res_high_po w=1 l=23.98
XRup24 up23 up24 vss sky130_fd_pr__res_high_po w=1 l=23.98
XRup25 up24 up25 vss sky130_fd_pr__res_high_po w=1 l=23.98
XRup26 up25 up26 vss sky130_fd_pr__res_high_po w=1 l=23.98
XRup27 up26 up27 vss sky130_fd_pr__res_high_po w=1 l=23.98
XRup28 up27 up28 vss sky130_fd_pr__res_high_po w=1 l=23.98
XRup29 up28 up29 vss sky130_fd_pr__res_high_po w=1 l=23.98
XRup30 up29 up30 vss sky130_fd_pr__res_high_po w=1 l=23.98
XRup31 up30 vth vss sky130_fd_pr__res_high_po w=1 l=23.98
XRdn1 vth dn1 vss sky130_fd_pr__res_high_po w=1 l=23.98  $ 37 units below vth
XRdn2 dn1 dn2 vss sky130_fd_pr__res_high_po w=1 l=23.98
XRdn3 dn2 dn3 vss sky130_fd_pr__res_high_po w=1 l=23.98
XRdn4 dn3 dn4 vss sky130_fd_pr__res_high_po w=1 l=23.98
XRdn5 dn4 dn5 vss sky130_fd_pr__res_high_po w=1 l=23.98
XRdn6 dn5 dn6 vss sky130_fd_pr__res_high_po w=1 l=23.98
XRdn7 dn6 dn7 vss sky130_fd_pr__res_high_po w=1 l=23.98
XRdn8 dn7 dn8 vss sky130_fd_pr__res_high_po w=1 l=23.98
XRdn9 dn8 dn9 vss sky130_fd_pr__res_high_po w=1 l=23.98
XRdn10 dn9 dn10 vss sky130_fd_pr__res_high_po w=1 l=23.98
XRdn11 dn10 dn11 vss sky130_fd_pr__res_high_po w=1 l=23.98
XRdn12 dn11 dn12 vss sky130_fd_pr__res_high_po w=1 l=23.98
XRdn13 dn12 dn13 vss sky130_fd_pr__res_high_po w=1 l=23.98
XRdn14 dn13 dn14 vss sky130_fd_pr__res_high_po w=1 l=23.98
XRdn15 dn14 dn15 vss sky130_fd_pr__res_high_po w=1 l=23.98
XRdn16 dn15 dn16 vss sky130_fd_pr__res_high_po w=1 l=23.98
XRdn17 dn16 dn17 vss sky130_fd_pr__res_high_po w=1 l=23.98
XRdn18 dn17 dn18 vss sky130_fd_pr__res_high_po w=1 l=23.98
XRdn19 dn18 dn19 vss sky130_fd_pr__res_high_po w=1 l=23.98
XRdn20 dn19 dn20 vss sky130_fd_pr__res_high_po w=1 l=23.98
XRdn21 dn20 dn21 vss sky130_fd_pr__res_high_po w=1 l=23.98
XRdn22 dn21 dn22 vss sky130_fd_pr__res_high_po w=1 l=23.98
XRdn23 dn22 dn23 vss sky130_fd_pr__res_high_po w=1 l=23.98
XRdn24 dn23 dn24 vss sky130_fd_pr__res_high_po w=1 l=23.98
XRdn25 dn24 dn25 vss sky130_fd_pr__res_high_po w=1 l=23.98
XRdn26 dn25 dn26 vss sky130_fd_pr__res_high_po w=1 l=23.98
XRdn27 dn26 dn27 vss sky130_fd_pr__res_high_po w=1 l=23.98
XRdn28 dn27 dn28 vss sky130_fd_pr__res_high_po w=1 l=23.98
XRdn29 dn28 dn29 vss sky130_fd_pr__res_high_po w=1 l=23.98
XRdn30 dn29 dn30 vss sky130_fd_pr__res_high_po w=1 l=23.98
XRdn31 dn30 dn31 vss sky130_fd_pr__res_high_po w=1 l=23.98
XRdn32 dn31 dn32 vss sky130_fd_pr__res_high_po w=1 l=23.98
XRdn33 dn32 dn33 vss sky130_fd_pr__res_high_po w=1 l=23.98
XRdn34 dn33 dn34 vss sky130_fd_pr__res_high_po w=1 l=23.98
XRdn35 dn34 dn35 vss sky130_fd_pr__res_high_po w=1 l=23.98
XRdn36 dn35 dn36 vss sky130_fd_pr__res_high_po w=1 l=23.98
XRdn37 dn36 vss vss sky130_fd_pr__res_high_po w=1 l=23.98
XCvth vth vcm sky130_fd_pr__cap_mim_m3_1 w=35 l=35  $ 2.48 pF, near the replica at code 12, so kickback is common mode

.ends replica
