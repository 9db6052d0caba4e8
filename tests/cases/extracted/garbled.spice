.subckt pair inp outp tail vss
X0 outp inp tail vss sky130_fd_pr__nfet_01v8_lvt ad=0.3 pd=2.6 as=0.5 ps=3.2 w=two l=1
.ends pair
