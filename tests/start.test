source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set start_cases [file join $tests_dir cases start]
set log_fixtures [file join $tests_dir fixtures ngspice]
set trips {rising 1.86 falling 1.33}

proc state_of {level approach {trips {}}} {
    osib::start::state $level $approach 3.3 $trips
}

# INTENDED STATE
test start-1 {a level within 1% of VDDIO of a rail takes that rail's state from either approach, without trip points} -body {
    list [state_of 0.0 high] [state_of 0.033 high] [state_of -0.033 high] \
        [state_of 3.3 low] [state_of 3.267 low] [state_of 3.3329 low]
} -result {low low low high high high}

test start-2 {a level just past 1% of a rail needs the trip points and is refused without them} -body {
    list [fails_with "a start level of 0.0331 V lies between the rails, so its state needs the trip points" {state_of 0.0331 high}] \
        [fails_with "a start level of 3.2669 V lies between the rails, so its state needs the trip points" {state_of 3.2669 low}] \
        [state_of 0.0331 high $trips] [state_of 3.2669 low $trips]
} -result {ok ok low high}

test start-3 {a level inside the hysteresis keeps the state of its approach} -body {
    list [state_of 1.5 low $trips] [state_of 1.5 high $trips] [state_of 1.34 low $trips] [state_of 1.85 high $trips]
} -result {low high low high}

test start-4 {coming from low, a level just past the rising trip point is high and one just short of it low} -body {
    list [state_of 1.861 low $trips] [state_of 1.859 low $trips]
} -result {high low}

test start-5 {coming from high, a level just past the falling trip point is low and one just short of it high} -body {
    list [state_of 1.329 high $trips] [state_of 1.331 high $trips]
} -result {low high}

test start-6 {trip points with the falling one above the rising one are refused, and the same two values the other way taken} -body {
    list [fails_with "trip points 1.86 V (falling) and 1.33 V (rising) do not lie in that order between 0 and 3.3 V" {
            state_of 1.5 low {rising 1.33 falling 1.86}
        }] \
        [state_of 1.5 low {rising 1.86 falling 1.33}] \
        [fails_with "trip points 1.86 V (falling) and 1.33 V (rising) do not lie in that order*" {
            state_of 1.5 high {falling 1.86 rising 1.33}
        }] \
        [state_of 1.5 high {falling 1.33 rising 1.86}]
} -result {ok low ok high}

test start-7 {a trip point at or beyond a rail is refused, and one just inside each rail taken} -body {
    set refused {}
    foreach bad {{rising 1.86 falling 0} {rising 1.86 falling -0.1} {rising 3.3 falling 1.33} {rising 3.4 falling 1.33}} {
        lappend refused [fails_with "trip points * do not lie in that order between 0 and 3.3 V" {state_of 1.5 low $bad}]
    }
    list $refused [state_of 0.5 high {rising 1.86 falling 0.001}] [state_of 3.0 low {rising 3.299 falling 1.33}]
} -result {{ok ok ok ok} high low}

test start-8 {trip points without a rising or a falling value are refused} -body {
    list [fails_with "trip points without a rising and a falling value: 'rising 1.86'" {state_of 1.5 low {rising 1.86}}] \
        [fails_with "trip points without a rising and a falling value: 'falling 1.33'" {state_of 1.5 low {falling 1.33}}] \
        [fails_with "trip points without a rising and a falling value: '1.86'" {state_of 1.5 low 1.86}]
} -result {ok ok ok}

test start-9 {a garbled level, VDDIO or trip point is refused} -body {
    list [fails_with "the start level is not a number: '1.3x'" {state_of 1.3x low $trips}] \
        [fails_with "the start level is not a number: ''" {state_of "" low $trips}] \
        [fails_with "the start level overflows a double: '1e999'" {state_of 1e999 low $trips}] \
        [fails_with "the start level's VDDIO is not a number: '3.3x'" {osib::start::state 1.5 low 3.3x $trips}] \
        [fails_with "the rising trip point is not a number: '1.86x'" {state_of 1.5 low {rising 1.86x falling 1.33}}] \
        [fails_with "the falling trip point overflows a double: '1e999'" {state_of 1.5 high {rising 1.86 falling 1e999}}]
} -result {ok ok ok ok ok ok}

