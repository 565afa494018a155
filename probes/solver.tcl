#!/usr/bin/env tclsh8.6
# KLU against Sparse 1.3 on the extracted netlist: chunks of the main job
# taken from the cache, each run once under each solver from the same start,
# with rusage after every analysis.
#
#   tclsh8.6 probes/solver.tcl decks OUT      in the project folder after the main job and the kit
#                                              comparison at tt: writes OUT/klu/NAME/ and OUT/sparse/NAME/
#   tclsh8.6 probes/solver.tcl run OUT JOBS    runs every deck of OUT that has no log yet, JOBS at once
#   tclsh8.6 probes/solver.tcl compare OUT     iterations, time points and CPU time of each run, and how far
#                                              each figure moves from KLU to Sparse
#
# A crossing time moves as a share of its edge's 20 to 80% time, a level as
# a share of its swing and a capacitance as a share of itself.
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require osib
source [file join [file dirname [file normalize [info script]]] capture.tcl]

# Chunk labels of each kind, at each column, and the costliest wave of the
# main job, the ff open-drain release into 50 ohm to VDDIO
set columns {tt_tt_025C_1v80_3v30 ss_ss_100C_1v60_3v00 ff_ff_n40C_1v95_3v60}
set kinds {
    locate      strong.locate.0
    fine        strong.vt.0.fall_gnd
    step        strong.step.0.*
    charge      strong.charge.0
    charge_step strong.charge.0.step
    swing       strong.swing.0
    swing_step  strong.swing.0.step
    thresholds  input.thresholds.0
}
set extra {
    release     gpiov2.ff_ff_n40C_1v95_3v60.opendrain.vt.0.rise_vdd
    history     gpiov2.tt_tt_025C_1v80_3v30.strong.history.0.fall_vdd
    other       gpiov2.tt_tt_025C_1v80_3v30.strong.other.0.fall_gnd
    arc         gpiov2.tt_tt_025C_1v80_3v30.strong.arc.out_pad_*
    xres_charge xres4v2.tt_tt_025C_1v80_3v30.input.charge.0
    xres_thresholds xres4v2.ff_ff_n40C_1v95_3v60.input.thresholds.0
}

proc usage {} {
    puts stderr "usage: probes/solver.tcl decks OUT | run OUT JOBS | compare OUT"
    exit 2
}

# DECKS
# The main job and the kit comparison run again from the cache, and every
# chunk's label and cache folder is kept as it passes.
proc capture {} {
    set scratch [osib::build solver_probe_out]
    capture_folders {
        osib::ibis::run gpiov2 [list -out $scratch]
        osib::ibis::run xres4v2 [list -out $scratch]
        osib::kitcompare::run gpiov2 [list -out $scratch]
    }
}

proc chosen {folders} {
    global columns kinds extra
    set chosen [dict create]
    foreach column $columns {
        foreach {kind pattern} $kinds {
            set labels [lsort [lsearch -all -inline -glob [dict keys $folders] gpiov2.$column.$pattern]]
            if {![llength $labels]} {
                osib::fail "no chunk gpiov2.$column.$pattern in the main job"
            }
            dict set chosen $kind.$column [lindex $labels 0]
        }
    }
    foreach {kind pattern} $extra {
        set labels [lsort [lsearch -all -inline -glob [dict keys $folders] $pattern]]
        if {![llength $labels]} {
            osib::fail "no chunk $pattern in the main job"
        }
        dict set chosen $kind [lindex $labels 0]
    }
    return $chosen
}

# rusage after each analysis, so that each point's counts can be told apart
proc instrumented {deck solver} {
    set lines {}
    set inside 0
    foreach line [split $deck \n] {
        if {$solver eq "sparse" && $line in {".option klu" ".option noopiter"}} {
            continue
        }
        lappend lines $line
        if {$line eq ".control"} {
            set inside 1
        } elseif {$inside && [regexp {^(tran|ac|dc|op)\M} $line]} {
            lappend lines "rusage all"
        }
    }
    # the thresholds ramp runs on Sparse 1.3 in the bench
    if {$solver eq "klu" && ".option klu" ni $lines} {
        set lines [linsert $lines [lsearch -exact $lines .control] ".option klu"]
    }
    join $lines \n
}

