#!/usr/bin/env tclsh8.6
# Cost rates from the chunk times that an osib run printed on stderr.
#
#   tclsh8.6 probes/rates.tcl PAD STDERR_FILE [MODES]
#
# osib ibis PAD (the main job's modes and columns, or MODES) runs again from
# the cache, and every chunk that passes is kept by its label. For every
# chunk that the file names it prints the seconds, the count of each cost
# unit, the estimate at today's rates and the rate of its main unit with the
# load and the other units at today's rates taken off.
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require osib

lassign $argv pad_name times_file modes
if {$pad_name eq "" || $times_file eq ""} {
    puts stderr "usage: probes/rates.tcl PAD STDERR_FILE \[MODES\]"
    exit 2
}
set times [dict create]
foreach line [split [osib::read_file $times_file] \n] {
    if {[regexp {chunk \d+ of \d+ done \((\S+), ([0-9.]+) s\)} $line -> label seconds]} {
        dict set times $label $seconds
    }
}

# CHUNKS
rename osib::session::run osib::session::run_as_built
proc osib::session::run {chunks jobs} {
    foreach chunk $chunks {
        dict set ::chunks [dict get $chunk label] $chunk
    }
    osib::session::run_as_built $chunks $jobs
}
set chunks [dict create]
set argv [list -out [osib::build rates_probe_out]]
if {$modes ne ""} {
    lappend argv -modes $modes
}
osib::ibis::run $pad_name $argv

# RATES
# The main unit of a chunk is the one it counts most of, at its rate
foreach label [lsort [dict keys $times]] {
    if {![dict exists $chunks $label]} {
        puts "not a chunk of this run: $label ([dict get $times $label] s)"
        continue
    }
    set chunk [dict get $chunks $label]
    set seconds [dict get $times $label]
    set units [dict create]
    foreach point [dict get $chunk points] {
        dict for {unit count} [dict get $point cost] {
            dict incr units $unit $count
        }
    }
    set rates [osib::session::rates [dict get $chunk netlist]]
    set main ""
    dict for {unit count} $units {
        set share [expr {$count * [dict get $rates $unit]}]
        if {$main eq "" || $share > $largest} {
            set main $unit
            set largest $share
        }
    }
    set others 0.0
    set factors [osib::session::process_factors [dict get $chunk netlist] [dict get $chunk process]]
    dict for {unit count} $units {
        if {$unit ne $main} {
            set factor [expr {[dict exists $factors $unit] ? [dict get $factors $unit] : 1.0}]
            set others [expr {$others + $count * $factor * [dict get $rates $unit]}]
        }
    }
    set rate [expr {($seconds - [dict get $rates load] - $others) / [dict get $units $main]}]
    puts [format "%-58s %2s %7.1f s  estimate %7.1f s  %-10s %6d  %.4g s a unit" $label [dict get $chunk process] \
        $seconds [osib::session::cost $chunk] $main [dict get $units $main] $rate]
}
