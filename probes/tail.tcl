#!/usr/bin/env tclsh8.6
# Slow tail of the strong edges of gpiov2: osib's own V-T decks cut to one
# point, with the level shifter, predriver and output gate nodes saved.
#
#   tclsh8.6 probes/tail.tcl decks OUT              writes OUT/RUN/deck.sp for every run below
#   tclsh8.6 probes/tail.tcl run OUT [RUN...]       runs them, two at a time on cores 0 and 1
#   tclsh8.6 probes/tail.tcl report OUT [RUN...]    crossings, settling of every node and the tail fits
#   tclsh8.6 probes/tail.tcl compare OUT RUN BASE SHIFT   largest PAD difference from BASE, RUN shifted back by SHIFT s
#   tclsh8.6 probes/tail.tcl fixture OUT RUN FILE   PAD and its gate node of one run, at most 300 rows
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require osib
source [file join [file dirname [file normalize [info script]]] fit.tcl]

set fixture_rows 300
set cores 0,1

# Nodes of the extracted netlist, in the order of the chain from OUT to PAD.
# The pull-up gate pu_h_n[3] holds 26 of the 46 enabled PMOS legs and
# pu_h_n[2] the other 20. The pull-down gate pd_h[3] holds 38 NMOS legs,
# pd_h[2] eight and pd_h[4] two.
set nodes {
    out            OUT
    ls_in_n        xdut.xopath_q0_xopath_q0_xdatoe_q0_xdat_ls_q0_in_i_n
    ls_fbk         xdut.xopath_q0_xopath_q0_xdatoe_q0_xdat_ls_q0_fbk
    ls_fbk_n       xdut.xopath_q0_xopath_q0_xdatoe_q0_xdat_ls_q0_fbk_n
    pu_dis_h       xdut.xopath_q0_xopath_q0_xdatoe_q0_pu_dis_h
    pd_dis_h       xdut.xopath_q0_xopath_q0_xdatoe_q0_pd_dis_h
    drvhi_h        xdut.xopath_q0_drvhi_h
    drvlo_h_n      xdut.xopath_q0_xopath_q0_drvlo_h_n
    puen_h1        xdut.xopath_q0_xopath_q0_puen_h[1]
    pden_h_n1      xdut.xopath_q0_xopath_q0_pden_h_n[1]
    slow_h         xdut.xopath_q0_xopath_q0_slow_h
    slow_h_n       xdut.xopath_q0_slow_h_n
    pu_bias_g      xdut.xopath_q0_xopath_q0_xpredrvr_q0_xpu_strong_q0_xnbias_q0_bias_g
    pu_bias_n1     xdut.xopath_q0_xopath_q0_xpredrvr_q0_xpu_strong_q0_xnbias_q0_n[1]
    nbias          xdut.xopath_q0_xopath_q0_xpredrvr_q0_xpu_strong_q0_nbias_out
    pu_en_fast     xdut.xopath_q0_xopath_q0_xpredrvr_q0_xpu_strong_q0_en_fast_h
    pu_slow_leg3   xdut.xopath_q0_xopath_q0_xpredrvr_q0_xpu_strong_q0_xnd2b_q0_n[2]
    pu_slow_leg2   xdut.xopath_q0_xopath_q0_xpredrvr_q0_xpu_strong_q0_xnd2a_q0_n[2]
    pu_h_n3        xdut.xopath_q0_pu_h_n[3]
    pu_h_n2        xdut.xopath_q0_pu_h_n[2]
    pu_h_n1        xdut.xopath_q0_pu_h_n[1]
    pu_h_n0        xdut.xopath_q0_pu_h_n[0]
    pd_bias_g      xdut.xopath_q0_xopath_q0_xpredrvr_q0_xpd_strong_q0_xbias_q0_bias_g
    pbias          xdut.xopath_q0_xopath_q0_xpredrvr_q0_xpd_strong_q0_pbias_out
    pd_en_fast     xdut.xopath_q0_xopath_q0_xpredrvr_q0_xpd_strong_q0_en_fast_h
    mod_drvlo_h_n  xdut.xopath_q0_xopath_q0_xpredrvr_q0_xpd_strong_q0_mod_drvlo_h_n
    pd_h4          xdut.xopath_q0_pd_h[4]
    pd_h3          xdut.xopath_q0_pd_h[3]
    pd_h2          xdut.xopath_q0_pd_h[2]
    pd_h1          xdut.xopath_q0_pd_h[1]
    pd_h0          xdut.xopath_q0_pd_h[0]
    pad            PAD
}

