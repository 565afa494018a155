namespace eval osib::kitcompare {
    variable lead 1e-9              ;# quiet time ahead of the first input edge
    variable steps_per_window 500
    variable settle_constants 5
    variable settle_share 0.01
    variable tables {cell_rise rise_transition cell_fall fall_transition}
}

# ARCS
proc osib::kitcompare::arcs {pad_name} {
    set arcs [osib::data::dict_of [osib::data::get [osib::data::read [osib::path kit arcs.tcl] kit/arcs.tcl] kit/arcs.tcl arcs] kit/arcs.tcl arcs]
    if {![dict exists $arcs $pad_name]} {
        osib::fail "kit/arcs.tcl has no arcs for pad $pad_name (known: [join [dict keys $arcs] {, }])"
    }
    dict get $arcs $pad_name
}

# The kit's load index is the total net capacitance, which holds its own
# pin capacitance, so the capacitor that we place is the rest of it.
proc osib::kitcompare::external_load {index pin_capacitance} {
    if {$index < $pin_capacitance} {
        osib::fail "the load index [osib::g $index] pF lies below the kit's pin capacitance [osib::g $pin_capacitance] pF"
    }
    expr {$index - $pin_capacitance}
}

# Full-swing time of an input ramp whose transition between the slew
# thresholds is the table index
proc osib::kitcompare::ramp_time {transition thresholds sense} {
    expr {$transition * [dict get $thresholds derate] / ([dict get $thresholds upper_$sense] - [dict get $thresholds lower_$sense])}
}

proc osib::kitcompare::swing {setup pin} {
    set pad [dict get $setup pad]
    if {$pin eq [dict get $pad pad_pin]} {
        return [dict get $setup vddio]
    }
    osib::pad::level $pad $pin 1 [osib::deck::supplies $setup]
}

proc osib::kitcompare::tag {value digits} {
    string map {. p} [format %.${digits}f $value]
}

proc osib::kitcompare::point_tag {transition index} {
    set digits [expr {$transition == round($transition) ? 0 : 2}]
    return [tag $transition $digits]_[tag $index 2]
}

proc osib::kitcompare::corner_tag {kit corner} {
    dict for {alias name} [dict get $kit aliases] {
        if {$name eq [dict get $corner name]} {
            return $alias
        }
    }
    dict get $corner name
}

# PLAN
proc osib::kitcompare::on_axis {value axis} {
    foreach entry $axis {
        if {$entry == $value} {
            return 1
        }
    }
    return 0
}

# Index values of a point given as positions in the kit's two axes
proc osib::kitcompare::point_values {arc_name position timing} {
    if {[llength $position] != 2 || ![string is entier -strict [lindex $position 0]] || ![string is entier -strict [lindex $position 1]]} {
        osib::fail "$arc_name: point '$position' is not two positions in the kit's index_1 and index_2"
    }
    lmap axis {index_1 index_2} at $position {
        set values [dict get $timing cell_rise $axis]
        if {$at < 0 || $at >= [llength $values]} {
            osib::fail "$arc_name: position $at lies outside the kit's $axis of [llength $values] values"
        }
        lindex $values $at
    }
}

# One job per point: its setup, stimulus, load, the kit's values and the
# seeds that size its window
proc osib::kitcompare::job {setup arc_name arc point light kit thresholds} {
    variable tables
    lassign $point transition index
    set timing [dict get $kit timing]
    foreach {axis value} [list index_1 $transition index_2 $index] {
        if {![on_axis $value [dict get $timing cell_rise $axis]]} {
            osib::fail "$arc_name point [osib::g $transition] ns, [osib::g $index] pF: [osib::g $value] is not a value of the kit's $axis"
        }
    }
    set values [dict create]
    foreach name $tables {
        dict set values $name [osib::kitlib::lookup [dict get $timing $name] $transition $index]
    }
    set external [external_load $index [dict get $kit pin_capacitance]]
    set seeds [dict create]
    foreach sense {rise fall} {
        dict set seeds $sense [dict create ramp [expr {1e-9 * [ramp_time $transition $thresholds $sense]}] \
            delay [expr {1e-9 * [dict get $values cell_$sense]}] transition [expr {1e-9 * [dict get $values ${sense}_transition]}]]
    }
    set meas [expr {[dict exists $arc meas_check] && [dict get $arc meas_check] eq $point}]
    dict create setup $setup arc $arc_name name ${arc_name}_[point_tag $transition $index] light $light \
        input [dict get $arc related] output [dict get $arc pin] transition $transition index $index \
        external $external kit $values seeds $seeds meas $meas thresholds $thresholds \
        in_swing [swing $setup [dict get $arc related]] out_swing [swing $setup [dict get $arc pin]]
}

