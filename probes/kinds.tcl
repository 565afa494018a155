#!/usr/bin/env tclsh8.6
# Core-seconds by kind of chunk from the chunk times that osib printed on
# stderr, for each file given.
#
#   tclsh8.6 probes/kinds.tcl STDERR_FILE...
proc kind {label} {
    set parts [split $label .]
    set bench [lindex $parts 3]
    if {[lindex $parts 2] eq "modes"} {
        return modes
    }
    switch -glob -- $label {
        *.locate.*.x2 {return locate_retry}
        *.charge.*.step {return charge_step}
        *.swing.*.step {return swing_step}
    }
    switch -- $bench {
        vt {return fine}
        default {return $bench}
    }
}

if {![llength $argv]} {
    puts stderr "usage: probes/kinds.tcl STDERR_FILE..."
    exit 2
}
foreach file $argv {
    set channel [open $file r]
    set text [read $channel]
    close $channel
    set totals [dict create]
    set counts [dict create]
    foreach line [split $text \n] {
        if {[regexp {chunk \d+ of \d+ done \((\S+), ([0-9.]+) s\)} $line -> label seconds]} {
            set pad [lindex [split $label .] 0]
            set key "$pad [kind $label]"
            dict set totals $key [expr {[dict exists $totals $key] ? [dict get $totals $key] + $seconds : $seconds}]
            dict incr counts $key
        }
    }
    puts "$file"
    set sum 0
    foreach key [lsort [dict keys $totals]] {
        puts [format "  %-24s %3d chunks %8.0f core-s" $key [dict get $counts $key] [dict get $totals $key]]
        set sum [expr {$sum + [dict get $totals $key]}]
    }
    puts [format "  %-24s %3s        %8.0f core-s" total "" $sum]
}