# The same nodes in the schematic, for the cross-check run
set schematic_nodes {
    out            OUT
    drvhi_h        xdut.xopath_q0.drvhi_h
    drvlo_h_n      xdut.xopath_q0.xopath_q0.drvlo_h_n
    pu_bias_g      xdut.xopath_q0.xopath_q0.xpredrvr_q0.xpu_strong_q0.xnbias_q0.bias_g
    nbias          xdut.xopath_q0.xopath_q0.xpredrvr_q0.xpu_strong_q0.nbias_out
    pu_slow_leg3   xdut.xopath_q0.xopath_q0.xpredrvr_q0.xpu_strong_q0.xnd2b_q0.n<2>
    pu_h_n3        xdut.xopath_q0.pu_h_n<3>
    pu_h_n2        xdut.xopath_q0.pu_h_n<2>
    pbias          xdut.xopath_q0.xopath_q0.xpredrvr_q0.xpd_strong_q0.pbias_out
    pd_h4          xdut.xopath_q0.pd_h<4>
    pd_h3          xdut.xopath_q0.pd_h<3>
    pd_h2          xdut.xopath_q0.pd_h<2>
    pad            PAD
}
set currents {i_vddio vrail_vddio i_vccd vrail_vccd i_fixture vfixture}

# Runs: column, point of the cached deck (0 rise_gnd, 3 fall_vdd) and the
# changes to the point
set runs {
    rise_typ        {typ 0 {}}
    rise_max        {max 0 {}}
    fall_typ        {typ 3 {}}
    fall_max        {max 3 {}}
    rise_typ_edge1n {typ 0 {edge 1e-9}}
    rise_typ_late   {typ 0 {delay 21e-9 window 151.1e-9}}
    rise_typ_long   {typ 0 {window 520.4e-9}}
    rise_typ_fine   {typ 0 {window 40e-9 tmax 2.602e-11}}
    rise_max_long   {max 0 {window 520.4e-9}}
    rise_typ_slow4  {typ 0 {slow_fingers pu}}
    fall_typ_slow4  {typ 3 {slow_fingers pd}}
    rise_typ_schematic {typ 0 {netlist schematic}}
    fall_typ_schematic {typ 3 {netlist schematic}}
}

# Weak predriver fingers of the largest gate groups: the l=4 um NMOS pair
# that pulls pu_h_n[3] down and the l=2 and 4 um PMOS that pull pd_h[3] up.
# slow_fingers runs them at four times their multiplier.
set slow_fingers {
    pu {nfet 4 {xopath_q0_pu_h_n[3] xopath_q0_xopath_q0_xpredrvr_q0_xpu_strong_q0_xnd2b_q0_n[2]}}
    pd {pfet 2 {xopath_q0_pd_h[3] xopath_q0_xopath_q0_xpredrvr_q0_xpd_strong_q0_xnr2_q0_int_slow xopath_q0_xopath_q0_xpredrvr_q0_xpd_strong_q0_xnr2_q0_net43}}
}
set finger_multiplier 4

# The gate node that drives PAD on each edge
set driver {rise pu_h_n3 fall pd_h3}

