* two-finger pair, a lone device, a resistor and a parasitic capacitance
.subckt pair inp inn outp outn tail vss
X0 outp inp tail vss sky130_fd_pr__nfet_01v8_lvt ad=0.3 pd=2.6 as=0.5 ps=3.2 w=2 l=1
X1 tail inp outp vss sky130_fd_pr__nfet_01v8_lvt ad=0.7 pd=4.0 as=0.2 ps=1.4 w=2 l=1
X2 outn inn tail vss sky130_fd_pr__nfet_01v8_lvt ad=0.3 pd=2.6 as=0.5 ps=3.2 w=2 l=1
X3 outn inn tail vss sky130_fd_pr__nfet_01v8_lvt ad=0.3 pd=2.6 as=0.5 ps=3.2 w=3 l=1
X4 outp outn vss sky130_fd_pr__res_high_po w=1 l=10
C0 outp vss 2.5e-15
.ends pair
