# sky130_fd_io__top_xres4v2

set subckt sky130_fd_io__top_xres4v2
set pad_pin PAD

# port order of the kit's .SUBCKT line
set ports {
    AMUXBUS_A AMUXBUS_B DISABLE_PULLUP_H EN_VDDIO_SIG_H ENABLE_H ENABLE_VDDIO
    FILT_IN_H INP_SEL_H PAD PAD_A_ESD_H PULLUP_H TIE_HI_ESD TIE_LO_ESD
    TIE_WEAK_HI_H VCCD VCCHIB VDDA VDDIO VDDIO_Q VSSA VSSD VSSIO VSSIO_Q
    VSWITCH XRES_H_N
}

# SUPPLIES
set rails {
    VDDIO vddio  VDDIO_Q vddio  VDDA vddio  VSWITCH vddio
    VCCD vccd    VCCHIB vccd
    VSSIO ground VSSIO_Q ground VSSD ground VSSA ground
}

# SIGNAL DOMAINS
# ENABLE_VDDIO alone enters a VCCHIB inverter in the input buffer. The other
# controls reach gates on VDDIO or VDDIO_Q.
set domains {
    ENABLE_H vddio  EN_VDDIO_SIG_H vddio  INP_SEL_H vddio  FILT_IN_H vddio
    DISABLE_PULLUP_H vddio  ENABLE_VDDIO vccd
    PULLUP_H vddio  XRES_H_N vddio
}

# pins that only hold the pad in its operating state
# EN_VDDIO_SIG_H high runs the PAD input stage from VDDIO. Low, with ENABLE_H
# high, moves it onto VCCHIB and lowers both trip points. ENABLE_VDDIO is high
# with ENABLE_H, as in the enabled PAD to XRES_H_N arcs of the kit's Verilog.
set hold {
    ENABLE_H 1  ENABLE_VDDIO 1  EN_VDDIO_SIG_H 1
}

# pins left open in every bench
# PULLUP_H is the far end of the switched pull-up and has no path to PAD
# inside the cell. It stays open, so the pull-up never loads the pad.
set open {
    AMUXBUS_A AMUXBUS_B PAD_A_ESD_H PULLUP_H TIE_HI_ESD TIE_LO_ESD
    TIE_WEAK_HI_H XRES_H_N
}

# CONFIGURATIONS
# INP_SEL_H low passes the buffered PAD to the filter, so FILT_IN_H is unused
# and held low. DISABLE_PULLUP_H high turns off the pull-up PMOS.
set configs {
    input {pins {INP_SEL_H 0 FILT_IN_H 0 DISABLE_PULLUP_H 1} model_type Input drives {}}
}

# output of the input buffer seen by a threshold sweep
set input_pin XRES_H_N

# INPUT BUFFER STATE
# The input stage's Schmitt trigger holds its state on the output of its
# first stage, low while the buffer reads PAD high. XRES_H_N follows PAD
# through the filter and a second hysteretic inverter.
set input_state {
    node {extracted xgpio_inbuf_q0_pad_inv schematic xgpio_inbuf_q0.pad_inv}
    domain vddio
    high 0
    pins {XRES_H_N 1}
}

# no driver
set data_pin ""
set enable_pin ""
set vt_seed {}
