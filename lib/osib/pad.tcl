namespace eval osib::pad {}

proc osib::pad::load {name} {
    set file [osib::path pads $name.tcl]
    if {![regexp {^[a-z0-9_]+$} $name] || ![file exists $file]} {
        set known [lmap f [glob -nocomplain -tails -directory [osib::path pads] *.tcl] {file rootname $f}]
        osib::fail "unknown pad '$name' (known: [join [lsort $known] {, }])"
    }
    set description [interp create]
    try {
        $description eval [list source $file]
        set pad [dict create name $name]
        foreach key {subckt pad_pin ports rails domains hold open configs data_pin enable_pin input_pin vt_seed} {
            dict set pad $key [$description eval [list set $key]]
        }
        dict set pad model_notes [expr {[$description eval {info exists model_notes}] ? [$description eval {set model_notes}] : {}}]
    } finally {
        interp delete $description
    }
    return $pad
}

proc osib::pad::config {pad mode} {
    set configs [dict get $pad configs]
    if {![dict exists $configs $mode]} {
        osib::fail "unknown mode '$mode' for [dict get $pad name] (known: [join [dict keys $configs] {, }])"
    }
    dict get $configs $mode
}

# Level in volts of a signal pin at logic value bit
proc osib::pad::level {pad pin bit supplies} {
    set domain [dict get $pad domains $pin]
    expr {$bit ? [dict get $supplies $domain] : 0.0}
}
