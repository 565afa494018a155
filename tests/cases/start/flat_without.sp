* tiny_pad, flat, whose first stage drives stage_n
.param stage_out=1
.subckt tiny_pad PAD OUT OE_N IN VDDIO VCCD VSSIO
* stage_out is named on comment and dot lines and in another subcircuit only
M1 stage_n PAD VSSIO VSSIO sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
M2 stage_n PAD VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
M3 IN stage_n VSSIO VSSIO sky130_fd_pr__nfet_01v8 w=1 l=0.15
M4 IN stage_n VCCD VCCD sky130_fd_pr__pfet_01v8 w=2 l=0.15
.ic v(stage_out)=0
.ends
.subckt tiny_spare a b
R1 a stage_out 100
R2 stage_out b 100
.ends
