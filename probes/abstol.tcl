#!/usr/bin/env tclsh8.6
# Newton current tolerance of the extracted netlist: the same decks with and
# without the netlist's abstol line, one V-T wave a deck, with rusage.
#
#   tclsh8.6 probes/abstol.tcl decks OUT      writes OUT/after/NAME/deck.sp and OUT/before/NAME/deck.sp
#   (run each deck.sp in its own folder: ngspice -b deck.sp > ngspice.log 2>&1)
#   tclsh8.6 probes/abstol.tcl variant OUT ABSTOL NAME...   the after decks of NAME again, at another abstol, in OUT/aABSTOL/
#   tclsh8.6 probes/abstol.tcl compare OUT [SIDE]   prints each figure against before, its change and the cost of each run
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require osib

set pad_name gpiov2
set columns {typ min max}
set tolerance 0.001     ;# of the figure, or of the swing for a level

proc setups {} {
    global pad_name columns
    set options [osib::options {} [osib::bench::common_options]]
    set base [osib::bench::base $pad_name $options]
    osib::bench::columns $base $columns
}

# Kit arc jobs of OUT to PAD at every column, at twice the window so that
# no column needs a retry
proc arc_jobs {setup} {
    global pad_name
    set kit [dict get $setup kit]
    set pad [dict get $setup pad]
    set tt [osib::kit::corner $kit tt]
    set library [osib::kitlib::read [osib::kitlib::path $kit $pad $tt]]
    set thresholds [osib::kitlib::thresholds $library]
    set cell [osib::kitlib::cell $library [dict get $pad subckt]]
    set arc [dict get [osib::kitcompare::arcs $pad_name] out_pad]
    set timing [osib::kitlib::timing $cell [dict get $arc pin] [dict get $arc related] [dict get $arc when]]
    set kit_arc [dict create timing $timing pin_capacitance [osib::kitlib::pin_capacitance $cell [dict get $arc pin]]]
    lmap point [dict get $arc points] {
        osib::kitcompare::job $setup out_pad $arc $point 0 $kit_arc $thresholds
    }
}

# Every probe deck of one column: name, deck text, kind and what reads it
proc probe_decks {column_base} {
    set decks {}
    set strong [osib::bench::configure $column_base strong]
    set column [dict get $strong column]
    foreach role {ac charge swing} {
        lappend decks [list strong.$column.$role [dict get [osib::bench::${role}_chunk $strong] deck] $role $strong]
    }
    set input [osib::bench::configure $column_base input]
    lappend decks [list input.$column.thresholds [dict get [osib::bench::thresholds_chunk $input] deck] thresholds $input]
    foreach mode {strong strong_slow opendrain} {
        set setup [osib::bench::configure $column_base $mode]
        foreach wave [osib::bench::vt_waves $setup] {
            set chunk [osib::bench::vt_chunk $setup [list $wave] 1]
            lappend decks [list $mode.$column.vt.[dict get $wave name] [dict get $chunk deck] vt [list $setup $wave]]
        }
    }
    if {$column eq "typ"} {
        # the fall into 50 ohm to VDDIO from a pre-roll: its operating point
        # has the pad low, which converges at 1 pA too
        set history [osib::bench::history_chunk [dict set strong history 1]]
        lappend decks [list strong.$column.history [dict get $history deck] history $strong]
    }
    foreach job [arc_jobs $strong] {
        lappend decks [list strong.$column.[dict get $job name] [dict get [osib::kitcompare::chunk $job 2] deck] arc $job]
    }
    return $decks
}

proc with_rusage {deck} {
    string map [list "\n.endc\n" "\nrusage all\n.endc\n"] $deck
}

proc write_decks {out} {
    set netlist [osib::build netlist sky130_fd_io__top_gpiov2.extracted.sp]
    set before [file join [file normalize $out] before.extracted.sp]
    set text [osib::read_file $netlist]
    set kept [lsearch -all -inline -not -regexp [split $text \n] {^\.option abstol}]
    if {[llength $kept] != [llength [split $text \n]] - 1} {
        osib::fail "the extracted netlist has no abstol line to take out"
    }
    osib::write_file $before [join $kept \n]
    foreach column_base [setups] {
        foreach item [probe_decks $column_base] {
            lassign $item name deck
            osib::write_file [file join $out after $name deck.sp] [with_rusage $deck]
            osib::write_file [file join $out before $name deck.sp] [with_rusage [string map [list $netlist $before] $deck]]
        }
    }
}

# The netlist at another abstol, and the named decks on it
proc write_variant {out abstol names} {
    set netlist [osib::build netlist sky130_fd_io__top_gpiov2.extracted.sp]
    set variant [file join [file normalize $out] a$abstol.extracted.sp]
    set text [osib::read_file $netlist]
    set changed [regsub -line {^\.option abstol=\S+$} $text ".option abstol=$abstol" text]
    if {$changed != 1} {
        osib::fail "the extracted netlist has no abstol line to change"
    }
    osib::write_file $variant $text
    foreach name $names {
        set deck [osib::read_file [file join $out after $name deck.sp]]
        osib::write_file [file join $out a$abstol $name deck.sp] [string map [list $netlist $variant] $deck]
        file copy -force [osib::path decks spiceinit] [file join $out a$abstol $name .spiceinit]
    }
}