# DECKS
# The strong V-T decks of the IBIS build at commit cfa22cb, by cache key.
# Their first point is rise_gnd and their fourth fall_vdd. The schematic
# cross-check takes the typ deck with the schematic netlist in its place.
set cache_keys {
    typ 1281670a680a0acada7fae0fa644adc4eaccee10026bd17359dead0d6493686a
    max 890dd6878ff7294a3db581179831cf5b5b8930aae917b7507ba7ebf16b230452
}

proc cached_deck {column netlist} {
    global cache_keys
    set key [dict get $cache_keys $column]
    set file [osib::build cache $key deck.sp]
    if {![file exists $file]} {
        osib::fail "no cache entry $key for the $column V-T deck of strong, run osib ibis gpiov2 at commit cfa22cb first"
    }
    set deck [osib::read_file $file]
    if {$netlist eq "schematic"} {
        set extracted [osib::build netlist sky130_fd_io__top_gpiov2.extracted.sp]
        set deck [string map [list "\"$extracted\"" "\"[osib::build netlist sky130_fd_io__top_gpiov2.sp]\""] $deck]
    }
    list $deck $key
}

# Head of the deck up to the thread count, and the body of one point
proc cut_point {deck index} {
    set head [string range $deck 0 [expr {[string first "set num_threads=1\n" $deck] + 17}]]
    set start [string first "* point $index\n" $deck]
    if {$start < 0} {
        osib::fail "the deck has no point $index"
    }
    set end [string first "* point [expr {$index + 1}]\n" $deck $start]
    if {$end < 0} {
        set end [string first ".endc\n" $deck $start]
    }
    list $head [string range $deck $start [expr {$end - 1}]]
}

# Role, vector name and save argument of every saved vector
proc saved {netlist} {
    global nodes schematic_nodes currents
    set vectors {}
    # A control line reads < and > as redirections, so such a name is quoted
    foreach {role node} [expr {$netlist eq "schematic" ? $schematic_nodes : $nodes}] {
        lappend vectors [list $role $node [expr {[regexp {[<>]} $node] ? "\"$node\"" : "v($node)"}]]
    }
    foreach {role source} $currents {
        lappend vectors [list $role $source#branch i($source)]
    }
    return $vectors
}

proc finger_alters {netlist group} {
    global slow_fingers finger_multiplier
    lassign [dict get $slow_fingers $group] kind shortest nets
    set alters {}
    foreach line [split [osib::read_file $netlist] \n] {
        set words [regexp -inline -all {\S+} $line]
        if {![string match X* [lindex $words 0]] || ![string match *_${kind}_g5v0d10v5 [lindex $words 5]]} continue
        if {![regexp {\sl=([0-9.]+)} $line -> length] || $length < $shortest} continue
        if {[lindex $words 1] ni $nets && [lindex $words 3] ni $nets} continue
        set device [string tolower "m.xdut.[lindex $words 0].m[lindex $words 5]"]
        lappend alters "alter @$device\[m\]=$finger_multiplier"
    }
    if {![llength $alters]} {
        osib::fail "no slow fingers of $group in $netlist"
    }
    return $alters
}

proc probe_point {body changes netlist vectors} {
    set lines {}
    foreach line [split [string trimright $body \n] \n] {
        if {[regexp {^(meas|let|wrdata) } $line]} continue
        if {[regexp {^alter @Vedge\[pulse\] = \[ (\S+) (\S+) (\S+) (\S+) (\S+) (\S+) (\S+) \]$} $line -> first second delay rise fall width period]} {
            if {[dict exists $changes edge]} {
                set rise [dict get $changes edge]
                set fall $rise
            }
            if {[dict exists $changes delay]} {
                set delay [dict get $changes delay]
            }
            set line "alter @Vedge\[pulse\] = \[ $first $second $delay $rise $fall $width $period \]"
        }
        if {[regexp {^tran (\S+) (\S+) 0 (\S+)$} $line -> step window tmax]} {
            if {[dict exists $changes window]} {
                set window [dict get $changes window]
            }
            if {[dict exists $changes tmax]} {
                set step [dict get $changes tmax]
                set tmax $step
            }
            if {[dict exists $changes slow_fingers]} {
                lappend lines {*}[finger_alters $netlist [dict get $changes slow_fingers]]
            }
            foreach vector $vectors {
                lappend lines "save [lindex $vector 2]"
            }
            set line "tran $step $window 0 $tmax"
        }
        lappend lines $line
    }
    set names [lmap vector $vectors {
        set name [lindex $vector 1]
        expr {[regexp {[][<>]} $name] ? "\"$name\"" : $name}
    }]
    lappend lines "wrdata waves.txt [join $names]" "rusage all"
    join $lines \n
}

proc write_decks {out} {
    global runs
    set decks [dict create]
    foreach {name run} $runs {
        lassign $run column index changes
        set netlist [expr {[dict exists $changes netlist] ? [dict get $changes netlist] : "extracted"}]
        if {![dict exists $decks $column.$netlist]} {
            dict set decks $column.$netlist [cached_deck $column $netlist]
        }
        lassign [dict get $decks $column.$netlist] deck source
        lassign [cut_point $deck $index] head body
        set folder [file join $out $name]
        set vectors [saved $netlist]
        regexp -line {^\.include "([^"]+)"} $head -> file
        set text "$head\n[probe_point $body $changes $file $vectors]\n.endc\n.end\n"
        set origin "$source point $index[expr {$netlist eq "schematic" ? " on the schematic netlist" : ""}]"
        set text [string map [list "* osib vt " "* osib tail probe $name from $origin, "] $text]
        osib::write_file [file join $folder deck.sp] $text
        file copy -force [osib::path decks spiceinit] [file join $folder .spiceinit]
        osib::write_file [file join $folder names.txt] "[join [lmap vector $vectors {lindex $vector 0}] \n]\n"
        puts "$folder: $origin [expr {[llength $changes] ? $changes : {as cached}}]"
    }
}

