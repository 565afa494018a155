* a netlist of another cell
.subckt other_cell A B
R1 A B 1k
.ends