# COMPARE
proc rusage {folder} {
    set figures [dict create]
    if {![file exists [file join $folder wall.txt]]} {
        return [dict create done 0 fallback 0 started [file exists [file join $folder ngspice.log]]]
    }
    set log [osib::read_file [file join $folder ngspice.log]]
    foreach {key pattern} {seconds {Total analysis time \(seconds\) = (\S+)} iterations {Total iterations = (\S+)} points {Transient timepoints = (\S+)}} {
        if {[regexp $pattern $log -> value]} {
            dict set figures $key $value
        }
    }
    dict set figures fallback [regexp {Transient op started} $log]
    dict set figures done [dict exists $figures seconds]
    return $figures
}

proc figures {kind data folder} {
    set entry [dict create folder $folder]
    switch $kind {
        ac {
            set value [dict get [osib::bench::ccomp_result $data $entry] value]
            return [dict create ccomp $value]
        }
        charge {
            return [dict create charge [osib::bench::charge_result $entry]]
        }
        swing {
            lassign [osib::bench::swing_result $entry] rise fall
            return [dict create swing_rise $rise swing_fall $fall]
        }
        thresholds {
            set trips [osib::bench::thresholds_result $data $entry]
            return [dict create rising_trip [dict get $trips rising] falling_trip [dict get $trips falling]]
        }
        vt {
            lassign [osib::ngspice::read_columns [file join $folder vt0.txt] 2] ts vs
            set ramp [osib::measure::ramp $ts $vs]
            set swing [expr {abs([lindex $vs end] - [lindex $vs 0])}]
            return [dict create dt [dict get $ramp dt] dv [dict get $ramp dv] \
                start [list [lindex $vs 0] $swing] end [list [lindex $vs end] $swing] wave [list $ts $vs]]
        }
        history {
            lassign [osib::ngspice::read_columns [file join $folder history0.txt] 2] ts vs
            set window [osib::bench::vt_window $data 1]
            set at [lsearch -sorted -real -bisect $ts $window]
            set ts [lmap t [lrange $ts $at end] {expr {$t - $window}}]
            set vs [lrange $vs $at end]
            set ramp [osib::measure::ramp $ts $vs]
            set swing [expr {abs([lindex $vs end] - [lindex $vs 0])}]
            return [dict create t20 [osib::measure::crossing $ts $vs [expr {[lindex $vs 0] - 0.2 * $swing}] fall] dt [dict get $ramp dt] dv [dict get $ramp dv] \
                start [list [lindex $vs 0] $swing] end [list [lindex $vs end] $swing] wave [list $ts $vs]]
        }
        arc {
            set result [osib::kitcompare::measure $data $entry 2]
            set figures [dict create]
            foreach sense {rise fall} {
                dict set figures cell_$sense [dict get $result $sense delay]
                dict set figures ${sense}_transition [dict get $result $sense transition]
            }
            return $figures
        }
    }
}

# Largest distance between two waves over the first one's time points, as a share of the swing
proc wave_distance {first second swing} {
    lassign $first ts vs
    lassign $second other_ts other_vs
    set worst 0.0
    foreach t $ts v $vs {
        if {$t > [lindex $other_ts end]} break
        set worst [expr {max($worst, abs($v - [osib::measure::interp $t $other_ts $other_vs]))}]
    }
    expr {$worst / $swing}
}

proc compare {out {other after}} {
    global tolerance
    set worst 0.0
    foreach column_base [setups] {
        foreach item [probe_decks $column_base] {
            lassign $item name - kind data
            if {![file isdirectory [file join $out $other $name]]} continue
            set costs {}
            set values {}
            foreach side [list before $other] {
                set folder [file join $out $side $name]
                set cost [rusage $folder]
                lappend costs $cost
                if {[dict get $cost done] && ![dict get $cost fallback]} {
                    lappend values [figures $kind $data $folder]
                } else {
                    lappend values {}
                }
            }
            lassign $costs before after
            set line [format "%-40s" $name]
            foreach cost $costs side [list before $other] {
                if {[dict get $cost done]} {
                    append line [format " | %s %7.1f s %6d it%s" $side [dict get $cost seconds] [dict get $cost iterations] [expr {[dict get $cost fallback] ? " (transient op)" : ""}]]
                } elseif {[dict exists $cost started] && ![dict get $cost started]} {
                    append line [format " | %s not run" $side]
                } else {
                    append line [format " | %s unfinished" $side]
                }
            }
            lassign $values old new
            if {[dict size $old] && [dict size $new]} {
                dict for {figure value} $new {
                    if {$figure eq "wave"} {
                        set share [wave_distance [dict get $old wave] $value [lindex [dict get $new start] 1]]
                        append line [format " | wave %.4f%% of swing" [expr {100 * $share}]]
                    } elseif {$figure in {start end}} {
                        set share [expr {abs([lindex $value 0] - [lindex [dict get $old $figure] 0]) / [lindex $value 1]}]
                        append line [format " | %s %.4f%%" $figure [expr {100 * $share}]]
                        set worst [expr {max($worst, $share)}]
                    } else {
                        set share [expr {abs($value - [dict get $old $figure]) / abs([dict get $old $figure])}]
                        append line [format " | %s %.4g %.4f%%" $figure $value [expr {100 * $share}]]
                        set worst [expr {max($worst, $share)}]
                    }
                }
            }
            puts $line
        }
    }
    puts [format "worst change of a compared figure: %.4f%% (tolerance %.2f%%)" [expr {100 * $worst}] [expr {100 * $tolerance}]]
}

lassign $argv action out
switch -- $action {
    decks {write_decks $out}
    variant {write_variant $out [lindex $argv 2] [lrange $argv 3 end]}
    compare {compare $out {*}[lrange $argv 2 end]}
    default {puts stderr "usage: probes/abstol.tcl decks|compare OUT"; exit 2}
}