test start-10 {an approach other than low or high is refused} -body {
    list [fails_with "the approach to a start level is low or high, not 'rise'" {state_of 1.5 rise $trips}] \
        [fails_with "the approach to a start level is low or high, not ''" {state_of 0.0 "" $trips}]
} -result {ok ok}

# MARGIN
test start-11 {the margin is positive past the deciding trip point and negative short of it, in volts} -body {
    lmap {level approach} {2.0 low 1.5 low 1.2 high 1.5 high} {
        format %.4g [osib::start::margin $level $approach 3.3 $trips]
    }
} -result {0.14 -0.36 0.13 -0.17}

test start-12 {a level at a rail has no margin} -body {
    list [osib::start::margin 0.0 high 3.3 $trips] [osib::start::margin 3.3 low 3.3 $trips] [osib::start::margin 0.033 low 3.3 $trips]
} -result {{} {} {}}

# READ-BACK CHECK
# Start of a gpiov2 point: IN on VCCD (1.8 V) and IN_H on VDDIO (3.3 V)
proc gpio_start {state} {
    set point [dict create vddio 3.3 vccd 1.8 temp 25 abstol 1e-12 alters {} post {}]
    dict get [osib::start::apply $point [osib::pad::load gpiov2] $state 1e-9] start
}

proc read_back {in in_h} {
    dict create osib_p0_state_in $in osib_p0_state_in_h $in_h
}

test start-13 {read-backs within 10% of their rail pass and return the levels read} -body {
    list [osib::start::check_point [read_back 1.63 2.98] 0 [gpio_start high]] \
        [osib::start::check_point [read_back 0.17 0.32] 0 [gpio_start low]]
} -result {{IN 1.63 IN_H 2.98} {IN 0.17 IN_H 0.32}}

test start-14 {a read-back just past 10% of its rail lies between and fails} -body {
    list [fails_with "point 0 reads IN at 1.61 V (between) before its input edge, where its start state high gives IN high" {
            osib::start::check_point [read_back 1.61 3.3] 0 [gpio_start high]
        }] \
        [fails_with "point 0 reads IN at 0.19 V (between) before its input edge, where its start state low gives IN low" {
            osib::start::check_point [read_back 0.19 0.0] 0 [gpio_start low]
        }]
} -result {ok ok}

test start-15 {a high read where low is wanted fails, and a low where high is wanted} -body {
    list [fails_with "point 0 reads IN at 1.8 V (high) before its input edge, where its start state low gives IN low" {
            osib::start::check_point [read_back 1.8 0.0] 0 [gpio_start low]
        }] \
        [fails_with "point 0 reads IN at 0 V (low) before its input edge, where its start state high gives IN high" {
            osib::start::check_point [read_back 0.0 3.3] 0 [gpio_start high]
        }]
} -result {ok ok}

test start-16 {a read-back that ngspice did not print fails} -body {
    fails_with "ngspice printed no IN_H for point 3, read before its input edge" {
        osib::start::check_point {osib_p3_state_in 1.8 osib_p0_state_in_h 3.3} 3 [gpio_start high]
    }
} -result ok

test start-17 {where only the second pin is wrong the check names that pin} -body {
    fails_with "point 0 reads IN_H at 0 V (low) before its input edge, where its start state high gives IN_H high" {
        osib::start::check_point [read_back 1.8 0.0] 0 [gpio_start high]
    }
} -result ok

