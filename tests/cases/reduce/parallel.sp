* Parallel transistors as Magic extracts them, with the kit's models
.subckt cells d g s b dp gp sp bp
X1 d g s b sky130_fd_pr__nfet_01v8 ad=0.2109 pd=2.05 as=0.0888 ps=0.98 w=0.74 l=0.15
X2 d g s b sky130_fd_pr__nfet_01v8 ad=0.2109 pd=2.05 as=0.0888 ps=0.98 w=0.74 l=0.15 m=2
X3 d g s b sky130_fd_pr__nfet_01v8 ad=0.2109 pd=2.05 as=0.0888 ps=0.98 w=0.74 l=0.15
X4 dp gp sp bp sky130_fd_pr__pfet_01v8 ad=0.42 pd=3.28 as=0.1125 ps=1.25 w=1 l=0.15
X5 sp gp dp bp sky130_fd_pr__pfet_01v8 ad=0.1125 pd=1.25 as=0.42 ps=3.28 w=1 l=0.15
X6 sp gp dp bp sky130_fd_pr__pfet_01v8 ad=0.1125 pd=1.25 as=0.42 ps=3.28 w=1 l=0.15
.ends cells
