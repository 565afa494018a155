namespace eval osib::pad {
    variable keys {subckt pad_pin ports rails domains hold open configs data_pin enable_pin input_pin input_state vt_seed}
    variable model_types {3-state Open_drain Input}
}

proc osib::pad::load {name {folder ""}} {
    variable keys
    if {$folder eq ""} {
        set folder [osib::path pads]
    }
    set file [file join $folder $name.tcl]
    if {![regexp {^[a-z0-9_]+$} $name] || ![file exists $file]} {
        set known [lmap f [glob -nocomplain -tails -directory $folder *.tcl] {file rootname $f}]
        osib::fail "unknown pad '$name' (known: [join [lsort $known] {, }])"
    }
    set shown pads/$name.tcl
    set values [osib::data::read $file $shown]
    foreach key [dict keys $values] {
        if {$key ni $keys && $key ne "model_notes"} {
            osib::fail "$shown: unknown key $key (known: [join $keys {, }], model_notes)"
        }
    }
    set pad [dict create name $name]
    foreach key $keys {
        dict set pad $key [osib::data::get $values $shown $key]
    }
    dict set pad model_notes [expr {[dict exists $values model_notes] ? [dict get $values model_notes] : {}}]
    check $pad $shown
    return $pad
}

# PAD CHECKS
proc osib::pad::check {pad shown} {
    variable model_types
    set ports [osib::data::list_of [dict get $pad ports] $shown ports]
    if {![llength $ports] || [llength [lsort -unique $ports]] != [llength $ports]} {
        osib::fail "$shown: ports must be a list of distinct names"
    }
    if {![regexp {^[A-Za-z0-9_]+$} [dict get $pad subckt]]} {
        osib::fail "$shown: subckt is not one name: '[dict get $pad subckt]'"
    }
    port_of $pad $shown pad_pin [dict get $pad pad_pin]

    dict for {pin rail} [osib::data::dict_of [dict get $pad rails] $shown rails] {
        port_of $pad $shown rails $pin
        if {$rail ni {vddio vccd ground}} {
            osib::fail "$shown: rails: $pin is on '$rail', not vddio, vccd or ground"
        }
    }
    dict for {pin domain} [osib::data::dict_of [dict get $pad domains] $shown domains] {
        port_of $pad $shown domains $pin
        if {$domain ni {vddio vccd}} {
            osib::fail "$shown: domains: $pin is in '$domain', not vddio or vccd"
        }
    }
    levels $pad $shown hold [dict get $pad hold]
    foreach pin [osib::data::list_of [dict get $pad open] $shown open] {
        port_of $pad $shown open $pin
    }

    set configs [osib::data::dict_of [dict get $pad configs] $shown configs]
    if {![dict size $configs]} {
        osib::fail "$shown: configs holds no configuration"
    }
    set drivers 0
    dict for {mode config} $configs {
        if {![regexp {^[a-z0-9_]+$} $mode]} {
            osib::fail "$shown: configs: '$mode' is not a mode name (lower case, digits and _)"
        }
        set config [osib::data::dict_of $config $shown "configs $mode"]
        foreach key {pins model_type drives} {
            if {![dict exists $config $key]} {
                osib::fail "$shown: configs $mode gives no $key"
            }
        }
        levels $pad $shown "configs $mode pins" [dict get $config pins]
        set type [dict get $config model_type]
        if {$type ni $model_types} {
            osib::fail "$shown: configs $mode: model_type '$type' is not one of [join $model_types {, }]"
        }
        set allowed [dict get {3-state {low high} Open_drain {low} Input {}} $type]
        if {[lsort [dict get $config drives]] ne [lsort $allowed]} {
            osib::fail "$shown: configs $mode: a $type model drives '[join $allowed]', not '[join [dict get $config drives]]'"
        }
        if {$type ne "Input"} {
            incr drivers
        }
    }

    foreach key {data_pin enable_pin input_pin} {
        set pin [dict get $pad $key]
        if {$pin ne ""} {
            port_of $pad $shown $key $pin
        } elseif {$drivers && $key ne "input_pin"} {
            osib::fail "$shown: $key is empty, and a driver configuration needs it"
        }
    }
    foreach key {data_pin enable_pin} {
        set pin [dict get $pad $key]
        if {$pin ne "" && ![dict exists $pad domains $pin]} {
            osib::fail "$shown: $key $pin has no entry in domains"
        }
    }

    input_state $pad $shown

    dict for {mode seed} [osib::data::dict_of [dict get $pad vt_seed] $shown vt_seed] {
        if {![dict exists $configs $mode]} {
            osib::fail "$shown: vt_seed names mode '$mode', which configs does not hold"
        }
        osib::data::dict_of $seed $shown "vt_seed $mode"
        foreach key {delay settle} {
            if {![dict exists $seed $key]} {
                osib::fail "$shown: vt_seed $mode gives no $key"
            }
            osib::data::number_in [dict get $seed $key] $shown "vt_seed $mode $key" 1e-12 1e-6 s
        }
    }
    foreach mode [dict keys [osib::data::dict_of [dict get $pad model_notes] $shown model_notes]] {
        if {![dict exists $configs $mode]} {
            osib::fail "$shown: model_notes names mode '$mode', which configs does not hold"
        }
    }
}