# Logs of the gpiov2 strong locate run falling into 50 ohm to VDDIO on the
# schematic netlist, with the state node held for IN high and for IN low.
# PAD sits at VDDIO before the edge, so only high can hold.
proc gpio_point {state} {
    osib::start::apply [dict create vddio 3.3 vccd 1.8 temp 25 abstol 1e-12 alters {} post {}] [osib::pad::load gpiov2] $state 1e-9
}

test start-18 {a real run whose buffer holds the state its history gives passes and returns the levels read} -body {
    lassign [osib::ngspice::check_log [osib::read_file [file join $log_fixtures vt_state_held.log.txt]] [list [gpio_point high]]] figures status
    dict get $status states
} -result {{IN 1.8 IN_H 3.3}}

test start-19 {a real run whose buffer flips once the state node is let go is refused, naming IN} -body {
    fails_with "point 0 reads IN at 1.79678 V (high) before its input edge, where its start state low gives IN low" {
        osib::ngspice::check_log [osib::read_file [file join $log_fixtures vt_state_flips.log.txt]] [list [gpio_point low]]
    }
} -result ok

# DECK
test start-20 {the state level sits at 0 for high and at VDDIO for low on a pad whose node is low while PAD reads high} -body {
    set pad [osib::pad::load gpiov2]
    set point [dict create vddio 3.3 vccd 1.8 temp 25 abstol 1e-12 alters {{Vctl_oe_n dc=3.3}} post {}]
    set flipped $pad
    dict set flipped input_state high 1
    list [dict get $pad input_state high] \
        [dict get [osib::start::apply $point $pad high 1e-9] alters] \
        [dict get [osib::start::apply $point $pad low 1e-9] alters] \
        [dict get [osib::start::apply $point $flipped high 1e-9] alters]
} -result {0 {{Vctl_oe_n dc=3.3} {Vstate_level dc=0}} {{Vctl_oe_n dc=3.3} {Vstate_level dc=3.3}} {{Vctl_oe_n dc=3.3} {Vstate_level dc=3.3}}}

test start-21 {the outputs are read at 0.9 of the time to the input edge, each with its rail and wanted level} -body {
    set point [osib::start::apply [dict create vddio 3.3 vccd 1.8 temp 25 abstol 1e-12 alters {} post {}] [osib::pad::load gpiov2] low 2e-9]
    set start [dict get $point start]
    list [dict get $point post] [dict get $start state] [osib::g [dict get $start time]] [dict get $start pins]
} -result {{{meas tran osib_p@_state_in find v(open_IN) at=1.8e-09} {meas tran osib_p@_state_in_h find v(open_IN_H) at=1.8e-09}} low 1.8e-09 {IN {figure state_in rail 1.8 want low} IN_H {figure state_in_h rail 3.3 want low}}}

# The node is released over 10 ps, so the read at 0.9 of the edge time must
# come after it. That puts the limit on the edge at 11.11 ps.
test start-22 {an input edge at or before the release is refused, and one whose read falls just after the release taken} -body {
    set pad [osib::pad::load gpiov2]
    set point [dict create vddio 3.3 vccd 1.8 temp 25 abstol 1e-12 alters {} post {}]
    set refused {}
    foreach edge {0 5e-12 10e-12 11.1e-12} {
        lappend refused [fails_with "the input edge at * s leaves no time after the state node is released to read the outputs back" {osib::start::apply $point $pad high $edge}]
    }
    list $refused [dict get [osib::start::apply $point $pad high 11.2e-12] start time]
} -result {{ok ok ok ok} 1.008e-11}

test start-23 {a start state other than low or high is refused} -body {
    set pad [osib::pad::load gpiov2]
    set point [dict create vddio 3.3 vccd 1.8 temp 25 abstol 1e-12 alters {} post {}]
    list [fails_with "a start state is low or high, not 'up'" {osib::start::apply $point $pad up 1e-9}] \
        [fails_with "a start state is low or high, not ''" {osib::start::apply $point $pad "" 1e-9}]
} -result {ok ok}