# RUN
proc start {out name} {
    global cores running
    set folder [file join $out $name]
    set command [list sh -c {cd "$1" && env -u SPICE_USERINIT_DIR taskset -c "$2" ngspice -b deck.sp > ngspice.out 2>&1; echo "ngspice exit $?"} sh $folder $cores]
    set channel [open |$command r]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list finish $channel $folder $name [clock milliseconds]]
    dict set running $name $channel
    puts "started $name"
}

proc finish {channel folder name started} {
    global running said
    append said($name) [read $channel]
    if {![eof $channel]} return
    close $channel
    set text $said($name)
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    osib::write_file [file join $folder wall.txt] "$seconds\n"
    dict unset running $name
    puts "$name: [string trim $text], $seconds s"
}

proc run_decks {out names} {
    global runs running
    if {![llength $names]} {
        set names [dict keys $runs]
    }
    set running [dict create]
    set waiting $names
    while {[llength $waiting] || [dict size $running]} {
        while {[llength $waiting] && [dict size $running] < 2} {
            start $out [lindex $waiting 0]
            set waiting [lrange $waiting 1 end]
        }
        vwait running
    }
}

# WAVES
proc read_waves {folder} {
    set names [split [string trim [osib::read_file [file join $folder names.txt]]] \n]
    set columns [osib::ngspice::read_columns [file join $folder waves.txt] [expr {2 * [llength $names]}]]
    set waves [dict create time [lindex $columns 0]]
    set column 1
    foreach name $names {
        dict set waves $name [lindex $columns $column]
        incr column 2
    }
    return $waves
}

