* Metal resistors, capacitors and transistors made parallel by a short
.subckt shorts A B C G
R1 A B sky130_fd_pr__res_generic_m1 w=0.26 l=10m
R2 x_inner A sky130_fd_pr__res_generic_m2 w=0.65 l=10m
R3 net_12_5_3_75_m1 x_mid sky130_fd_pr__res_generic_l1 w=0.23 l=5m
R4 x_beta x_alpha sky130_fd_pr__res_generic_m1 w=0.23 l=0.025
R5 net_2_0_1_0 net_1_0_1_0 sky130_fd_pr__res_generic_m3 w=1.07 l=0.035
R6 x_alpha x_beta sky130_fd_pr__res_generic_m1 w=0.23 l=10m
R7 B B sky130_fd_pr__res_generic_m4 w=12.37 l=0.035
Rfloat0 x_inner 0 1e15
C1 x_inner C 1.5e-16
C2 net_12_5_3_75_m1 B 2e-16
C3 x_beta G 3e-16
C4 net_2_0_1_0 G 4e-16
C5 A C 1e-16
C6 C A 2.5e-16
C7 x_beta x_alpha 7e-16
C8 B C 8e-16
X1 A x_inner sky130_fd_pr__res_generic_po w=0.33 l=4
X2 A G C C sky130_fd_pr__nfet_01v8 ad=0.2109 pd=2.05 as=0.0888 ps=0.98 w=0.74 l=0.15
X3 x_inner G C C sky130_fd_pr__nfet_01v8 ad=0.2109 pd=2.05 as=0.0888 ps=0.98 w=0.74 l=0.15
.ends shorts
