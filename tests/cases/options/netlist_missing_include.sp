* a wrapper of a netlist which is not there
.include "nokit_cells.sp"
