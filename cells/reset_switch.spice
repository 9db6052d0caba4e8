.subckt reset_switch a b g gb vdd vss
* Overload reset switch of sdm3: closes a loop-filter capacitor while g is high (gb low), open at
* g = vss, gb = vdd. a goes to the op-amp side, b to the virtual ground or the resonator midpoint.
* A transmission gate of 1.8 V LVT devices. The trim banks' native 3.3 V NMOS conducts about
* 20 uA at vgs = 0 near ground (tt, 4/0.5 um): with its gate at vss, the loop filter had a
* stable state with both op-amps' outputs at ground, the switches on and the input pairs starved
* (failure note on the reset switch). LVT devices are off at vgs = 0 there and at -0.9 V in operation.
* With a and b near vcm each device sees 0.8 V of gate drive at ss_cold and 1.7 V; together
* about 1.2 kOhm there, so Ron * Cint (8.9 pF) stays under 12.5 ns, a fifth of the 2-clock reset,
* which leaves under 1% of a state. At 6/12 um it was 1.55 kOhm (13.9 ns with 8.9 pF) at ss_cold.
* NMOS 8/0.15, PMOS 16/0.35 (its shortest): their middle diffusions sit on b, the smaller junction
* (1.2 um2 + 2.3 um2); a takes the outer ones. A midpoint carries one b side, about 8 fF.
xmn b g a vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=4.58 ps=9.16
xmp b gb a vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=2 ad=2.32 as=4.64 pd=8.58 ps=17.2
.ends reset_switch
