# sky130 pad corners

set kits {
    sky130 {
        models  $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice
        netlist $PDK_ROOT/sky130A/libs.ref/sky130_fd_io/spice/sky130_fd_io.spice
        liberty $PDK_ROOT/sky130A/libs.ref/sky130_fd_io/lib
        bins    $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_fet.spice
        layout  $PDK_ROOT/sky130A/libs.ref/sky130_fd_io/mag
        rated   {vddio {1.65 5.50} vccd {1.35 1.95} temp {-55 150}}
    }
}

# RATED RANGE
# VDDIO and VCCD span the corners of the kit's Liberty files of both pads
# (libs.ref/sky130_fd_io/lib, sky130_fd_io__top_gpiov2_* and
# sky130_fd_io__top_xres4v2_*): VDDIO from 1v65 to 5v50 and VCCD from 1v35
# to 1v95. The kit's model files state no temperature range, so -55 to
# 150 C is a house limit. It holds the -40 to 125 C grid of the scale
# command with room for the points that it marks extrapolated.

# Corners whose core and IO devices share one process corner. The name is
# the kit's own, so every view has a shipped counterpart.
set corners {
    tt_tt_025C_1v80_3v30 {process tt vccd 1.80 vddio 3.30 temp 25}
    ss_ss_100C_1v60_1v65 {process ss vccd 1.60 vddio 1.65 temp 100}
    ss_ss_100C_1v60_3v00 {process ss vccd 1.60 vddio 3.00 temp 100}
    ff_ff_n40C_1v95_5v50 {process ff vccd 1.95 vddio 5.50 temp -40x}
}

set aliases {
    tt tt_tt_025C_1v80_3v30
    ss ss_ss_100C_1v60_1v65
    ff ff_ff_n40C_1v95_5v50
}

# IBIS COLUMNS
# typ is the corner and VDDIO given. min and max are the slow and fast
# extremes, and take their VDDIO by the nominal VDDIO of typ.
set columns {
    min {process ss temp 100 vccd 1.60}
    max {process ff temp -40 vccd 1.95}
}

set column_vddio {
    1.80 {min 1.65 max 1.95}
    3.30 {min 3.00 max 3.60}
    5.00 {min 4.50 max 5.50}
}