# The Schmitt trigger's state node by netlist, its domain, its logic level
# while the buffer reads PAD high, and the outputs read back with the
# level each takes while the buffer reads PAD high
proc osib::pad::input_state {pad shown} {
    set spec [osib::data::dict_of [dict get $pad input_state] $shown input_state]
    foreach key {node domain high pins} {
        if {![dict exists $spec $key]} {
            osib::fail "$shown: input_state gives no $key"
        }
    }
    foreach key [dict keys $spec] {
        if {$key ni {node domain high pins}} {
            osib::fail "$shown: input_state: unknown key $key (known: node, domain, high, pins)"
        }
    }
    set nodes [osib::data::dict_of [dict get $spec node] $shown "input_state node"]
    foreach netlist {extracted schematic} {
        if {![dict exists $nodes $netlist]} {
            osib::fail "$shown: input_state node gives no $netlist name"
        }
    }
    dict for {netlist name} $nodes {
        if {$netlist ni {extracted schematic}} {
            osib::fail "$shown: input_state node: '$netlist' is not extracted or schematic"
        }
        if {![regexp {^[A-Za-z0-9_]+(\.[A-Za-z0-9_]+)*$} $name]} {
            osib::fail "$shown: input_state node $netlist: '$name' is not a node name or a path of them"
        }
    }
    if {[dict get $spec domain] ni {vddio vccd}} {
        osib::fail "$shown: input_state domain is '[dict get $spec domain]', not vddio or vccd"
    }
    if {[dict get $spec high] ni {0 1}} {
        osib::fail "$shown: input_state high is '[dict get $spec high]', not 0 or 1"
    }
    set pins [osib::data::dict_of [dict get $spec pins] $shown "input_state pins"]
    if {![dict size $pins]} {
        osib::fail "$shown: input_state pins names no output to read back"
    }
    dict for {pin follows} $pins {
        port_of $pad $shown "input_state pins" $pin
        if {$follows ni {0 1}} {
            osib::fail "$shown: input_state pins: the level of $pin is '$follows', not 0 or 1"
        }
        if {![dict exists $pad domains $pin]} {
            osib::fail "$shown: input_state pins: $pin has no entry in domains, so it has no level in volts"
        }
    }
}

proc osib::pad::port_of {pad shown key pin} {
    if {$pin ni [dict get $pad ports]} {
        osib::fail "$shown: $key names $pin, which is not a port of [dict get $pad subckt]"
    }
}

# Control levels are logic values of pins that have a signal domain
proc osib::pad::levels {pad shown key levels} {
    dict for {pin level} [osib::data::dict_of $levels $shown $key] {
        port_of $pad $shown $key $pin
        if {$level ni {0 1}} {
            osib::fail "$shown: $key: the level of $pin is '$level', not 0 or 1"
        }
        if {![dict exists $pad domains $pin]} {
            osib::fail "$shown: $key: $pin has no entry in domains, so it has no level in volts"
        }
    }
}

proc osib::pad::config {pad mode} {
    set configs [dict get $pad configs]
    if {![dict exists $configs $mode]} {
        osib::fail "unknown mode '$mode' for [dict get $pad name] (known: [join [dict keys $configs] {, }])"
    }
    dict get $configs $mode
}

# The configuration that reads PAD with the driver off, whose thresholds
# give the trip points of every configuration's start state
proc osib::pad::input_mode {pad} {
    dict for {mode config} [dict get $pad configs] {
        if {[dict get $config model_type] eq "Input"} {
            return $mode
        }
    }
    osib::fail "[dict get $pad name] has no Input configuration to take its trip points from"
}

# Level in volts of a signal pin at logic value bit
proc osib::pad::level {pad pin bit supplies} {
    set domain [dict get $pad domains $pin]
    expr {$bit ? [dict get $supplies $domain] : 0.0}
}
