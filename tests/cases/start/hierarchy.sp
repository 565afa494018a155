* tiny_pad with its input stage two instances down
.subckt tiny_stage in out vhigh vlow
M1 stage_out in vlow vlow sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
M2 stage_out in vhigh vhigh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
M3 out stage_out vlow vlow sky130_fd_pr__nfet_01v8 w=1 l=0.15
M4 out stage_out vhigh vhigh sky130_fd_pr__pfet_01v8 w=2 l=0.15
.ends
.subckt tiny_buf pad out vddio vccd vss
Xstage pad out vddio vss tiny_stage
.ends
.subckt tiny_pad PAD OUT OE_N IN VDDIO VCCD VSSIO
Xbuf PAD IN VDDIO VCCD VSSIO tiny_buf
.ends
