* Quantizer resistors of the loop filter, of unequal sizes, with comments beside them.
xrq_p outn qp vss sky130_fd_pr__res_high_po w=1 l=14.8   $ Rq
xrb_p dacn qp vss sky130_fd_pr__res_high_po w=0.35 l=129.6   $ Rb
xrq_n outp qn vss sky130_fd_pr__res_high_po w=1 l=14.9
xrb_n dacp qn vss sky130_fd_pr__res_high_po L=130.1 W=0.35