# Time constant of the last part of an exponential settling: the slope of
# ln|dv/dt| over [from, to], with dv/dt taken over 1 ns on a 0.5 ns grid.
# It needs no end level, so a tail that is still moving at the window end
# is fitted as well as one that has settled.
proc tail_fit {ts vs from to} {
    set h 0.5e-9
    set xs {}
    set ys {}
    for {set t [expr {$from + $h}]} {$t <= $to - $h} {set t [expr {$t + $h}]} {
        set slope [expr {([osib::measure::interp [expr {$t + $h}] $ts $vs] - [osib::measure::interp [expr {$t - $h}] $ts $vs]) / (2 * $h)}]
        if {$slope == 0} continue
        lappend xs $t
        lappend ys [expr {log(abs($slope))}]
    }
    set n [llength $xs]
    if {$n < 4} {
        return {}
    }
    lassign [line_fit $xs $ys] a b
    set worst 0.0
    foreach x $xs y $ys {
        set worst [expr {max($worst, abs($y - $a - $b * $x))}]
    }
    if {$b >= 0} {
        return [dict create tau inf residual $worst]
    }
    set tau [expr {-1.0 / $b}]
    set end_slope [expr {([osib::measure::interp $to $ts $vs] - [osib::measure::interp [expr {$to - 2 * $h}] $ts $vs]) / (2 * $h)}]
    set final [expr {[osib::measure::interp [expr {$to - $h}] $ts $vs] + $tau * $end_slope}]
    dict create tau $tau residual $worst final $final
}

# Crossing of a share of the swing from the first to the last level
proc share_time {ts vs share} {
    set start [lindex $vs 0]
    set end [lindex $vs end]
    set sense [expr {$end > $start ? "rise" : "fall"}]
    osib::measure::crossing $ts $vs [expr {$start + $share * ($end - $start)}] $sense
}

