* A metal resistor with one node
.subckt cut a b
R1 a sky130_fd_pr__res_generic_m1 w=0.26 l=10m
C1 a b 1e-16
.ends cut
