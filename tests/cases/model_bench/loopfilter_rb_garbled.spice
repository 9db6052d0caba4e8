* Quantizer resistors of the loop filter with Rb's length garbled.
xrq_p outn qp vss sky130_fd_pr__res_high_po w=1 l=29.6
xrb_p dacn qp vss sky130_fd_pr__res_high_po w=0.35 l=25x9.2
xrq_n outp qn vss sky130_fd_pr__res_high_po w=1 l=29.6
xrb_n dacp qn vss sky130_fd_pr__res_high_po w=0.35 l=259.2