# Each input edge gets the ramp, the expected delay and five time
# constants of the expected output slew (20 to 80% of an exponential
# spans ln 4 of them). The seeds size the window only.
proc osib::kitcompare::times {job scale} {
    variable lead
    variable settle_constants
    set rise_start [expr {$scale * $lead}]
    set span [dict create]
    foreach sense {rise fall} {
        set seed [dict get $job seeds $sense]
        dict set span $sense [expr {$scale * ([dict get $seed ramp] + [dict get $seed delay] + $settle_constants * [dict get $seed transition] / log(4.0))}]
    }
    set fall_start [expr {$rise_start + [dict get $span rise]}]
    dict create rise_start $rise_start rise_ramp [dict get $job seeds rise ramp] \
        fall_start $fall_start fall_ramp [dict get $job seeds fall ramp] \
        stop [expr {$fall_start + [dict get $span fall]}]
}

proc osib::kitcompare::chunk {job scale} {
    variable steps_per_window
    set setup [dict get $job setup]
    set pad [dict get $setup pad]
    set input [dict get $job input]
    set in_node [osib::bench::pin_node $pad $input]
    set out_node [osib::bench::pin_node $pad [dict get $job output]]
    set times [times $job $scale]
    set swing [dict get $job in_swing]
    set rise_end [expr {[dict get $times rise_start] + [dict get $times rise_ramp]}]
    set fall_end [expr {[dict get $times fall_start] + [dict get $times fall_ramp]}]
    set ramp [join [lmap value [list 0 0 [dict get $times rise_start] 0 $rise_end $swing [dict get $times fall_start] $swing $fall_end 0] {format %.10g $value}]]
    set stop [dict get $times stop]
    set tmax [expr {$stop / $steps_per_window}]

    set post [list "wrdata arc@.txt v($in_node) v($out_node)"]
    if {[dict get $job meas]} {
        set thresholds [dict get $job thresholds]
        set out_swing [dict get $job out_swing]
        set trig [osib::g [expr {[dict get $thresholds input_rise] * $swing}]]
        set targ [osib::g [expr {[dict get $thresholds output_rise] * $out_swing}]]
        set lower [osib::g [expr {[dict get $thresholds lower_rise] * $out_swing}]]
        set upper [osib::g [expr {[dict get $thresholds upper_rise] * $out_swing}]]
        # A .meas that finds no crossing voids the session, and a window
        # that is too short must reach the retry instead, so the lines run
        # only where the output passed the upper threshold.
        lappend post \
            "let osib_top = vecmax(v($out_node))" \
            "if osib_top > [osib::g [expr {max([dict get $thresholds output_rise], [dict get $thresholds upper_rise]) * $out_swing}]]" \
            "meas tran osib_meas_delay trig v($in_node) val=$trig rise=1 targ v($out_node) val=$targ rise=1" \
            "meas tran osib_meas_slew trig v($out_node) val=$lower rise=1 targ v($out_node) val=$upper rise=1" \
            end
    }
    set levels [dict remove [osib::bench::levels $setup keep] $input]
    set point [osib::bench::point $setup $levels [format "tran %.6g %.6g 0 %.6g" $tmax $stop $tmax] $post [list klu_step [expr {2 * $steps_per_window}] op_point 1]]
    # every arc starts from 0 V on PAD, driven or driving
    set point [osib::start::apply $point $pad [osib::start::state 0.0 low [dict get $setup vddio]] [dict get $times rise_start]]
    set own [expr {[dict exists $pad domains $input] ? [list $input] : {}}]
    set fields [dict create input $in_node output $out_node ramp $ramp load [format %.10g [expr {1e-12 * [dict get $job external]}]]]
    set chunk [osib::bench::chunk $setup arc arc.sp $fields [list $point] $own]
    set label "[dict get $pad name].[dict get $setup corner name].[dict get $setup mode].arc.[dict get $job name]"
    if {$scale != 1} {
        append label .x$scale
    }
    dict set chunk label $label
    return $chunk
}

