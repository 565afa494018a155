* Two pfet stacks of the output control, each finger its own instance, as
* the extraction draws them. net29 is held by leakage alone.
.subckt stack n8 g70 g2 vdd
X266 n8 g70 net29 vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.14 pd=1.28 as=0.14 ps=1.28 w=1 l=0.6
X1015 n8 g70 net29 vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.14 pd=1.28 as=0.14 ps=1.28 w=1 l=0.6
X721 net29 g2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.14 pd=1.28 as=0.14 ps=1.28 w=1 l=0.6
X2037 net29 g2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.14 pd=1.28 as=0.14 ps=1.28 w=1 l=0.6
Cw1 net29 vdd 8.2e-17
.ends
