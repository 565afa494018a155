namespace eval osib::start {
    variable conductance 1.0       ;# siemens, the hold on the state node during the operating point
    variable release 10e-12        ;# the hold fades to nothing over this time after zero
    variable read_share 0.9        ;# outputs read at this share of the time to the input edge
    variable rail_share 0.01       ;# a start level this close to a rail needs no trip points
    variable logic_share 0.1       ;# a read-back within this share of a rail is that rail's level
}

# INTENDED STATE
# The input buffer starts as the pad's history leaves it. PAD came to its
# start level from the opposite state of the bench (approach), and the
# Schmitt trigger switched on the way only if PAD crossed the trip point on
# that side: the rising one coming from low, the falling one coming from
# high. Inside the hysteresis both states are stable, which is where this
# choice matters. A level at a rail is beyond every trip point.
proc osib::start::state {level approach vddio {trips {}}} {
    variable rail_share
    set level [osib::number $level "the start level"]
    set vddio [osib::number $vddio "the start level's VDDIO"]
    if {$approach ni {low high}} {
        osib::fail "the approach to a start level is low or high, not '$approach'"
    }
    if {$vddio <= 0} {
        osib::fail "the start level's VDDIO is [osib::g $vddio] V"
    }
    if {abs($level) <= $rail_share * $vddio} {
        return low
    }
    if {abs($level - $vddio) <= $rail_share * $vddio} {
        return high
    }
    if {![llength $trips]} {
        osib::fail "a start level of [osib::g $level] V lies between the rails, so its state needs the trip points"
    }
    lassign [trip_pair $trips $vddio] rising falling
    if {$approach eq "low"} {
        return [expr {$level > $rising ? "high" : "low"}]
    }
    expr {$level < $falling ? "low" : "high"}
}

proc osib::start::trip_pair {trips vddio} {
    if {[catch {dict size $trips}] || ![dict exists $trips rising] || ![dict exists $trips falling]} {
        osib::fail "trip points without a rising and a falling value: '$trips'"
    }
    set rising [osib::number [dict get $trips rising] "the rising trip point"]
    set falling [osib::number [dict get $trips falling] "the falling trip point"]
    if {!($falling > 0 && $falling < $rising && $rising < $vddio)} {
        osib::fail "trip points [osib::g $falling] V (falling) and [osib::g $rising] V (rising) do not lie in that order between 0 and [osib::g $vddio] V"
    }
    list $rising $falling
}

# Distance of a start level from the trip point that decided its state,
# in volts, for the report. A level at a rail has none.
proc osib::start::margin {level approach vddio trips} {
    variable rail_share
    if {abs($level) <= $rail_share * $vddio || abs($level - $vddio) <= $rail_share * $vddio || ![llength $trips]} {
        return ""
    }
    lassign [trip_pair $trips $vddio] rising falling
    expr {$approach eq "low" ? $level - $rising : $falling - $level}
}

# STATE NODE
# The node that a deck holds, named as the netlist names it: flat in the
# extraction, a path of instances in the schematic hierarchy
proc osib::start::node_name {pad netlist_name} {
    set nodes [dict get $pad input_state node]
    if {![dict exists $nodes $netlist_name]} {
        osib::fail "pads/[dict get $pad name].tcl names no input buffer state node for the $netlist_name netlist"
    }
    string cat xdut. [string tolower [dict get $nodes $netlist_name]]
}