# EDGES
proc osib::kitcompare::level_at {ts vs t} {
    if {$t >= [lindex $ts end]} {
        return [lindex $vs end]
    }
    osib::measure::interp $t $ts $vs
}

# Why an output edge is not complete, or "" where it starts at its rail,
# crosses the lower, middle and upper thresholds and has settled within
# settle_share of the other rail before until
proc osib::kitcompare::edge_problem {ts outputs sense from until out_swing thresholds} {
    variable settle_share
    set start [expr {$sense eq "rise" ? 0.0 : $out_swing}]
    set end [expr {$sense eq "rise" ? $out_swing : 0.0}]
    set band [expr {$settle_share * $out_swing}]
    set level [level_at $ts $outputs $from]
    if {abs($level - $start) > $band} {
        return "the output sits at [osib::g $level] V at the $sense input edge"
    }
    foreach share [list lower_$sense output_$sense upper_$sense] {
        set threshold [expr {[dict get $thresholds $share] * $out_swing}]
        if {[catch {osib::measure::crossing $ts $outputs $threshold $sense $from} time]} {
            return "the $sense output edge does not cross [osib::g $threshold] V"
        }
        if {$time > $until} {
            return "the $sense output edge crosses [osib::g $threshold] V only after its part of the window"
        }
    }
    set level [level_at $ts $outputs $until]
    if {abs($level - $end) > $band} {
        return "the $sense output edge sits at [osib::g $level] V at the end of its part of the window"
    }
    return ""
}

# Delay from the input to the output threshold and the transition between
# the slew thresholds, read back to the kit's units by the slew derate
proc osib::kitcompare::edge {ts inputs outputs sense from until in_swing out_swing thresholds} {
    set in_level [expr {[dict get $thresholds input_$sense] * $in_swing}]
    set out_level [expr {[dict get $thresholds output_$sense] * $out_swing}]
    set lower [expr {[dict get $thresholds lower_$sense] * $out_swing}]
    set upper [expr {[dict get $thresholds upper_$sense] * $out_swing}]
    set times [dict create]
    foreach {name series level} [list in $inputs $in_level out $outputs $out_level lower $outputs $lower upper $outputs $upper] {
        set time [osib::measure::crossing $ts $series $level $sense $from]
        if {$time > $until} {
            osib::fail "the $sense edge crosses [osib::g $level] V only after the next input edge"
        }
        dict set times $name $time
    }
    set slew [expr {abs([dict get $times upper] - [dict get $times lower])}]
    dict create delay [expr {[dict get $times out] - [dict get $times in]}] slew $slew \
        transition [expr {$slew / [dict get $thresholds derate]}] \
        upper_ratio [expr {([dict get $times upper] - [dict get $times out]) / ([dict get $times out] - [dict get $times lower])}]
}

# An edge follows a slow tail when the part above its output threshold
# takes more than twice the part below, as an RC charge takes
# ln(5/2) / ln(8/5) = 1.95 times between 20, 50 and 80%
proc osib::kitcompare::follows_tail {edge} {
    expr {[dict get $edge upper_ratio] > 2.0}
}

