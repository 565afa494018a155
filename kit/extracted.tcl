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
