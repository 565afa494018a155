#!/usr/bin/env tclsh8.6
# Cost rates from the chunk times that an osib run printed on stderr.
#
#   tclsh8.6 probes/rates.tcl PAD STDERR_FILE [modes]
#
# For every chunk of `osib ibis PAD` at typ, min and max that the file
# names, it prints the seconds, the count of each cost unit, the estimate at
# today's rates and the rate of its main unit with the load taken off.
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require osib
source [file join [file dirname [file normalize [info script]]] plan.tcl]

lassign $argv pad_name times_file modes
set times [dict create]
foreach line [split [osib::read_file $times_file] \n] {
    if {[regexp {chunk \d+ of \d+ done \((\S+), ([0-9.]+) s\)} $line -> label seconds]} {
        dict set times $label $seconds
    }
}

set options [osib::options {} [osib::bench::common_options]]
set base [osib::bench::base $pad_name $options]
set pad [dict get $base pad]
if {$modes eq ""} {
    set modes [dict keys [dict get $pad configs]]
}
set main {modes op_point iv dc_point ac ac_point charge tran_step swing tran_step thresholds tran_step vt vt_step step vt_step history vt_step}
set rows {}
set short [dict create]
foreach column_base [osib::bench::columns $base {typ min max}] {
    foreach mode $modes {
        set setup [osib::bench::configure $column_base $mode]
        if {$mode eq [lindex $modes 0] && [dict get $setup column] eq "typ" && [osib::bench::model_type $setup] eq "3-state"} {
            dict set setup history 1
        }
        set chunks [osib::bench::chunks $setup]
        if {[osib::bench::model_type $setup] in {3-state Open_drain}} {
            if {![dict exists $short $mode]} {
                dict set short $mode [short_names [lmap column [osib::bench::columns $base {typ min max}] {osib::bench::configure $column $mode}]]
            }
            dict unset chunks vt
            set chunks [concat $chunks [dict get [replan $setup [dict get $short $mode]] chunks]]
        }
        foreach {role chunk} $chunks {
            set label [dict get $chunk label]
            if {![dict exists $times $label]} continue
            set seconds [dict get $times $label]
            set units [dict create]
            foreach point [dict get $chunk points] {
                dict for {unit count} [dict get $point cost] {
                    dict incr units $unit $count
                }
            }
            set unit [dict get $main $role]
            set rates [osib::session::rates [dict get $chunk netlist]]
            set rate [expr {($seconds - [dict get $rates load]) / [dict get $units $unit]}]
            puts [format "%-58s %-8s %2s %7.1f s  estimate %7.1f s  %-10s %6d  %.4g s a unit" $label $role [dict get $chunk process] \
                $seconds [osib::session::cost $chunk] $unit [dict get $units $unit] $rate]
            dict unset times $label
        }
    }
}
dict for {label seconds} $times {
    puts "not a chunk of these setups: $label ($seconds s)"
}