proc write_decks {out} {
    set folders [capture]
    set chosen [chosen $folders]
    dict for {name label} $chosen {
        set folder [dict get $folders $label]
        set deck [osib::read_file [file join $folder deck.sp]]
        foreach solver {klu sparse} {
            set run [file join $out $solver $name]
            file mkdir $run
            osib::write_file [file join $run deck.sp] [instrumented $deck $solver]
            file copy -force [osib::path decks spiceinit] [file join $run .spiceinit]
            osib::write_file [file join $run label] $label\n
        }
    }
    puts "[dict size $chosen] decks a solver in $out"
}

# RUN
proc run_decks {out jobs} {
    set runs [lsort [glob -nocomplain -directory $out -type d */*]]
    set waiting [lmap run $runs {expr {[file exists [file join $run ngspice.log]] ? [continue] : $run}}]
    puts "[llength $waiting] of [llength $runs] runs to go"
    set command [list xargs -P $jobs -I RUN sh -c {cd RUN && env -u SPICE_USERINIT_DIR ngspice -b deck.sp > ngspice.run 2>&1; mv ngspice.run ngspice.log; echo "done RUN"}]
    exec {*}$command << [join $waiting \n] >@ stdout 2>@ stderr
}

# COMPARE
# Counts of each analysis from the rusage lines that follow it. ngspice
# adds them up over a session, so each point's are the difference.
proc counts {log} {
    set totals {}
    set current {}
    foreach line [split $log \n] {
        if {[regexp {^(Transient iterations|Transient timepoints|Transient analysis time|Total iterations|Total analysis time)(?: \(seconds\))?\s*=\s*(\S+)} $line -> name value]} {
            dict set current $name $value
        } elseif {[regexp {^Total elapsed time} $line] && [dict size $current]} {
            lappend totals $current
            set current {}
        }
    }
    if {[dict size $current]} {
        lappend totals $current
    }
    set result {}
    set previous {}
    foreach total $totals {
        set point [dict create]
        dict for {name value} $total {
            dict set point $name [expr {$value - ([dict exists $previous $name] ? [dict get $previous $name] : 0)}]
        }
        lappend result $point
        set previous $total
    }
    return $result
}

# Figures of one run from its wrdata files
proc figures {run} {
    set figures [dict create]
    foreach file [lsort [glob -nocomplain -directory $run *.txt]] {
        set name [file rootname [file tail $file]]
        switch -glob -- $name {
            vt* {
                lassign [osib::ngspice::read_columns $file 2] ts vs
                set start [lindex $vs 0]
                set end [lindex $vs end]
                set sense [expr {$end > $start ? "rise" : "fall"}]
                set times [lmap share {0.2 0.5 0.8} {osib::measure::crossing $ts $vs [expr {$start + $share * ($end - $start)}] $sense}]
                set dt [expr {[lindex $times 2] - [lindex $times 0]}]
                set swing [expr {abs($end - $start)}]
                dict set figures $name.start [list $start $swing]
                dict set figures $name.end [list $end $swing]
                foreach share {20 50 80} time $times {
                    dict set figures $name.t$share [list $time $dt]
                }
            }
            charge* {
                lassign [osib::ngspice::read_columns $file 4] ts vs - currents
                set value [osib::measure::charge_capacitance $ts $vs [lmap i $currents {expr {-$i}}]]
                dict set figures $name [list $value $value]
            }
            swing* {
                lassign [osib::ngspice::read_columns $file 4] ts vs - currents
                lassign [osib::measure::swing_capacitance $ts $vs [lmap i $currents {expr {-$i}}] [dict get [osib::bench::swing_times] fall_start]] rise fall
                dict set figures $name.rise [list $rise $rise]
                dict set figures $name.fall [list $fall $fall]
            }
            thresholds* {
                lassign [osib::ngspice::read_columns $file 4] ts pads - outs
                set level [expr {[tcl::mathfunc::max {*}$outs] / 2}]
                set columns [osib::bench::threshold_halves $ts $pads $outs]
                set trips [osib::measure::trip_points {*}$columns $level]
                dict set figures $name.rising [list [dict get $trips rising] [tcl::mathfunc::max {*}$pads]]
                dict set figures $name.falling [list [dict get $trips falling] [tcl::mathfunc::max {*}$pads]]
            }
            arc* {
                lassign [osib::ngspice::read_columns $file 4] ts inputs - outputs
                set top [tcl::mathfunc::max {*}$outputs]
                set t_in [osib::measure::crossing $ts $inputs [expr {[tcl::mathfunc::max {*}$inputs] / 2}] rise]
                set t_out [osib::measure::crossing $ts $outputs [expr {$top / 2}] rise]
                set t20 [osib::measure::crossing $ts $outputs [expr {0.2 * $top}] rise]
                set t80 [osib::measure::crossing $ts $outputs [expr {0.8 * $top}] rise $t20]
                dict set figures $name.rise_delay [list [expr {$t_out - $t_in}] [expr {$t80 - $t20}]]
                dict set figures $name.rise_slew [list [expr {$t80 - $t20}] [expr {$t80 - $t20}]]
            }
        }
    }
    return $figures
}

proc compare {out} {
    puts [format "%-24s %-10s %10s %10s %9s %10s %10s %9s %9s %s" run point "klu iter" "klu pts" "klu s" "sparse it" "sparse pts" "sparse s" "ratio" "largest move"]
    foreach run [lsort [glob -directory [file join $out klu] -type d *]] {
        set name [file tail $run]
        set other [file join $out sparse $name]
        set failed 0
        foreach side [list $run $other] {
            if {![file exists [file join $side ngspice.log]]} {
                osib::fail "$side has not run"
            }
            set log [osib::read_file [file join $side ngspice.log]]
            if {[regexp -nocase -line {^.*(timestep too small|\merror:|^\s*error\M|aborted).*$} $log line]} {
                puts [format "%-24s %-10s %s" $name [file tail [file dirname $side]] "stopped: [string trim $line]"]
                set failed 1
            }
        }
        if {$failed} continue
        set klu [counts [osib::read_file [file join $run ngspice.log]]]
        set sparse [counts [osib::read_file [file join $other ngspice.log]]]
        set klu_figures [figures $run]
        set sparse_figures [figures $other]
        set largest 0.0
        set where ""
        dict for {figure entry} $klu_figures {
            lassign $entry value scale
            lassign [dict get $sparse_figures $figure] moved
            set move [expr {abs($moved - $value) / abs($scale)}]
            if {$move >= $largest} {
                set largest $move
                set where $figure
            }
        }
        set index 0
        foreach a $klu b $sparse {
            set iterations "Transient iterations"
            set points "Transient timepoints"
            set time "Total analysis time"
            puts [format "%-24s %-10s %10s %10s %9.1f %10s %10s %9.1f %9.2f %s" $name $index \
                [dict get $a $iterations] [dict get $a $points] [dict get $a $time] \
                [dict get $b $iterations] [dict get $b $points] [dict get $b $time] \
                [expr {[dict get $b $time] / max(1e-9, [dict get $a $time])}] \
                [expr {$index ? "" : [format "%.4f%% (%s)" [expr {100 * $largest}] $where]}]]
            incr index
        }
    }
}

switch -- [lindex $argv 0] {
    decks {
        if {[llength $argv] != 2} usage
        write_decks [file normalize [lindex $argv 1]]
    }
    run {
        if {[llength $argv] != 3} usage
        run_decks [file normalize [lindex $argv 1]] [lindex $argv 2]
    }
    compare {
        if {[llength $argv] != 2} usage
        compare [file normalize [lindex $argv 1]]
    }
    default usage
}
