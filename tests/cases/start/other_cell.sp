* a netlist of another cell, without tiny_pad
.subckt tiny_other PAD VDDIO VSSIO
M1 stage_out PAD VSSIO VSSIO sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
.ends
