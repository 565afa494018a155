# Options of the extracted netlist
#
# These lines end build/netlist/CELL.extracted.sp, so that signoff's runs
# of the file get them too. A .option in an included file survives reset.

set extracted_options {
    {* a shunt of 1e12 ohm from every node to ground lets the operating point converge without gmin and source stepping}
    {.option rshunt=1e12}
    {* Newton's current test at 100 pA. At 1 pA the weak nodes of the layout (predriver stack nodes beyond the rails, floating metal) stall the transients that hold the pad high, and the benches that read picoampere currents set 1 pA again in their own control script.}
    {.option abstol=1e-10}
}

# Magic's metal and local interconnect resistors (under about 0.3 ohm in both pads) are shorted and their nets merged, except between two ports.
set shorted_resistors {
    sky130_fd_pr__res_generic_l1
    sky130_fd_pr__res_generic_m1
    sky130_fd_pr__res_generic_m2
    sky130_fd_pr__res_generic_m3
    sky130_fd_pr__res_generic_m4
    sky130_fd_pr__res_generic_m5
}

# Internal nodes of each transistor instance, each of which rshunt shunts:
# the drain and source behind their resistances, and body, dbody and sbody
# of BSIM4 with rbodymod=1, five in all as ngspice counts the equations of
# each fet model of the kit
set internal_nodes {drain 1 source 1 body 3}
