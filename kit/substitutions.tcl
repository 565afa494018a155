# Netlist stand-ins
#
# The gate-grounded esd_nfet_g5v0d10v5 of W=5.4 L=0.6 has no model bin (the
# kit's bins start at W=17.5), and ngspice stops with "could not find a valid
# modelname". It is replaced by an nfet_g5v0d10v5 of the same geometry.

set substitutions {
    {
        subckt sky130_fd_io__signal_5_sym_hv_local_5term
        instance XI1
        from sky130_fd_pr__esd_nfet_g5v0d10v5
        to sky130_fd_pr__nfet_g5v0d10v5
        reason "W=5.4 L=0.6 has no esd_nfet_g5v0d10v5 bin"
    }
}