# The node must exist inside the subcircuit, because an element on a node
# that the netlist lacks makes a new node of its own and holds nothing. A
# port is no such node either: ngspice puts the instance's own net in its
# place, so xdut.PORT names a new node too. A flat netlist must use the
# name on an element line of the pad's subcircuit, and a path must name an
# instance in each subcircuit down to one that uses the last part.
proc osib::start::check_node {pad netlist_file netlist_name} {
    set node [string range [node_name $pad $netlist_name] 5 end]
    set lines [osib::netlist::logical_lines [osib::read_file [osib::kit::netlist_file $netlist_file]]]
    set subckts [osib::netlist::subckts $lines]
    set cell [string tolower [dict get $pad subckt]]
    if {![dict exists $subckts $cell last]} {
        osib::fail "the netlist [file tail [osib::kit::netlist_file $netlist_file]] has no subcircuit [dict get $pad subckt] to hold the input buffer state node in"
    }
    set parts [split $node .]
    foreach instance [lrange $parts 0 end-1] {
        if {[catch {osib::netlist::find_instance $lines $subckts $cell $instance} index]} {
            osib::fail "the input buffer state node $node: [dict get $subckts $cell name] has no instance $instance"
        }
        set cell [string tolower [dict get [osib::netlist::element [lindex $lines $index]] model]]
        if {![dict exists $subckts $cell last]} {
            osib::fail "the input buffer state node $node: $instance is no subcircuit"
        }
    }
    set name [lindex $parts end]
    if {$name in [lmap port [dict get $subckts $cell ports] {string tolower $port}]} {
        osib::fail "the input buffer state node $node is a port of [dict get $subckts $cell name], which a hold from outside cannot reach"
    }
    set first [dict get $subckts $cell first]
    set last [dict get $subckts $cell last]
    for {set index [expr {$first + 1}]} {$index < $last} {incr index} {
        set line [lindex $lines $index]
        if {[string index $line 0] in {* . ""}} continue
        if {$name in [lmap word [dict get [osib::netlist::element $line] nodes] {string tolower $word}]} {
            return $node
        }
    }
    osib::fail "the input buffer state node $node is on no element of [dict get $subckts $cell name]"
}

# DECK
# The hold is a current that pulls the node to its level with a
# conductance of 1 S while the operating point is found, so that the
# trigger's own drive of some milliamperes moves it by a few millivolts.
# It fades over 10 ps after zero. A .ic would hold it the same way, but a
# level in a .ic line cannot change between the points of one session.
proc osib::start::deck_text {node} {
    variable conductance
    variable release
    join [list \
        "Vstate_level state_level 0 dc 0" \
        "Vstate_gate state_gate 0 pwl(0 [osib::g $conductance] [osib::g $release] 0)" \
        "Bstate $node 0 i = v(state_gate) * (v($node) - v(state_level))"] \n
}

# Level in volts of the state node for a buffer state
proc osib::start::node_level {pad state supplies} {
    set spec [dict get $pad input_state]
    set logic [expr {($state eq "high") == [dict get $spec high]}]
    expr {$logic ? [dict get $supplies [dict get $spec domain]] : 0.0}
}

# A point starts in state, and the buffer's outputs are read at time,
# after the release and before the input edge that comes at edge
proc osib::start::apply {point pad state edge} {
    variable read_share
    variable release
    if {$state ni {low high}} {
        osib::fail "a start state is low or high, not '$state'"
    }
    set supplies [osib::deck::supplies $point]
    set time [expr {$read_share * $edge}]
    if {$time <= $release} {
        osib::fail "the input edge at [osib::g $edge] s leaves no time after the state node is released to read the outputs back"
    }
    dict lappend point alters "Vstate_level dc=[osib::g [node_level $pad $state $supplies]]"
    set pins [dict create]
    dict for {pin follows} [dict get $pad input_state pins] {
        set node [osib::bench::pin_node $pad $pin]
        set want [expr {($state eq "high") == $follows ? "high" : "low"}]
        dict set pins $pin [dict create figure [figure_name $pin] rail [dict get $supplies [dict get $pad domains $pin]] want $want]
        dict lappend point post "meas tran osib_p@_[figure_name $pin] find v($node) at=[format %.6g $time]"
    }
    dict set point start [dict create state $state time $time pins $pins]
    return $point
}

proc osib::start::figure_name {pin} {
    string cat state_ [string tolower [osib::deck::node $pin]]
}

# LOG CHECK
# Each output read back must sit within a tenth of its rail of the level
# that the state gives. Returns the levels read, by pin.
proc osib::start::check_point {figures index start} {
    variable logic_share
    set read [dict create]
    dict for {pin spec} [dict get $start pins] {
        set name osib_p${index}_[dict get $spec figure]
        if {![dict exists $figures $name]} {
            osib::fail "ngspice printed no $pin for point $index, read before its input edge"
        }
        set value [dict get $figures $name]
        set rail [dict get $spec rail]
        if {$value < $logic_share * $rail} {
            set seen low
        } elseif {$value > (1 - $logic_share) * $rail} {
            set seen high
        } else {
            set seen between
        }
        if {$seen ne [dict get $spec want]} {
            osib::fail "point $index reads $pin at [osib::g $value] V ($seen) before its input edge, where its start state [dict get $start state] gives $pin [dict get $spec want]"
        }
        dict set read $pin $value
    }
    return $read
}
