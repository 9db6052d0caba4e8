.subckt reset_switch a b g vss
* Overload reset switch of sdm3: closes a loop-filter capacitor while g is high, off at g = vss.
* Native 3.3 V NMOS, the trim banks' device: about 0.8 V of gate drive at ss_cold and 1.7 V with
* a and b near vcm, where a 1.8 V gate would be weak; off at vgs = -0.9 V.
* 2.8 kOhm um there at l = 0.5, so 4 um gives about 0.7 kOhm: Ron * Cint (7 pF) near 5 ns, a
* tenth of the 2-clock reset pulse. Two fingers share their middle diffusion, which sits on b, the
* virtual ground or midpoint: 0.58 um2 of junction there, the outer two on a, the op-amp side.
xm b g a vss sky130_fd_pr__nfet_03v3_nvt w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=2.58 ps=5.16
.ends reset_switch