proc osib::kitcompare::waves {entry} {
    lassign [osib::ngspice::read_columns [file join [dict get $entry folder] arc0.txt] 4] ts inputs times outputs
    if {$times ne $ts} {
        osib::fail "arc0.txt in [dict get $entry folder] has two time columns that differ"
    }
    list $ts $inputs $outputs
}

proc osib::kitcompare::problems {job entry scale} {
    lassign [waves $entry] ts inputs outputs
    set times [times $job $scale]
    set found {}
    foreach {sense from until} [list rise [dict get $times rise_start] [dict get $times fall_start] fall [dict get $times fall_start] [dict get $times stop]] {
        set problem [edge_problem $ts $outputs $sense $from $until [dict get $job out_swing] [dict get $job thresholds]]
        if {$problem ne ""} {
            lappend found $problem
        }
    }
    return $found
}

proc osib::kitcompare::measure {job entry scale} {
    lassign [waves $entry] ts inputs outputs
    set times [times $job $scale]
    set result [dict create]
    foreach {sense from until} [list rise [dict get $times rise_start] [dict get $times fall_start] fall [dict get $times fall_start] [dict get $times stop]] {
        dict set result $sense [edge $ts $inputs $outputs $sense $from $until [dict get $job in_swing] [dict get $job out_swing] [dict get $job thresholds]]
    }
    return $result
}

# COMPARISON
proc osib::kitcompare::error_pct {value kit} {
    if {$kit == 0} {
        osib::fail "the kit's value is zero, so it has no relative error"
    }
    expr {100.0 * ($value - $kit) / $kit}
}

proc osib::kitcompare::median {values} {
    if {![llength $values]} {
        osib::fail "no values to take the median of"
    }
    set sorted [lsort -real $values]
    set middle [expr {[llength $sorted] / 2}]
    if {[llength $sorted] % 2} {
        return [lindex $sorted $middle]
    }
    expr {([lindex $sorted $middle-1] + [lindex $sorted $middle]) / 2.0}
}

# One row per figure of the kit
proc osib::kitcompare::rows {jobs results} {
    variable tables
    set rows {}
    foreach job $jobs result $results {
        foreach name $tables {
            set sense [expr {[string match *rise* $name] ? "rise" : "fall"}]
            set what [expr {[string match cell_* $name] ? "delay" : "transition"}]
            set value [expr {1e9 * [dict get $result $sense $what]}]
            set kit [dict get $job kit $name]
            lappend rows [dict create job [dict get $job name] arc [dict get $job arc] light [dict get $job light] \
                table $name transition [dict get $job transition] index [dict get $job index] \
                kit $kit osib $value error [error_pct $value $kit]]
        }
    }
    return $rows
}

proc osib::kitcompare::medians {rows} {
    set main {}
    set light {}
    foreach row $rows {
        if {[dict get $row light]} {
            lappend light [expr {abs([dict get $row error])}]
        } else {
            lappend main [expr {abs([dict get $row error])}]
        }
    }
    dict create main [median $main] main_count [llength $main] light [median $light] light_count [llength $light] \
        all [median [concat $main $light]] all_count [expr {[llength $main] + [llength $light]}]
}

# .meas against the waveform for the point that carries it, worst share in percent
proc osib::kitcompare::meas_check {job entry result} {
    set figures [dict get $entry figures]
    foreach name {osib_meas_delay osib_meas_slew} {
        if {![dict exists $figures $name]} {
            osib::fail "ngspice printed no $name for [dict get $job name]"
        }
    }
    set delay [dict get $result rise delay]
    set slew [dict get $result rise slew]
    set delay_error [expr {100.0 * abs([dict get $figures osib_meas_delay] - $delay) / $delay}]
    set slew_error [expr {100.0 * abs([dict get $figures osib_meas_slew] - $slew) / $slew}]
    dict create job [dict get $job name] meas_delay [dict get $figures osib_meas_delay] delay $delay \
        meas_slew [dict get $figures osib_meas_slew] slew $slew worst [expr {max($delay_error, $slew_error)}]
}