proc report_run {out name} {
    global driver
    set folder [file join $out $name]
    if {![file exists [file join $folder waves.txt]]} {
        puts "$name: no waves"
        return
    }
    set waves [read_waves $folder]
    set ts [dict get $waves time]
    set pad [dict get $waves pad]
    set sense [expr {[lindex $pad end] > [lindex $pad 0] ? "rise" : "fall"}]
    set gate [dict get $driver $sense]
    set log [osib::read_file [file join $folder ngspice.out]]
    set seconds ?
    regexp {Total analysis time \(seconds\) = (\S+)} $log -> seconds
    puts [format "== %s (%s s analysis, %d points, window %.4g ns)" $name $seconds [llength $ts] [expr {1e9 * [lindex $ts end]}]]

    # PAD CROSSINGS
    set times [dict create]
    set line "PAD [format %.4f [lindex $pad 0]] -> [format %.4f [lindex $pad end]] V:"
    foreach share {0.2 0.5 0.8 0.9 0.95 0.99} {
        dict set times $share [share_time $ts $pad $share]
        append line [format " t%g %.3f ns" [expr {100 * $share}] [expr {1e9 * [dict get $times $share]}]]
    }
    puts $line
    puts [format "PAD 20-80%%: %.3f ns" [expr {1e9 * ([dict get $times 0.8] - [dict get $times 0.2])}]]

    # EVERY NODE
    # share of its own swing that a node covers while PAD goes from 80 to 99%
    set t80 [dict get $times 0.8]
    set t99 [dict get $times 0.99]
    puts [format "%-14s %9s %9s %9s %12s %12s %12s" node start end swing t50/ns settle1%/ns in_tail]
    dict for {role vs} $waves {
        if {$role eq "time"} continue
        set start [lindex $vs 0]
        set end [lindex $vs end]
        set swing [expr {$end - $start}]
        set moved [expr {[osib::measure::interp $t99 $ts $vs] - [osib::measure::interp $t80 $ts $vs]}]
        if {abs($swing) > 1e-3 && ![string match i_* $role]} {
            set half [expr {[catch {share_time $ts $vs 0.5} t50] ? "-" : [format %.3f [expr {1e9 * $t50}]]}]
            puts [format "%-14s %9.4f %9.4f %9.4f %12s %12.3f %11.1f%%" $role $start $end $swing $half \
                [expr {1e9 * [osib::measure::settling_time $ts $vs 0.01]}] [expr {100.0 * $moved / $swing}]]
        } else {
            puts [format "%-14s %9.4g %9.4g %9.4g %12s %12s %12s" $role $start $end $swing - - [format %.4g $moved]]
        }
    }

    # FAST PHASE
    # nbias (rise) or pbias (fall) enables the fast predriver fingers for a
    # one-shot. Its end is taken where it crosses half of VDDIO on the way back.
    set vddio [lindex [dict get $waves pu_h_n3] [expr {$sense eq "rise" ? 0 : "end"}]]
    set bias [dict get $waves [expr {$sense eq "rise" ? "nbias" : "pbias"}]]
    set peak_at [lsearch -exact $bias [expr {$sense eq "rise" ? [tcl::mathfunc::max {*}$bias] : [tcl::mathfunc::min {*}$bias]}]]
    if {![catch {osib::measure::crossing $ts $bias [expr {$vddio / 2}] [expr {$sense eq "rise" ? "fall" : "rise"}] [lindex $ts $peak_at]} ended]} {
        set level [osib::measure::interp $ended $ts $pad]
        puts [format "fast phase ends at %.2f ns: PAD %.4f V (%.1f%% of the swing), %s %.3f V" [expr {1e9 * $ended}] $level \
            [expr {100 * ($level - [lindex $pad 0]) / ([lindex $pad end] - [lindex $pad 0])}] $gate [osib::measure::interp $ended $ts [dict get $waves $gate]]]

        # VDDIO current other than the load's once the fingers are off. The
        # load of a fall draws from the fixture's own source.
        set share [expr {$sense eq "rise" ? 1.0 : 0.0}]
        set worst 0.0
        foreach t $ts supply [dict get $waves i_vddio] load [dict get $waves i_fixture] {
            if {$t > $ended + 2e-9} {
                set worst [expr {max($worst, abs($supply + $share * $load))}]
            }
        }
        puts [format "VDDIO current besides the load from %.2f ns: at most %.1f uA" [expr {1e9 * $ended + 2}] [expr {1e6 * $worst}]]
    }

    # TAIL FITS
    # The last part of the tail is taken from PAD's 97% crossing to its
    # 99.7% crossing, and the local constant over 10 ns windows shows
    # whether the tail is one exponential.
    set from [share_time $ts $pad 0.97]
    set to [expr {min([share_time $ts $pad 0.997], [lindex $ts end] - 1e-9)}]
    set other [dict get {pu_h_n3 pu_h_n2 pd_h3 pd_h4} $gate]
    foreach role [list pad $gate $other] {
        set fit [tail_fit $ts [dict get $waves $role] $from $to]
        if {![dict size $fit] || [dict get $fit tau] eq "inf"} {
            puts [format "tail %-8s %.1f to %.1f ns: no decay to fit" $role [expr {1e9 * $from}] [expr {1e9 * $to}]]
            continue
        }
        puts [format "tail %-8s %.1f to %.1f ns: tau %.2f ns, final %.4f V, worst ln residual %.3f" $role \
            [expr {1e9 * $from}] [expr {1e9 * $to}] [expr {1e9 * [dict get $fit tau]}] [dict get $fit final] [dict get $fit residual]]
    }
    # Below 0.1% of the swing the tail drowns in the solver's own noise
    set last [expr {[catch {share_time $ts $pad 0.999} time] ? [lindex $ts end] : $time}]
    foreach role [list pad $gate $other] {
        set line [format "local tau %-8s" $role]
        for {set t [expr {10e-9 * ceil($t80 / 10e-9)}]} {$t + 10e-9 <= $last} {set t [expr {$t + 10e-9}]} {
            set fit [tail_fit $ts [dict get $waves $role] $t [expr {$t + 10e-9}]]
            set tau [expr {[dict size $fit] && [dict get $fit tau] ne "inf" ? [format %.1f [expr {1e9 * [dict get $fit tau]}]] : "-"}]
            append line [format " %s:%s" [expr {round($t * 1e9)}] $tau]
        }
        puts $line
    }
}

