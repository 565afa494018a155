namespace eval osib::deck {}

proc osib::deck::node {pin} {
    string map {[ _ ] {}} $pin
}

proc osib::deck::fill {template fields} {
    set text [osib::read_file [osib::path decks $template]]
    set out ""
    set start 0
    foreach {match name} [regexp -all -inline -indices {\{([a-z_]+)\}} $text] {
        set word [string range $text {*}$name]
        if {![dict exists $fields $word]} {
            osib::fail "deck template $template needs field '$word'"
        }
        append out [string range $text $start [expr {[lindex $match 0] - 1}]] [dict get $fields $word]
        set start [expr {[lindex $match 1] + 1}]
    }
    append out [string range $text $start end]
}

# Supplies in volts by domain
proc osib::deck::supplies {point} {
    dict create vddio [dict get $point vddio] vccd [dict get $point vccd] ground 0.0
}

# Header: models, netlist, rails, control sources and the pad instance.
# Pins that a bench drives itself are left to its body. The session's
# temperature is also set by .temp, so that nothing is evaluated at
# ngspice's default of 27 C when the deck is read.
proc osib::deck::header {pad corner bench setup own} {
    set rails {}
    dict for {port rail} [dict get $pad rails] {
        set value [dict get {vddio {{osib_vddio}} vccd {{osib_vccd}} ground 0} $rail]
        lappend rails "Vrail_[node $port] [node $port] 0 dc $value"
    }
    set controls {}
    foreach pin [controls $pad $own] {
        lappend controls "Vctl_[node $pin] [node $pin] 0 dc 0"
    }
    set instance "Xdut"
    foreach port [dict get $pad ports] {
        if {$port in [dict get $pad open]} {
            append instance " open_[node $port]"
        } else {
            append instance " [node $port]"
        }
    }
    append instance " [dict get $pad subckt]"

    if {[dict get $setup header] ne ""} {
        set models ".include \"[dict get $setup header]\""
    } else {
        set models ".lib \"[dict get $setup models]\" [dict get $corner process]"
    }
    fill header.sp [dict create bench $bench subckt [dict get $pad subckt] corner [dict get $corner name] \
        models $models netlist [dict get $setup netlist] \
        vddio [dict get $setup vddio] vccd [dict get $setup vccd] temp [osib::g [dict get $setup temp]] \
        rails [join $rails \n] controls [join $controls \n] instance $instance]
}

proc osib::deck::controls {pad own} {
    set pins {}
    foreach pin [dict keys [dict get $pad domains]] {
        if {$pin in $own || $pin in [dict get $pad open]} continue
        lappend pins $pin
    }
    return $pins
}

# Parameters that each point changes against the points before it
proc osib::deck::param_changes {points} {
    set params {}
    set changes {}
    foreach point $points {
        set changed {}
        dict for {name value} [dict get $point params] {
            if {![dict exists $params $name] || [dict get $params $name] != $value} {
                dict set changed $name $value
                dict set params $name $value
            }
        }
        lappend changes $changed
    }
    return $changes
}

# Control script. Per point: alterparam and reset where a parameter
# changes, then option temp, the bench's own options and every alter,
# then the analysis. reset drops an earlier option temp, option and alter,
# so nothing may be set before it. The option listing after the analysis
# shows the tolerances that it ran with.
proc osib::deck::control {points {prelude {}}} {
    set lines [concat {.control {set num_threads=1}} $prelude]
    set index 0
    foreach point $points changed [param_changes $points] {
        lappend lines "* point $index"
        dict for {name value} $changed {
            lappend lines "alterparam $name=$value"
        }
        if {[dict size $changed]} {
            lappend lines reset
        }
        lappend lines "option temp=[dict get $point temp]"
        dict for {name value} [dict get $point options] {
            lappend lines "option $name=$value"
        }
        foreach alter [dict get $point alters] {
            lappend lines "alter $alter"
        }
        lappend lines [dict get $point analysis] option
        lappend lines {*}[string map [list @ $index] [dict get $point post]]
        incr index
    }
    lappend lines .endc .end
    join $lines \n
}

# Alters that set each control pin to its level at a point
proc osib::deck::pin_alters {pad levels point} {
    set supplies [supplies $point]
    set alters {}
    dict for {pin bit} $levels {
        lappend alters "Vctl_[node $pin] dc=[osib::g [osib::pad::level $pad $pin $bit $supplies]]"
    }
    return $alters
}