# COMMAND
proc osib::kitcompare::options {} {
    dict merge [osib::bench::common_options] {out samples}
}

proc osib::kitcompare::run {pad_name argv} {
    set started [clock milliseconds]
    set options [osib::options $argv [options]]
    set checked [osib::bench::checked $pad_name $options]
    set arcs [arcs $pad_name]
    osib::writable_folder [dict get $options out] -out
    set base [osib::bench::base $pad_name $options $checked]
    set pad [dict get $base pad]
    set kit [dict get $base kit]
    set corner [dict get $base corner]

    # KIT LIBERTY
    set liberty [osib::kitlib::path $kit $pad $corner]
    set library [osib::kitlib::read $liberty]
    osib::kitlib::check_units $library
    set thresholds [osib::kitlib::thresholds $library]
    set cell [osib::kitlib::cell $library [dict get $pad subckt]]

    # JOBS
    set jobs {}
    set kit_pins [dict create]
    dict for {arc_name arc} $arcs {
        set setup [osib::bench::configure $base [dict get $arc mode]]
        set levels [osib::bench::levels $setup keep]
        if {![osib::kitlib::when_holds [dict get $arc when] $levels]} {
            osib::fail "$arc_name: the kit's when '[dict get $arc when]' does not hold in configuration [dict get $arc mode]"
        }
        set pin [dict get $arc pin]
        set timing [osib::kitlib::timing $cell $pin [dict get $arc related] [dict get $arc when]]
        if {[dict get $timing timing_sense] ne "positive_unate"} {
            osib::fail "$arc_name: the kit's timing group (line [dict get $timing line]) is [dict get $timing timing_sense], and only positive unate arcs are timed"
        }

        # IN carries no capacitance in the kit's Liberty, so its index is the capacitor itself
        set pin_group [osib::kitlib::pin $cell $pin]
        set listed [osib::kitlib::has_attribute $pin_group capacitance]
        set pin_capacitance [expr {$listed ? [osib::kitlib::pin_capacitance $cell $pin] : 0.0}]
        set max_capacitance ""
        if {[osib::kitlib::has_attribute $pin_group max_capacitance]} {
            set max_capacitance [osib::kitlib::number_attribute $pin_group max_capacitance "pin $pin"]
        }
        dict set kit_pins $pin [dict create listed $listed capacitance $pin_capacitance max_capacitance $max_capacitance]
        set kit_arc [dict create timing $timing pin_capacitance $pin_capacitance]
        if {[dict exists $arc meas_check]} {
            dict set arc meas_check [point_values $arc_name [dict get $arc meas_check] $timing]
        }
        foreach {key light} {points 0 light 1} {
            foreach position [dict get $arc $key] {
                set point [point_values $arc_name $position $timing]
                lappend jobs [job $setup $arc_name $arc $point $light $kit_arc $thresholds]
            }
        }
        dict set arcs $arc_name line [dict get $timing line]
    }

    # RUN
    # The PAD capacitance comes from the IBIS bench's own AC chunk, so a
    # run of osib ibis on the same netlist leaves it in the cache.
    set driver_modes [lmap arc [dict values $arcs] {
        if {[dict get $arc pin] ne [dict get $pad pad_pin]} continue
        dict get $arc mode
    }]
    if {![llength $driver_modes]} {
        osib::fail "no arc of $pad_name drives [dict get $pad pad_pin], so no configuration gives the driver-off capacitance"
    }
    set driver_setup [osib::bench::configure $base [lindex $driver_modes 0]]
    set chunks [list [osib::bench::ac_chunk $driver_setup]]
    foreach job $jobs {
        lappend chunks [chunk $job 1]
    }
    set cost [osib::session::total_cost $chunks]
    set entries [osib::session::run $chunks [dict get $base jobs]]
    set hits 0
    foreach entry $entries {
        incr hits [dict get $entry hit]
    }
    set ccomp [osib::bench::ccomp_result $driver_setup [lindex $entries 0]]
    set entries [lrange $entries 1 end]

    # WINDOWS
    # A point whose edges miss is run once more at twice its window.
    set scales [lrepeat [llength $jobs] 1]
    set retries {}
    set retried {}
    set index 0
    foreach job $jobs entry $entries {
        if {[llength [problems $job $entry 1]]} {
            lappend retries [chunk $job 2]
            lappend retried $index
        }
        incr index
    }
    if {[llength $retries]} {
        set cost [expr {$cost + [osib::session::total_cost $retries]}]
        foreach index $retried entry [osib::session::run $retries [dict get $base jobs]] {
            set job [lindex $jobs $index]
            incr hits [dict get $entry hit]
            set found [problems $job $entry 2]
            if {[llength $found]} {
                osib::fail "[dict get $job name]: [lindex $found 0] within twice its window (deck [osib::shown_path [file join [dict get $entry folder] deck.sp]])"
            }
            lset entries $index $entry
            lset scales $index 2
        }
    }

    # MEASURE
    set results {}
    set check ""
    foreach job $jobs entry $entries scale $scales {
        set result [measure $job $entry $scale]
        lappend results $result
        if {[dict get $job meas]} {
            set check [meas_check $job $entry $result]
        }
    }
    if {$check eq ""} {
        osib::fail "no point of $pad_name carries the .meas check"
    }
    set rows [rows $jobs $results]
    set medians [medians $rows]

    set summary [dict create base $base liberty $liberty thresholds $thresholds arcs $arcs kit_pins $kit_pins results $results \
        jobs $jobs scales $scales rows $rows medians $medians check $check ccomp $ccomp \
        command [join [concat bin/osib kit [list $pad_name] $argv]] cost $cost \
        sessions [expr {[llength $chunks] + [llength $retries]}] hits $hits \
        seconds [expr {([clock milliseconds] - $started) / 1000.0}]]
    set file [file join [dict get $options out] "kit_compare_${pad_name}_[corner_tag $kit $corner].md"]
    osib::write_file $file [report $summary]
    dict set summary file $file
    dict set summary figures [figures $summary]
    return $summary
}

