* A transistor without w
.subckt cut a b
X1 a b a b sky130_fd_pr__nfet_01v8 ad=0.2109 pd=2.05 as=0.0888 ps=0.98 l=0.15
.ends cut
