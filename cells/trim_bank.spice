.subckt trim_bank a b t4 t3 t2 t1 t0 vss s=1 wb=30.41 lb=30.41
* C(a,b) = base + code*unit, unit = 56.5 fF * s, base 1.868 pF at the default plate.
* Each weight is one plate of 2^k units, so a bank is six MIM instances.
* MIM at 2 fF/um2 with a 0.15 um edge gain: a plate of (w + 0.15)^2 gives 2 fF per um2.

* BASE
xcb a b sky130_fd_pr__cap_mim_m3_1 w={wb} l={lb}

* WEIGHTS
* Plate on a, switch on b: b sits at a virtual ground or at vcm, so the switch
* keeps vgs = vdd - 0.9 V on and -0.9 V off at every code.
xc0 a n0 sky130_fd_pr__cap_mim_m3_1 w={5.315*sqrt(s)-0.15} l={5.315*sqrt(s)-0.15}
xc1 a n1 sky130_fd_pr__cap_mim_m3_1 w={5.315*sqrt(2*s)-0.15} l={5.315*sqrt(2*s)-0.15}
xc2 a n2 sky130_fd_pr__cap_mim_m3_1 w={5.315*sqrt(4*s)-0.15} l={5.315*sqrt(4*s)-0.15}
xc3 a n3 sky130_fd_pr__cap_mim_m3_1 w={5.315*sqrt(8*s)-0.15} l={5.315*sqrt(8*s)-0.15}
xc4 a n4 sky130_fd_pr__cap_mim_m3_1 w={5.315*sqrt(16*s)-0.15} l={5.315*sqrt(16*s)-0.15}

* SWITCHES
* Native 3.3 V NMOS: about 0.8 V of gate drive at ss_cold and 1.7 V, where a 1.8 V
* transmission gate at 0.9 V is off. With body effect the native device gives about
* 2.8 kOhm um there, so 0.75 um per unit keeps Ron*C near 0.24 ns at ss_cold.
xm0 n0 t0 b vss sky130_fd_pr__nfet_03v3_nvt w={0.75*s} l=0.5 nf=1 ad={0.29*0.75*s} as={0.29*0.75*s} pd={2*(0.75*s+0.29)} ps={2*(0.75*s+0.29)}
xm1 n1 t1 b vss sky130_fd_pr__nfet_03v3_nvt w={1.5*s} l=0.5 nf=1 ad={0.29*1.5*s} as={0.29*1.5*s} pd={2*(1.5*s+0.29)} ps={2*(1.5*s+0.29)}
xm2 n2 t2 b vss sky130_fd_pr__nfet_03v3_nvt w={3*s} l=0.5 nf=1 ad={0.29*3*s} as={0.29*3*s} pd={2*(3*s+0.29)} ps={2*(3*s+0.29)}
xm3 n3 t3 b vss sky130_fd_pr__nfet_03v3_nvt w={6*s} l=0.5 nf=2 ad={0.29*3*s} as={0.29*6*s} pd={3*s+0.58} ps={6*s+1.16}
xm4 n4 t4 b vss sky130_fd_pr__nfet_03v3_nvt w={12*s} l=0.5 nf=4 ad={0.29*6*s} as={0.29*9*s} pd={6*s+1.16} ps={9*s+1.74}
.ends trim_bank
