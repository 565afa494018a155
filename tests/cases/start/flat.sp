* tiny_pad, flat as an extraction writes it
.subckt tiny_pad PAD OUT OE_N IN VDDIO VCCD VSSIO
M1 stage_out PAD VSSIO VSSIO sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
M2 stage_out PAD VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
M3 IN stage_out VSSIO VSSIO sky130_fd_pr__nfet_01v8 w=1 l=0.15
M4 IN stage_out VCCD VCCD sky130_fd_pr__pfet_01v8 w=2 l=0.15
C1 stage_out VSSIO 1.2e-15
.ends
