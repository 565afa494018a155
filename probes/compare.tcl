#!/usr/bin/env tclsh8.6
# Figures of the main job in two work trees, each from its own cache.
#
#   tclsh8.6 probes/compare.tcl dump TREE OUT [PAD...]   runs osib ibis of each pad in TREE (default gpiov2 and
#                                                         xres4v2) with TREE's own code, every chunk from TREE's
#                                                         cache, and writes the figures to OUT
#   tclsh8.6 probes/compare.tcl compare BEFORE AFTER      prints each figure's move and the largest move by kind
#
# A crossing time moves as a share of its wave's 20 to 80% time, a level as
# a share of its wave's swing (a trip point of VDDIO), a capacitance as a
# share of itself and an I-V current as a share of the table's largest.

proc usage {} {
    puts stderr "usage: probes/compare.tcl dump TREE OUT \[PAD...\] | compare BEFORE AFTER"
    exit 2
}

# DUMP
proc dump {tree out pads} {
    set out [file normalize $out]
    cd $tree
    source [file join $tree lib osib osib.tcl]
    rename osib::bench::run_all osib::bench::run_all_as_built
    proc osib::bench::run_all {setups jobs} {
        set results [osib::bench::run_all_as_built $setups $jobs]
        lappend ::captured {*}$results
        return $results
    }
    set ::captured {}
    set scratch [file join $tree build compare_out]
    foreach pad $pads {
        osib::ibis::run $pad [list -out $scratch]
    }
    set figures [dict create]
    foreach result $::captured {
        set setup [dict get $result setup]
        set prefix "[dict get $setup pad name].[dict get $setup mode].[dict get $setup column]"
        set figures [dict merge $figures [result_figures $prefix $setup $result]]
    }
    set channel [open $out w]
    puts $channel $figures
    close $channel
    puts "[dict size $figures] figures of [llength $::captured] configurations in $out"
}

# Each figure: value, kind and the scale its move is read against
proc result_figures {prefix setup result} {
    set figures [dict create]
    set vddio [dict get $setup vddio]
    set ccomp [dict get $result ccomp value]
    dict set figures $prefix.ccomp [list $ccomp capacitance $ccomp]
    dict set figures $prefix.charge [list [dict get $result charge] capacitance [dict get $result charge]]
    foreach edge {rise fall} {
        set value [dict get $result swing $edge]
        dict set figures $prefix.swing_$edge [list $value capacitance $value]
    }
    if {[dict exists $result thresholds]} {
        foreach trip {rising falling} {
            dict set figures $prefix.trip_$trip [list [dict get $result thresholds $trip] level $vddio]
        }
    }
    set largest 0.0
    dict for {state currents} [dict get $result sweeps] {
        foreach current $currents {
            set largest [expr {max($largest, abs($current))}]
        }
    }
    dict for {state currents} [dict get $result sweeps] {
        set index 0
        foreach v [dict get $result axis] current $currents {
            dict set figures $prefix.iv.$state.[format %.3f $v] [list $current current $largest]
            incr index
        }
    }
    if {[dict exists $result waves]} {
        dict for {name wave} [dict get $result waves] {
            lassign $wave ts vs
            set start [lindex $vs 0]
            set end [lindex $vs end]
            set swing [expr {abs($end - $start)}]
            set sense [expr {$end > $start ? "rise" : "fall"}]
            set times {}
            foreach share {0.2 0.5 0.8} {
                lappend times [osib::measure::crossing $ts $vs [expr {$start + $share * ($end - $start)}] $sense]
            }
            set dt [expr {[lindex $times 2] - [lindex $times 0]}]
            dict set figures $prefix.$name.start [list $start level $swing]
            dict set figures $prefix.$name.end [list $end level $swing]
            foreach share {20 50 80} time $times {
                dict set figures $prefix.$name.t$share [list $time time $dt]
            }
        }
    }
    return $figures
}

# COMPARE
proc read_figures {file} {
    set channel [open $file r]
    set figures [read $channel]
    close $channel
    return $figures
}

proc compare {before_file after_file} {
    set before [read_figures $before_file]
    set after [read_figures $after_file]
    set worst [dict create]
    set rows {}
    dict for {name entry} $after {
        if {![dict exists $before $name]} {
            puts "only after: $name"
            continue
        }
        lassign $entry value kind
        lassign [dict get $before $name] was - scale
        set move [expr {$scale == 0 ? 0.0 : ($value - $was) / abs($scale)}]
        lappend rows [list $name $kind $was $value $move]
        if {![dict exists $worst $kind] || abs($move) > abs([lindex [dict get $worst $kind] 1])} {
            dict set worst $kind [list $name $move]
        }
    }
    dict for {name entry} $before {
        if {![dict exists $after $name]} {
            puts "only before: $name"
        }
    }
    foreach row [lsort -real -decreasing -index 5 [lmap row $rows {lappend row [expr {abs([lindex $row 4])}]}]] {
        lassign $row name kind was value move
        if {$kind ne "current"} {
            puts [format "%-55s %-11s %14.6g %14.6g %8.4f%%" $name $kind $was $value [expr {100 * $move}]]
        }
    }
    puts ""
    dict for {kind entry} $worst {
        puts [format "largest %-11s move %8.4f%% at %s" $kind [expr {100 * [lindex $entry 1]}] [lindex $entry 0]]
    }
}

switch -- [lindex $argv 0] {
    dump {
        if {[llength $argv] < 3} usage
        set pads [lrange $argv 3 end]
        if {![llength $pads]} {
            set pads {gpiov2 xres4v2}
        }
        dump [file normalize [lindex $argv 1]] [lindex $argv 2] $pads
    }
    compare {
        if {[llength $argv] != 3} usage
        compare {*}[lrange $argv 1 2]
    }
    default usage
}
