* only passives
.subckt rc a b vss
X0 a b vss sky130_fd_pr__res_high_po w=1 l=10
C0 a b 1e-15
.ends rc
