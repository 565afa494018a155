#!/usr/bin/env tclsh8.6
# Figures that moved between two main jobs, taken apart: the first job's
# own decks run again with one change each, so that the move of each
# change shows alone.
#
#   tclsh8.6 probes/moves.tcl decks TREE OUT VARIANT LABEL...
#       runs osib ibis gpiov2 and xres4v2 and osib kit gpiov2 at tt and at ss_ss_100C_1v60_3v00
#       of TREE from its cache with TREE's own code, and writes the deck of each chunk LABEL (a glob)
#       to OUT/VARIANT/LABEL/deck.sp with the change VARIANT:
#         as_run       the deck as it ran
#         netlist      the netlist it includes replaced by the one of the same name in this project's build/netlist
#         noopiter     .option noopiter taken out
#         netlist_noopiter   both
#         step10       every transient at a largest step ten times smaller
#   (run each deck.sp in its own folder: ngspice -b deck.sp > ngspice.log 2>&1)
#   tclsh8.6 probes/moves.tcl figures OUT     prints the figures of every run in OUT
#
# The figures: C_comp at the last AC bias, the charges, and each V-T wave's
# levels and 20, 50 and 80% crossings.
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
set project [file dirname [file dirname [file normalize [info script]]]]

proc usage {} {
    puts stderr "usage: probes/moves.tcl decks TREE OUT VARIANT LABEL... | figures OUT"
    exit 2
}

# DECKS
proc capture {tree pads} {
    cd $tree
    source [file join $tree lib osib osib.tcl]
    source [file join $::project probes capture.tcl]
    set out [file join $tree build moves_probe_out]
    capture_folders {
        foreach pad $pads {
            osib::ibis::run $pad [list -out $out]
        }
        osib::kitcompare::run gpiov2 [list -out $out]
        osib::kitcompare::run gpiov2 [list -corner ss_ss_100C_1v60_3v00 -out $out]
    }
}

proc changed {deck variant} {
    global project
    set lines {}
    foreach line [split $deck \n] {
        if {$variant in {noopiter netlist_noopiter} && $line eq ".option noopiter"} {
            continue
        }
        if {$variant in {netlist netlist_noopiter} && [regexp {^\.include "(.*/build/netlist/([^/"]+))"$} $line -> path name]} {
            set line ".include \"[file join $project build netlist $name]\""
        }
        if {$variant eq "step10" && [regexp {^tran (\S+) (\S+) 0 (\S+)$} $line -> step stop tmax]} {
            set line [format "tran %.6g %s 0 %.6g" [expr {$step / 10.0}] $stop [expr {$tmax / 10.0}]]
        }
        lappend lines $line
    }
    join $lines \n
}

proc write_decks {tree out variant patterns} {
    if {$variant ni {as_run netlist noopiter netlist_noopiter step10}} {
        usage
    }
    set folders [capture $tree {gpiov2 xres4v2}]
    foreach pattern $patterns {
        set labels [lsearch -all -inline -glob [dict keys $folders] $pattern]
        if {![llength $labels]} {
            puts stderr "no chunk $pattern"
            exit 1
        }
        foreach label $labels {
            set run [file join $out $variant $label]
            file mkdir $run
            set deck [osib::read_file [file join [dict get $folders $label] deck.sp]]
            osib::write_file [file join $run deck.sp] [changed $deck $variant]
            file copy -force [file join $tree decks spiceinit] [file join $run .spiceinit]
        }
    }
}

# FIGURES
proc figures {out} {
    lappend ::auto_path [file join $::project lib]
    package require osib
    foreach run [lsort [glob -nocomplain -directory $out -type d */*]] {
        set name [file join [file tail [file dirname $run]] [file tail $run]]
        set acs [lsort -dictionary [glob -nocomplain -directory $run ac*.txt]]
        if {[llength $acs]} {
            lassign [osib::ngspice::read_columns [lindex $acs end] 3] frequencies reals imags
            set ccomp [osib::measure::ccomp $frequencies [lmap x $reals {expr {-$x}}] [lmap x $imags {expr {-$x}}] 1.0]
            puts [format "%-60s C_comp %.5f pF at the last bias" $name [expr {1e12 * [dict get $ccomp value]}]]
        }
        if {[file exists [file join $run charge0.txt]]} {
            lassign [osib::ngspice::read_columns [file join $run charge0.txt] 4] ts vs - currents
            puts [format "%-60s 0.2 V step %.5f pF" $name [expr {1e12 * [osib::measure::charge_capacitance $ts $vs [lmap i $currents {expr {-$i}}]]}]]
        }
        if {[file exists [file join $run swing0.txt]]} {
            lassign [osib::ngspice::read_columns [file join $run swing0.txt] 4] ts vs - currents
            lassign [osib::measure::swing_capacitance $ts $vs [lmap i $currents {expr {-$i}}] 30e-9] rise fall
            puts [format "%-60s swing rising %.5f pF, falling %.5f pF" $name [expr {1e12 * $rise}] [expr {1e12 * $fall}]]
        }
        foreach file [lsort -dictionary [glob -nocomplain -directory $run arc*.txt]] {
            lassign [osib::ngspice::read_columns $file 4] ts inputs - outputs
            set in_top [tcl::mathfunc::max {*}$inputs]
            set out_top [tcl::mathfunc::max {*}$outputs]
            set line [format "%-60s" $name]
            foreach sense {rise fall} {
                set from [expr {$sense eq "rise" ? 0 : [osib::measure::crossing $ts $inputs [expr {$in_top / 2}] rise]}]
                set t_in [osib::measure::crossing $ts $inputs [expr {$in_top / 2}] $sense $from]
                set t_out [osib::measure::crossing $ts $outputs [expr {$out_top / 2}] $sense $t_in]
                set low [expr {$sense eq "rise" ? 0.2 : 0.8}]
                set t_first [osib::measure::crossing $ts $outputs [expr {$low * $out_top}] $sense $t_in]
                set t_second [osib::measure::crossing $ts $outputs [expr {(1 - $low) * $out_top}] $sense $t_first]
                append line [format " %s delay %.5f slew %.5f ns" $sense [expr {1e9 * ($t_out - $t_in)}] [expr {1e9 * ($t_second - $t_first)}]]
            }
            puts $line
        }
        foreach file [lsort -dictionary [glob -nocomplain -directory $run vt*.txt]] {
            lassign [osib::ngspice::read_columns $file 2] ts vs
            set start [lindex $vs 0]
            set end [lindex $vs end]
            set sense [expr {$end > $start ? "rise" : "fall"}]
            set times [lmap share {0.2 0.5 0.8} {osib::measure::crossing $ts $vs [expr {$start + $share * ($end - $start)}] $sense}]
            puts [format "%-60s %s levels %.5f %.5f V, t20 %.5f t50 %.5f t80 %.5f ns" $name [file rootname [file tail $file]] $start $end \
                {*}[lmap t $times {expr {1e9 * $t}}]]
        }
    }
}

switch -- [lindex $argv 0] {
    decks {
        if {[llength $argv] < 5} usage
        lassign $argv - tree out variant
        write_decks [file normalize $tree] [file normalize $out] $variant [lrange $argv 4 end]
    }
    figures {
        if {[llength $argv] != 2} usage
        figures [file normalize [lindex $argv 1]]
    }
    default usage
}