# Largest PAD difference of a run from its base run, over the times both
# hold, with the run shifted back by shift seconds
proc compare_runs {out name base shift} {
    set waves [read_waves [file join $out $name]]
    set base_waves [read_waves [file join $out $base]]
    set base_ts [dict get $base_waves time]
    set base_pad [dict get $base_waves pad]
    set swing [expr {abs([lindex $base_pad end] - [lindex $base_pad 0])}]
    set worst 0.0
    set at 0.0
    foreach t [dict get $waves time] v [dict get $waves pad] {
        set t [expr {$t - $shift}]
        if {$t < [lindex $base_ts 0] || $t > [lindex $base_ts end]} continue
        set difference [expr {abs($v - [osib::measure::interp $t $base_ts $base_pad])}]
        if {$difference > $worst} {
            set worst $difference
            set at $t
        }
    }
    puts [format "%s against %s, shifted by %.3g ns: largest PAD difference %.2f mV (%.3f%% of the swing) at %.2f ns" \
        $name $base [expr {1e9 * $shift}] [expr {1e3 * $worst}] [expr {100 * $worst / $swing}] [expr {1e9 * $at}]]

    # crossings of the base run's levels
    set ts [lmap t [dict get $waves time] {expr {$t - $shift}}]
    set sense [expr {[lindex $base_pad end] > [lindex $base_pad 0] ? "rise" : "fall"}]
    set line "  crossings of the $base levels (base, run):"
    foreach share {0.2 0.5 0.8 0.9 0.95 0.99} {
        set level [expr {[lindex $base_pad 0] + $share * ([lindex $base_pad end] - [lindex $base_pad 0])}]
        set first [osib::measure::crossing $base_ts $base_pad $level $sense]
        set second [expr {[catch {osib::measure::crossing $ts [dict get $waves pad] $level $sense} time] ? "-" : [format %.3f [expr {1e9 * $time}]]}]
        append line [format " %g%% %.3f %s" [expr {100 * $share}] [expr {1e9 * $first}] $second]
    }
    puts $line
}

# FIXTURE
# Rows are kept where time or PAD has moved by a share of the window or
# the swing since the last kept row, so the edge and the tail are both held.
proc write_fixture {out name file} {
    global driver fixture_rows
    set waves [read_waves [file join $out $name]]
    set ts [dict get $waves time]
    set pad [dict get $waves pad]
    set sense [expr {[lindex $pad end] > [lindex $pad 0] ? "rise" : "fall"}]
    set gate [dict get $waves [dict get $driver $sense]]
    set span [expr {[lindex $ts end] - [lindex $ts 0]}]
    set swing [expr {abs([lindex $pad end] - [lindex $pad 0])}]
    for {set parts 300} {$parts > 10} {incr parts -5} {
        set rows {}
        set last_t -1e99
        set last_v -1e99
        foreach t $ts v $pad g $gate {
            if {$t - $last_t >= $span / $parts || abs($v - $last_v) >= $swing / $parts || $t == [lindex $ts end]} {
                lappend rows [format "%.6e %.6e %.6e" $t $v $g]
                set last_t $t
                set last_v $v
            }
        }
        if {[llength $rows] <= $fixture_rows} break
    }
    osib::write_file $file "[join $rows \n]\n"
    puts "$file: [llength $rows] rows"
}

lassign $argv action out
switch -- $action {
    decks {write_decks $out}
    run {run_decks $out [lrange $argv 2 end]}
    report {
        foreach name [expr {[llength $argv] > 2 ? [lrange $argv 2 end] : [dict keys $runs]}] {
            report_run $out $name
        }
    }
    compare {compare_runs $out {*}[lrange $argv 2 end]}
    fixture {write_fixture $out [lindex $argv 2] [lindex $argv 3]}
    default {puts stderr "usage: probes/tail.tcl decks|run|report|compare|fixture OUT ..."; exit 2}
}
