# sky130_fd_io__top_gpiov2

set subckt sky130_fd_io__top_gpiov2
set pad_pin PAD

# port order of the kit's .SUBCKT line
set ports {
    AMUXBUS_A AMUXBUS_B ANALOG_EN ANALOG_POL ANALOG_SEL DM[2] DM[1] DM[0]
    ENABLE_H ENABLE_INP_H ENABLE_VDDA_H ENABLE_VDDIO ENABLE_VSWITCH_H HLD_H_N
    HLD_OVR IB_MODE_SEL IN IN_H INP_DIS OE_N OUT PAD PAD_A_ESD_0_H
    PAD_A_ESD_1_H PAD_A_NOESD_H SLOW TIE_HI_ESD TIE_LO_ESD VCCD VCCHIB VDDA
    VDDIO VDDIO_Q VSSA VSSD VSSIO VSSIO_Q VSWITCH VTRIP_SEL
}

# SUPPLIES
set rails {
    VDDIO vddio  VDDIO_Q vddio  VDDA vddio  VSWITCH vddio
    VCCD vccd    VCCHIB vccd
    VSSIO ground VSSIO_Q ground VSSD ground VSSA ground
}

# SIGNAL DOMAINS
set domains {
    ANALOG_EN vccd  ANALOG_POL vccd  ANALOG_SEL vccd
    DM[2] vccd  DM[1] vccd  DM[0] vccd
    ENABLE_H vddio  ENABLE_INP_H vddio  ENABLE_VDDA_H vddio
    ENABLE_VDDIO vccd  ENABLE_VSWITCH_H vddio  HLD_H_N vddio
    HLD_OVR vccd  IB_MODE_SEL vccd  INP_DIS vccd  OE_N vccd  OUT vccd
    SLOW vccd  VTRIP_SEL vccd
    IN vccd  IN_H vddio
}

# pins that only hold the pad in its operating state
set hold {
    ENABLE_H 1  HLD_H_N 1  ENABLE_VDDA_H 1  ENABLE_VDDIO 1
    HLD_OVR 0  IB_MODE_SEL 0  VTRIP_SEL 0
    ANALOG_EN 0  ANALOG_POL 0  ANALOG_SEL 0
    ENABLE_INP_H 0  ENABLE_VSWITCH_H 0
}

# pins left open in every bench
set open {AMUXBUS_A AMUXBUS_B IN IN_H PAD_A_ESD_0_H PAD_A_ESD_1_H PAD_A_NOESD_H TIE_HI_ESD TIE_LO_ESD}

# CONFIGURATIONS
# Drive-mode codes follow the bufif1 strengths per DM value in the kit's
# behavioural Verilog. The modes bench confirms each before use.
set configs {
    strong      {pins {DM[2] 1 DM[1] 1 DM[0] 0 SLOW 0 OE_N 0 INP_DIS 0} model_type 3-state  drives {low high}}
    strong_slow {pins {DM[2] 1 DM[1] 1 DM[0] 0 SLOW 1 OE_N 0 INP_DIS 0} model_type 3-state  drives {low high}}
    opendrain   {pins {DM[2] 1 DM[1] 0 DM[0] 0 SLOW 0 OE_N 0 INP_DIS 0} model_type Open_drain drives {low}}
    input       {pins {DM[2] 0 DM[1] 0 DM[0] 1 SLOW 0 OE_N 1 INP_DIS 0} model_type Input    drives {}}
}

# data input of the driver, its enable and the input buffer's output
set data_pin OUT
set enable_pin OE_N
set input_pin IN

# INPUT BUFFER STATE
# The Schmitt trigger's own state node is the output of its first stage,
# low while the buffer reads PAD high. Each transient holds it at the
# level that the pad's history gives during the operating point and lets
# it go at zero, because with PAD inside the hysteresis the operating
# point can land in either state. IN and IN_H are read back before the
# input edge.
set input_state {
    node {extracted xipath_q0_xi106_xbuf_q0_in_b schematic xipath_q0.xi106.xbuf_q0.in_b}
    domain vddio
    high 0
    pins {IN 1 IN_H 1}
}

# Window seeds for the 50 ohm V-T runs. They size the transient only and
# never reach a figure. Into 50 ohm the strong driver ends its fast edge
# with a tail of 20 to 30 ns, hence the settle constant. With SLOW at 1
# both edges into 50 ohm take some 40 ns from 20 to 80%, and the
# open-drain pulldown into 50 ohm to VDDIO stalls near 2.4 V and then
# falls with a time constant of some 40 ns.
set vt_seed {
    strong      {delay 4e-9 settle 25e-9}
    strong_slow {delay 8e-9 settle 50e-9}
    opendrain   {delay 4e-9 settle 50e-9}
}

# Circuit behind a model's waveforms, for the IBIS file's notes. Found from
# the node waveforms of the extracted netlist (probes/tail.tcl).
set model_notes {
    strong {The rising edge ends in a slow tail that the pad's own predriver makes. A self-timed assist (nbias_out) lets go of the gate of 26 of the 46 pull-up legs (pu_h_n[3]) while it is still some 0.85 V above ground (extracted netlist at typ), and weak 0.42/4 um fingers finish it, so PAD follows that gate with its time constant. The tail does not change with the input edge, the window or a ten times smaller step.}
}
