#!/usr/bin/env tclsh8.6
# The charge and swing runs of gpiov2 strong at typ on the extracted
# netlist, with two settings of their breakpoint regions, each also at a
# step ten times smaller.
#
#   tclsh8.6 probes/charge.tcl decks OUT      writes OUT/NAME.charge and OUT/NAME.swing, NAME a1, a10, b1 and b10
#   (run each deck.sp in its own folder: ngspice -b deck.sp > ngspice.log 2>&1)
#   tclsh8.6 probes/charge.tcl compare OUT    prints each capacitance
#
# a is the setting of the bench (breakpoints a ramp over 50 from its start
# to 2 ns past its end, the window over 300 outside), b a coarser one (20,
# 1 ns and 150).
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require osib

set settings {a {50 2e-9 300} b {20 1e-9 150}}

proc write_decks {out} {
    global settings
    set setup [osib::bench::setup gpiov2 {-mode strong -jobs 1}]
    # the charge starts above the rising trip point and the swing at 0 V
    # for any trip points inside the swing
    set setup [osib::bench::starts_from $setup {rising 1.86 falling 1.33} {rise_gnd 0.0 rise_vdd 0.713 fall_gnd 1.434 fall_vdd 3.3}]
    foreach {name setting} $settings {
        lassign $setting osib::bench::charge_intervals osib::bench::charge_after osib::bench::charge_steps
        foreach refine {1 10} {
            foreach kind {charge swing} {
                set chunk [osib::bench::${kind}_chunk $setup $refine]
                set folder [file join $out $name$refine.$kind]
                file mkdir $folder
                osib::write_file [file join $folder deck.sp] [dict get $chunk deck]
                file copy -force [osib::path decks spiceinit] [file join $folder .spiceinit]
            }
        }
    }
}

proc compare {out} {
    foreach folder [lsort [glob -directory $out -type d *]] {
        set name [file tail $folder]
        if {[file exists [file join $folder charge0.txt]]} {
            lassign [osib::ngspice::read_columns [file join $folder charge0.txt] 4] ts vs - currents
            puts [format "%-10s 0.2 V step %.6g pF, %d samples" $name \
                [expr {1e12 * [osib::measure::charge_capacitance $ts $vs [lmap i $currents {expr {-$i}}]]}] [llength $ts]]
        }
        if {[file exists [file join $folder swing0.txt]]} {
            lassign [osib::ngspice::read_columns [file join $folder swing0.txt] 4] ts vs - currents
            lassign [osib::measure::swing_capacitance $ts $vs [lmap i $currents {expr {-$i}}] [dict get [osib::bench::swing_times] fall_start]] rise fall
            puts [format "%-10s swing rising %.6g pF, falling %.6g pF, %d samples" $name [expr {1e12 * $rise}] [expr {1e12 * $fall}] [llength $ts]]
        }
    }
}

switch -- [lindex $argv 0] {
    decks {write_decks [file normalize [lindex $argv 1]]}
    compare {compare [file normalize [lindex $argv 1]]}
    default {
        puts stderr "usage: probes/charge.tcl decks OUT | compare OUT"
        exit 2
    }
}