# STATE NODE
# A made-up pad: the first stage's output is stage_out, flat in the
# extraction and two instances down in the schematic
set state_pad [dict create name tiny subckt tiny_pad input_state \
    {node {extracted stage_out schematic xbuf.xstage.stage_out} domain vccd high 0 pins {IN 1}}]

proc with_node {netlist_name node} {
    set pad $::state_pad
    dict set pad input_state node $netlist_name $node
    return $pad
}

test start-24 {a flat netlist whose pad subcircuit uses the node on an element line has it} -body {
    list [osib::start::node_name $state_pad extracted] [osib::start::check_node $state_pad [file join $start_cases flat.sp] extracted]
} -result {xdut.stage_out stage_out}

test start-25 {a wrapper that includes one flat netlist is checked on the netlist it includes} -body {
    in_scratch {
        osib::write_file wrapper.sp "* wrapper\n.include \"[file join $start_cases flat.sp]\"\n"
        list [osib::start::check_node $state_pad [file join [pwd] wrapper.sp] extracted] \
            [fails_with "the input buffer state node stage_out is on no element of tiny_pad" {
                osib::write_file wrapper_without.sp "* wrapper\n.include \"[file join $start_cases flat_without.sp]\"\n"
                osib::start::check_node $state_pad [file join [pwd] wrapper_without.sp] extracted
            }]
    }
} -result {stage_out ok}

test start-26 {a flat netlist that names the node only on comment and dot lines or in another subcircuit is refused} -body {
    fails_with "the input buffer state node stage_out is on no element of tiny_pad" {
        osib::start::check_node $state_pad [file join $start_cases flat_without.sp] extracted
    }
} -result ok

# ngspice replaces a subcircuit's ports by the nodes of its instance line,
# so xdut.pad is a new node of its own and a hold on it holds nothing. The
# same goes for a port at the end of a path.
test start-27 {a node that is a port of the pad's subcircuit, or of the last subcircuit of a path, is refused} -body {
    list [fails_with "the input buffer state node pad is a port of tiny_pad, which a hold from outside cannot reach" {
            osib::start::check_node [with_node extracted PAD] [file join $start_cases flat.sp] extracted
        }] \
        [fails_with "the input buffer state node xbuf.xstage.out is a port of tiny_stage, which a hold from outside cannot reach" {
            osib::start::check_node [with_node schematic xbuf.xstage.out] [file join $start_cases hierarchy.sp] schematic
        }]
} -result {ok ok}

test start-28 {a path through two instances down to an element that uses the node is found} -body {
    list [osib::start::node_name $state_pad schematic] [osib::start::check_node $state_pad [file join $start_cases hierarchy.sp] schematic]
} -result {xdut.xbuf.xstage.stage_out xbuf.xstage.stage_out}

test start-29 {a path whose middle instance is missing is refused} -body {
    fails_with "the input buffer state node xbuf.xstage.stage_out: tiny_buf has no instance xstage" {
        osib::start::check_node $state_pad [file join $start_cases hierarchy_cut.sp] schematic
    }
} -result ok

test start-30 {a netlist without the pad's subcircuit is refused} -body {
    list [fails_with "the netlist other_cell.sp has no subcircuit tiny_pad to hold the input buffer state node in" {osib::start::check_node $state_pad [file join $start_cases other_cell.sp] extracted}] \
        [fails_with "the netlist other_cell.sp has no subcircuit tiny_pad to hold the input buffer state node in" {osib::start::check_node $state_pad [file join $start_cases other_cell.sp] schematic}]
} -result {ok ok}

test start-31 {a netlist for which the pad names no state node is refused} -body {
    fails_with "pads/tiny.tcl names no input buffer state node for the file other.sp netlist" {
        osib::start::node_name $state_pad "file other.sp"
    }
} -result ok

cleanupTests
