* a stub of the pad, for option checks only
.subckt sky130_fd_io__top_xres4v2 PAD VDDIO VSSIO
R1 PAD VSSIO 1meg
.ends