# FIGURES
# Every name carries the netlist and the corner, so that a figure of the
# schematic netlist never stands for one of the extracted netlist. A
# netlist given by file is named "file NAME", which a figure name cannot
# hold as it is.
proc osib::kitcompare::prefix {base} {
    set netlist [regsub -all {[^A-Za-z0-9]+} [dict get $base netlist_name] _]
    return "kit_${netlist}_[corner_tag [dict get $base kit] [dict get $base corner]]_"
}

proc osib::kitcompare::figures {summary} {
    set prefix [prefix [dict get $summary base]]
    set figures {}
    foreach row [dict get $summary rows] {
        set name [dict get $row arc]_[dict get $row table]_[point_tag [dict get $row transition] [dict get $row index]]
        lappend figures ${prefix}${name}_ns [dict get $row osib] ${prefix}${name}_err_pct [dict get $row error]
    }
    set medians [dict get $summary medians]
    lappend figures ${prefix}median_abs_err_pct [dict get $medians main] \
        ${prefix}light_median_abs_err_pct [dict get $medians light] \
        ${prefix}all_median_abs_err_pct [dict get $medians all] \
        ${prefix}meas_check_worst_pct [dict get $summary check worst] \
        ${prefix}pad_capacitance_pf [expr {1e12 * [dict get $summary ccomp value]}] \
        ${prefix}retried_points [llength [lsearch -all [dict get $summary scales] 2]]
    return $figures
}

# REPORT
proc osib::kitcompare::percent {share} {
    return "[format %g [expr {100 * $share}]]%"
}

