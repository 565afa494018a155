#!/usr/bin/env tclsh8.6
# The V-T fall of gpiov2 strong into 50 ohm to VDDIO at typ on the schematic
# netlist, started once in the state that its history gives (IN high) and
# once in the other, which does not hold with PAD at VDDIO. The logs of the
# two are the fixtures vt_state_held.log.txt and vt_state_flips.log.txt.
#
#   tclsh8.6 probes/start.tcl decks OUT    writes OUT/held/deck.sp and OUT/flips/deck.sp
#   (run each deck.sp in its own folder: ngspice -b deck.sp > ngspice.log 2>&1)
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require osib

if {[llength $argv] != 2 || [lindex $argv 0] ne "decks"} {
    puts stderr "usage: probes/start.tcl decks OUT"
    exit 2
}
set out [file normalize [lindex $argv 1]]

# the start states as the main job gives them at typ, from the trip points
# and levels of the schematic netlist's first round
set setup [osib::bench::setup gpiov2 {-mode strong -netlist schematic -jobs 1}]
set setup [osib::bench::starts_from $setup {rising 1.9151 falling 1.3131} {rise_gnd 0.0 rise_vdd 0.7279 fall_gnd 1.5188 fall_vdd 3.3}]
set wave [lindex [lmap wave [osib::bench::vt_waves $setup] {expr {[dict get $wave name] eq "fall_vdd" ? $wave : [continue]}}] 0]
foreach {name flip} {held 0 flips 1} {
    set run [osib::bench::edge_run locate $wave 1 {} "" $flip]
    set chunk [osib::bench::runs_chunk $setup $name [list $run]]
    file mkdir [file join $out $name]
    osib::write_file [file join $out $name deck.sp] [dict get $chunk deck]
    file copy -force [osib::path decks spiceinit] [file join $out $name .spiceinit]
}