proc osib::kitcompare::report {summary} {
    set base [dict get $summary base]
    set pad [dict get $base pad]
    set corner [dict get $base corner]
    set thresholds [dict get $summary thresholds]
    set row osib::report::md_row
    set lines {}
    lappend lines "# Kit comparison of [dict get $pad subckt] at [dict get $corner name]" ""
    lappend lines "We simulate a few timing arcs of the pad on the [dict get $base netlist_name] netlist and compare them with the kit's shipped Liberty at the same corner (VDDIO [osib::g [dict get $base vddio]] V, VCCD [osib::g [dict get $base vccd]] V, [osib::g [dict get $base temp]] C). Every osib value comes from our own ngspice runs, and the kit's tables are read for the comparison only." ""
    lappend lines "This report was written by `[osib::report::shown_text [dict get $summary command]]`." ""
    foreach line [osib::report::setup_lines $base] {
        lappend lines "- [string toupper $line 0 0]"
    }
    lappend lines "- Kit Liberty: [osib::shown_path [dict get $summary liberty]]"
    lappend lines "- Runs: [dict get $summary sessions] ngspice sessions ([dict get $summary hits] from the cache), estimated cost [format %.0f [dict get $summary cost]] core-s, [format %.0f [dict get $summary seconds]] s of wall time"

    # METHOD
    lappend lines "" "## Method" ""
    lappend lines "Each point is one transient with a rising and a falling input edge, and every arc is positive unate in the kit's Liberty. The thresholds are those that the kit's Liberty states, as shares of the swing:" ""
    lappend lines [$row edges "delay, input" "delay, output" "transition"] [$row --- --- --- ---]
    foreach sense {rise fall} {
        lappend lines [$row ${sense} [percent [dict get $thresholds input_$sense]] [percent [dict get $thresholds output_$sense]] \
            "[percent [dict get $thresholds lower_$sense]] to [percent [dict get $thresholds upper_$sense]]"]
    }
    lappend lines "" "The slew derate (slew_derate_from_library) is [osib::g [dict get $thresholds derate]]. Each input is driven by an ideal voltage source with a linear ramp over the whole swing, which lasts the table's input transition times the derate over the share between the slew thresholds. The window of each edge holds the ramp, the kit's delay at the point and five time constants of the kit's transition there. The kit's values size the window only. Each output edge must cross its thresholds and settle within 1% of its rail before the next input edge, or the point runs once more at twice its window."

    # ARCS
    set arcs [dict get $summary arcs]
    lappend lines "" "## Arcs" ""
    lappend lines [$row arc configuration input output "kit timing group"] [$row --- --- --- --- ---]
    dict for {arc_name arc} $arcs {
        set setup [osib::bench::configure $base [dict get $arc mode]]
        lappend lines [$row $arc_name [dict get $arc mode] \
            "[dict get $arc related], 0 to [osib::g [swing $setup [dict get $arc related]]] V" "[dict get $arc pin], 0 to [osib::g [swing $setup [dict get $arc pin]]] V" \
            "related_pin [dict get $arc related], when [dict get $arc when] (line [dict get $arc line])"]
    }

    # LOADS
    set kit_pins [dict get $summary kit_pins]
    lappend lines "" "## Loads" ""
    lappend lines "The kit's load index is the total net capacitance on the output pin, which holds the pin's own capacitance in the kit's Liberty. The capacitor that we place on the pin is therefore the index less that capacitance, and the comparison is made at equal external load." ""
    lappend lines [$row pin "kit capacitance" "osib capacitance, driver off" "capacitor placed"] [$row --- --- --- ---]
    dict for {pin about} $kit_pins {
        if {$pin eq [dict get $pad pad_pin]} {
            set ours "[osib::report::pf [dict get $summary ccomp value]] pF (C_comp at [osib::g [dict get $summary ccomp bias]] V)"
        } else {
            set ours "not measured"
        }
        if {[dict get $about listed]} {
            set theirs "[format %.10g [dict get $about capacitance]] pF"
            set placed "index - [format %.10g [dict get $about capacitance]] pF"
        } else {
            set theirs "none listed"
            if {[dict get $about max_capacitance] ne ""} {
                append theirs " (max_capacitance [osib::g [dict get $about max_capacitance]] pF)"
            }
            set placed "index"
        }
        lappend lines [$row $pin $theirs $ours $placed]
    }

    # POINTS
    lappend lines "" "## Points" ""
    lappend lines [$row point "input transition (ns)" "load index (pF)" "capacitor placed (pF)" "window (ns)" "set"] [$row --- --- --- --- --- ---]
    foreach job [dict get $summary jobs] scale [dict get $summary scales] {
        set window [format %.2f [expr {1e9 * [dict get [times $job $scale] stop]}]]
        if {$scale != 1} {
            append window " (rerun at twice the window)"
        }
        lappend lines [$row [dict get $job name] [osib::g [dict get $job transition]] [osib::g [dict get $job index]] \
            [format %.7g [dict get $job external]] $window [expr {[dict get $job light] ? "light" : "main"}]]
    }

    # FIGURES
    lappend lines "" "## Figures" ""
    lappend lines "The error is (osib - kit) / kit." ""
    lappend lines [$row point figure "kit (ns)" "osib (ns)" "error (%)"] [$row --- --- --- --- ---]
    foreach figure [dict get $summary rows] {
        lappend lines [$row [dict get $figure job] [dict get $figure table] [format %.4f [dict get $figure kit]] [format %.4f [dict get $figure osib]] [format %+.2f [dict get $figure error]]]
    }
    set medians [dict get $summary medians]
    lappend lines "" [$row set figures "median of the absolute errors (%)"] [$row --- --- ---]
    lappend lines [$row main [dict get $medians main_count] [format %.2f [dict get $medians main]]]
    lappend lines [$row light [dict get $medians light_count] [format %.2f [dict get $medians light]]]
    lappend lines [$row all [dict get $medians all_count] [format %.2f [dict get $medians all]]]

    # EDGE SHAPE
    lappend lines "" "## Edge shape" ""
    lappend lines "The strong driver ends each rising edge into 50 ohm to GND with a slow tail of its predriver (Measurement method, section Slow drive tail). Each output edge here is given as the time from its output threshold to its upper slew threshold over the time from its lower slew threshold to its output threshold. An RC edge gives 1.95, and an edge above 2 is taken to follow the tail." ""
    lappend lines [$row point edge "upper over lower" "follows the tail"] [$row --- --- --- ---]
    set tails {}
    foreach job [dict get $summary jobs] result [dict get $summary results] {
        if {[dict get $job output] ne [dict get $job setup pad pad_pin]} continue
        foreach sense {rise fall} {
            set edge [dict get $result $sense]
            set tail [follows_tail $edge]
            lappend lines [$row [dict get $job name] $sense [format %.2f [dict get $edge upper_ratio]] [expr {$tail ? "yes" : "no"}]]
            if {$tail} {
                lappend tails "[dict get $job name] $sense"
            }
        }
    }
    lappend lines "" [expr {[llength $tails] ? "At this corner these edges follow the tail: [join $tails {, }]. Their transition reads the tail as well as the main edge." : "No edge at this corner follows the tail."}]

    # MEAS CHECK
    set check [dict get $summary check]
    lappend lines "" "## Second measurement" ""
    lappend lines "For [dict get $check job], ngspice's own .meas takes the rising delay and the rising 20 to 80% time in the same session, and they are set against the waveform measurement above." ""
    lappend lines [$row figure ".meas (ns)" "waveform (ns)"] [$row --- --- ---]
    lappend lines [$row "delay, rising edge" [format %.4f [expr {1e9 * [dict get $check meas_delay]}]] [format %.4f [expr {1e9 * [dict get $check delay]}]]]
    lappend lines [$row "transition, rising edge" [format %.4f [expr {1e9 * [dict get $check meas_slew]}]] [format %.4f [expr {1e9 * [dict get $check slew]}]]]
    lappend lines "" "The worst difference is [osib::g [dict get $check worst]]%."
    lappend lines ""
    join $lines \n
}
