namespace eval osib::report {}

proc osib::report::pf {farads} {
    format %.4f [expr {$farads * 1e12}]
}

proc osib::report::point_line {setup} {
    set pad [dict get $setup pad]
    set corner [dict get $setup corner]
    format "%s %s at %s, VDDIO %s V, VCCD %s V, %s C, %s netlist" [dict get $pad name] [dict get $setup mode] [dict get $corner name] \
        [osib::g [dict get $setup vddio]] [osib::g [dict get $setup vccd]] [osib::g [dict get $setup temp]] [dict get $setup netlist_name]
}

# Absolute paths within free text, such as a peer parser's message, in
# their shown form
proc osib::report::shown_text {text} {
    set shown ""
    set from 0
    foreach {whole path} [regexp -all -inline -indices {(?:^|[\s'"`(=])(/[^\s'"`,;()]*[^\s'"`,;().:])} $text] {
        lassign $path start end
        append shown [string range $text $from $start-1] [osib::shown_path [string range $text $start $end]]
        set from [expr {$end + 1}]
    }
    append shown [string range $text $from end]
}

proc osib::report::setup_lines {setup} {
    set corner [dict get $setup corner]
    set lines {}
    if {[dict get $setup temp] < -40 || [dict get $setup temp] > 125} {
        lappend lines "temperature outside -40 to 125 C: extrapolated"
    }
    lappend lines "netlist: [dict get $setup netlist_name], [osib::shown_path [dict get $setup netlist]] ([osib::kit::netlist_words [dict get $setup netlist_name]])"
    if {[dict get $setup header] ne ""} {
        lappend lines "models: [osib::shown_path [dict get $setup header]]"
    } else {
        lappend lines "models: [osib::shown_path [dict get $setup models]], section [dict get $corner process]"
    }
    foreach line [dict get $setup substitutions] {
        lappend lines "substituted: $line"
    }
    return $lines
}

# Report of one configuration for a person, as lines
proc osib::report::body {result} {
    set setup [dict get $result setup]
    set lines {}

    lappend lines "Drive modes (pad through 10 kohm to VDDIO/2)"
    foreach row [dict get $result mode_rows] {
        lassign $row name bit v want seen
        lappend lines [format "  %-12s OUT %s  %7.3f V  expected %-5s seen %s" $name $bit $v $want $seen]
    }

    lappend lines "" "I-V sweep: [llength [dict get $result axis]] points from [osib::g [lindex [dict get $result axis] 0]] to [osib::g [lindex [dict get $result axis] end]] V, states [join [dict keys [dict get $result sweeps]] {, }]"
    lappend lines "  clamps split by range at VDDIO; pullup and POWER_clamp referred to VDDIO"
    lappend lines "  tables summed against the transistor sweep (bound 5% or 1 uA):"
    foreach row [dict get $result sum_rows] {
        lassign $row state v want got share
        lappend lines [format "    %-6s %7.3f V  sweep %12.5e A  tables %12.5e A  %.3g of bound" $state $v $want $got $share]
    }

    set ccomp [dict get $result ccomp]
    lappend lines "" "C_comp"
    lappend lines "  AC, driver off, Im(I)/(2 pi f Vac) at [llength [dict get $ccomp rows]] biases from 0 to VDDIO:"
    foreach row [dict get $ccomp rows] {
        lappend lines [format "    %6.3f V  %s pF over %d frequencies, spread %.2f%%" [dict get $row bias] [pf [dict get $row value]] [dict get $row count] [expr {100 * [dict get $row spread]}]]
    }
    lappend lines "  over the swing: mean [pf [dict get $ccomp mean]] pF, least [pf [dict get $ccomp low]], greatest [pf [dict get $ccomp high]]"
    lappend lines "  C_comp with the pad parked at VDDIO ([osib::g [dict get $ccomp bias]] V): [pf [dict get $ccomp value]] pF, spread over [dict get $ccomp count] frequencies [format %.2f [expr {100 * [dict get $ccomp spread]}]]%"
    lappend lines "  charge of a 0.2 V step about VDDIO in a transient run, less the DC current: [pf [dict get $result charge]] pF, C_comp [format %.2f [dict get $result ccomp_error]]% off (bound 5%)"
    lappend lines "  charge of a full swing from 0 to VDDIO: [pf [dict get $result swing rise]] pF, C_comp [format %.2f [dict get $result ccomp_rise_error]]% off (bound 5%)"
    lappend lines "  charge of a full swing from VDDIO to 0: [pf [dict get $result swing fall]] pF, C_comp [format %.2f [dict get $result ccomp_fall_error]]% off (bound 5%)"
    lappend lines "  each ramp with breakpoints [format %.0f [expr {1e12 * [osib::bench::ramp_spacing [lindex $osib::bench::charge_ramp 1] 1]}]] ps apart from its start to [osib::g [expr {1e9 * $osib::bench::charge_after}]] ns beyond its end"
    if {[dict exists $result charge_step]} {
        set step [dict get $result charge_step]
        lappend lines [format "  against a run at a step ten times smaller: 0.2 V step %.3f%%, rising swing %.3f%%, falling swing %.3f%% (bound 0.5%% each)" \
            [expr {100 * [dict get $step charge]}] [expr {100 * [dict get $step rise]}] [expr {100 * [dict get $step fall]}]]
    }

    if {[dict exists $result thresholds]} {
        set trips [dict get $result thresholds]
        lappend lines "" "Input thresholds (PAD ramped from 0 to VDDIO and back at [format %.2f [expr {1e-3 * [dict get $setup vddio] / $osib::bench::threshold_ramp}]] mV/us, samples at most [format %.1f [expr {1e3 * [dict get $trips step]}]] mV apart, [dict get $trips pin] crossing [osib::g [dict get $trips level]] V)"
        lappend lines [format "  rising trip %.4f V, falling trip %.4f V, hysteresis %.1f mV" \
            [dict get $trips rising] [dict get $trips falling] [expr {1e3 * ([dict get $trips rising] - [dict get $trips falling])}]]
    }

    if {[dict exists $setup trips]} {
        set trips [dict get $setup trips]
        lappend lines "" [format "Start states, from the trip points of the Input configuration at this column (rising %.4f V, falling %.4f V): the Schmitt trigger's state node is held during the operating point and let go at zero" \
            [dict get $trips rising] [dict get $trips falling]]
        lappend lines "  charge and swing runs: PAD parked by the source, at 0 V for the swing (low) and at VDDIO less half the step for the charge (high)"
        dict for {name start} [dict get $setup starts] {
            set margin [dict get $start margin]
            lappend lines [format "  %-13s PAD at %7.4f V, reached from %-4s -> %-4s %s" $name [dict get $start level] [dict get $start approach] [dict get $start state] \
                [expr {$margin eq "" ? "(at a rail)" : [format "(%.0f mV %s the %s trip point%s)" [expr {1e3 * abs($margin)}] [expr {$margin < 0 ? "short of" : "past"}] \
                    [expr {[dict get $start approach] eq "low" ? "rising" : "falling"}] [expr {[dict get $start inside] ? ", inside the hysteresis" : ""}]]}]]
        }
    }

    if {[dict exists $result level_rows]} {
        lappend lines "" "V-T waveforms (levels against the I-V tables and the fixture)"
        foreach row [dict get $result level_rows] {
            lassign $row name start want_start end want_end bound
            lappend lines [format "  %-13s start %7.4f V (tables %7.4f)  end %7.4f V (tables %7.4f)  bound %.4f V" $name $start $want_start $end $want_end $bound]
        }
        if {[llength [dict get $result retried]]} {
            lappend lines "  located again at twice the window: [join [dict get $result retried] {, }]"
        }
        lappend lines "" "Fine regions, placed on the edge that the locate run found: from the input edge to the 80% crossing plus [osib::g $osib::bench::region_after] times the 20 to 80% time, with breakpoints through the 80% crossing and the steep part"
        foreach entry [dict get $result regions] {
            lassign $entry name region tmax
            lappend lines [format "  %-13s %8.3f to %8.3f ns, breakpoints %.1f ps apart to %.3f ns, then the window's step of %.1f ps" $name \
                [expr {1e9 * [dict get $region start]}] [expr {1e9 * [dict get $region stop]}] [expr {1e12 * [dict get $region spacing]}] \
                [expr {1e9 * [dict get $region grid_stop]}] [expr {1e12 * $tmax}]]
        }
        if {[llength [dict get $result region_retried]]} {
            lappend lines "  run again with the region on the edge found (counted retry): [join [dict get $result region_retried] {, }]"
        }
        set step [dict get $result step]
        lappend lines "" "Time step: [dict get $step wave], the fastest edge, against a run at a step ten times smaller up to [format %.3f [expr {1e9 * [dict get $step stop]}]] ns"
        lappend lines [format "  20 to 80%% time %.4f%% off, samples within %.4f%% of the swing (bound 0.5%% each)" [expr {100 * [dict get $step ramp]}] [expr {100 * [dict get $step run]}]]
        if {[dict exists $result history]} {
            set history [dict get $result history]
            lappend lines "" "History effect, reported and not written: [dict get $history wave] one window after a rise, against the same edge from the converged operating point"
            lappend lines [format "  level before the edge %.4f V (converged start %.4f V); crossings moved by %s ps at 20, 50 and 80%%, dt by %.1f ps" \
                [dict get $history start_before_edge] [dict get $history start] \
                [join [lmap {share shift} [dict get $history shifts] {format %.1f [expr {1e12 * $shift}]}] {, }] [expr {1e12 * [dict get $history dt_change]}]]
        }
        if {[dict exists $result other]} {
            set other [dict get $result other]
            lappend lines "" "Other start state, reported and not written: [dict get $other wave] started [dict get $other state] at [format %.4f [dict get $other level]] V, inside the hysteresis, against the written wave"
            lappend lines [format "  start level moved by %.3f mV; crossings moved by %s ps at 20, 50 and 80%%, or %s%% of the 20 to 80%% time" \
                [expr {1e3 * [dict get $other start_change]}] [join [lmap {share shift} [dict get $other shifts] {format %.2f [expr {1e12 * $shift}]}] {, }] \
                [join [lmap {share shift} [dict get $other shifts] {format %.3f [expr {100 * $shift / [dict get $other dt]}]}] {, }]]
        }
        set ramp_waves [dict get $result ramp_waves]
        lappend lines "" "Ramp, 20 to 80% of the waveform's own swing (IBIS \[Ramp\] takes [dict get $ramp_waves r] and [dict get $ramp_waves f])"
        dict for {name ramp} [dict get $result ramps] {
            lappend lines [format "  %-13s dV %.4f V  dt %.4f ns  (.meas dV %.4f V dt %.4f ns)" $name [dict get $ramp dv] [expr {1e9 * [dict get $ramp dt]}] [dict get $ramp meas_dv] [expr {1e9 * [dict get $ramp meas_dt]}]]
        }
        lappend lines "" "Tails, time constant [osib::measure::tail_span_words] (three-point fit)"
        dict for {name tau} [dict get $result tails] {
            lappend lines [format "  %-13s %s" $name [expr {$tau eq "" ? "no usable span" : [format "%.2f ns" [expr {1e9 * $tau}]]}]]
        }
    }
    return $lines
}

# Figures of one configuration as name value pairs
proc osib::report::figures {result} {
    set ccomp [dict get $result ccomp]
    set figures [list \
        drive_modes_wrong [llength [dict get $result wrong]] \
        iv_points [llength [dict get $result axis]] \
        iv_sum_worst_share [dict get $result sum_worst] \
        ccomp_pf [pf [dict get $ccomp value]] \
        ccomp_spread_pct [expr {100 * [dict get $ccomp spread]}] \
        ccomp_swing_mean_pf [pf [dict get $ccomp mean]] \
        ccomp_least_pf [pf [dict get $ccomp low]] \
        ccomp_greatest_pf [pf [dict get $ccomp high]] \
        charge_pf [pf [dict get $result charge]] \
        ccomp_charge_error_pct [dict get $result ccomp_error] \
        swing_rise_pf [pf [dict get $result swing rise]] \
        swing_fall_pf [pf [dict get $result swing fall]] \
        ccomp_rise_error_pct [dict get $result ccomp_rise_error] \
        ccomp_fall_error_pct [dict get $result ccomp_fall_error]]
    if {[dict exists $result charge_step]} {
        set step [dict get $result charge_step]
        lappend figures charge_step_charge_pct [expr {100 * [dict get $step charge]}] charge_step_rise_pct [expr {100 * [dict get $step rise]}] \
            charge_step_fall_pct [expr {100 * [dict get $step fall]}] charge_step_worst_pct [expr {100 * [dict get $step worst]}]
    }
    if {[dict exists $result thresholds]} {
        set trips [dict get $result thresholds]
        lappend figures rising_trip_v [dict get $trips rising] falling_trip_v [dict get $trips falling] \
            hysteresis_mv [expr {round(1e4 * ([dict get $trips rising] - [dict get $trips falling])) / 10.0}] \
            threshold_step_mv [expr {1e3 * [dict get $trips step]}]
    }
    if {[dict exists $result ramps]} {
        set ramps [dict get $result ramps]
        set ramp_waves [dict get $result ramp_waves]
        lappend figures \
            vt_level_worst_share [dict get $result level_worst] \
            ramp_rise_dv [dict get $ramps [dict get $ramp_waves r] dv] \
            ramp_rise_dt_ns [expr {1e9 * [dict get $ramps [dict get $ramp_waves r] dt]}] \
            ramp_fall_dv [dict get $ramps [dict get $ramp_waves f] dv] \
            ramp_fall_dt_ns [expr {1e9 * [dict get $ramps [dict get $ramp_waves f] dt]}] \
            ramp_meas_worst_pct [expr {100 * [dict get $result ramp_worst]}]
        lappend figures \
            vt_step_ramp_pct [expr {100 * [dict get $result step ramp]}] \
            vt_step_run_pct [expr {100 * [dict get $result step run]}] \
            vt_window_retries [llength [dict get $result retried]] \
            vt_region_retries [llength [dict get $result region_retried]]
        if {[dict exists $result history]} {
            dict for {share shift} [dict get $result history shifts] {
                lappend figures history_t${share}_shift_ps [expr {1e12 * $shift}]
            }
        }
        if {[dict exists $result other]} {
            dict for {share shift} [dict get $result other shifts] {
                lappend figures other_state_t${share}_shift_pct [expr {100 * $shift / [dict get $result other dt]}]
            }
        }
        dict for {name tau} [dict get $result tails] {
            if {$tau ne ""} {
                lappend figures vt_${name}_tail_ns [expr {1e9 * $tau}]
            }
        }
        foreach row [dict get $result level_rows] {
            lassign $row name start want_start end want_end
            lappend figures vt_${name}_start_error_mv [expr {1e3 * ($start - $want_start)}] vt_${name}_end_error_mv [expr {1e3 * ($end - $want_end)}]
        }
    }
    return $figures
}

proc osib::report::figure_lines {figures {prefix ""}} {
    lmap {name value} $figures {string cat $prefix $name " = " [osib::g $value]}
}

# Report of osib bench: the person's part, then the figures
proc osib::report::bench {result} {
    set setup [dict get $result setup]
    set lines [list "osib bench [point_line $setup]"]
    foreach line [setup_lines $setup] {
        lappend lines "  $line"
    }
    lappend lines "  sessions: [dict get $result sessions], [dict get $result hits] from the cache, estimated cost [format %.0f [dict get $result cost]] core-s, [format %.1f [dict get $result seconds]] s"
    lappend lines "" {*}[body $result] ""
    lappend lines {*}[figure_lines [concat [figures $result] [list sessions_from_cache [dict get $result hits] sessions [dict get $result sessions]]]]
    join $lines \n
}

# CHECKS OF ONE MODEL
# Each row: figure, value, bound and what the bound means, for one column.
# The resample row stands only for a column that the file holds.
proc osib::report::model_checks {result model} {
    set gates $osib::ibis::gates
    set figures [figures $result]
    set column [dict get $result setup column]
    set rows {}
    lappend rows [list drive_modes_wrong [dict get $figures drive_modes_wrong] 0 "configurations whose DC bench disagrees with their drive-mode code"]
    lappend rows [list iv_points [llength [dict get [lindex [dict get $model iv] 0] axis]] 100 "rows in each I-V table"]
    foreach {figure about} {
        iv_sum_worst_share "tables summed against the transistor sweep, share of 5% or 1 uA"
        ccomp_charge_error_pct "C_comp against the charge of a 0.2 V step, %"
        ccomp_rise_error_pct "C_comp against the charge of a full swing from 0 to VDDIO, %"
        ccomp_fall_error_pct "C_comp against the charge of a full swing from VDDIO to 0, %"
        vt_level_worst_share "V-T start and end levels against the tables and fixture, share of 2% of swing or 10 mV"
        ramp_meas_worst_pct "\[Ramp\] dV and dt against ngspice .meas, %"
        vt_step_ramp_pct "fastest edge's 20 to 80% time against a run at a step ten times smaller, %"
        vt_step_run_pct "fastest edge's samples against a run at a step ten times smaller, % of swing"
    } {
        if {[dict exists $figures $figure]} {
            lappend rows [list $figure [dict get $figures $figure] [dict get $gates $figure] $about]
        }
    }
    if {[dict exists $model waves] && ![dict exists $model left_out $column]} {
        set errors [lmap wave [dict get $model waves] {dict get $wave errors $column}]
        lappend rows [list vt_resample_worst_pct [expr {100 * [osib::measure::worst $errors]}] [expr {100 * $osib::ibis::resample_bound}] "written V-T table against the simulated edge, % of swing"]
        set step_errors [concat {*}[lmap wave [dict get $model waves] {
            expr {[dict exists $wave step_errors $column] ? [dict get $wave step_errors $column] : [continue]}
        }]]
        if {[llength $step_errors] != 1} {
            osib::fail "the $column column of [dict get $model name] has [llength $step_errors] written tables with a step check, not one"
        }
        lappend rows [list vt_step_wave_pct [expr {100 * [lindex $step_errors 0]}] [dict get $gates vt_step_run_pct] "fastest edge's written V-T table against a run at a step ten times smaller, % of swing"]
    }
    return $rows
}

proc osib::report::margin {value bound} {
    if {$bound == 0} {
        return [expr {$value == 0 ? "met" : "missed"}]
    }
    format "%.3g of bound" [expr {double($value) / $bound}]
}

proc osib::report::md_row {args} {
    return "| [join $args { | }] |"
}

# Report of osib ibis: markdown for the file, and the figures for signoff
proc osib::report::ibis {base column_bases results models package file problems peers} {
    set pad [dict get $base pad]
    set corner [dict get $base corner]
    set lines {}
    lappend lines "# IBIS model of [dict get $pad subckt]" ""
    set count [expr {[llength $models] == 1 ? "one model" : "[llength $models] models"}]
    lappend lines "The file [file tail $file] holds $count ([join [lmap model $models {dict get $model name}] {, }]) at [dict get $corner name], VDDIO [osib::g [dict get $base vddio]] V, VCCD [osib::g [dict get $base vccd]] V, [osib::g [dict get $base temp]] C. It is IBIS [set osib::ibis::version] and was written by `osib ibis [dict get $pad name]`." ""
    foreach line [setup_lines $base] {
        lappend lines "- $line"
    }
    if {[dict get $package name] eq ""} {
        lappend lines "- Package: none was given, so \[Package\] holds zeros, and the file says so."
    } else {
        lappend lines "- Package: [dict get $package name] ([dict get $package source])."
    }
    lappend lines "- [osib::ibis::columns_note $column_bases]"
    lappend lines "- No golden ibischk is installed. osib applies its own IBIS 3.2 syntax rules and reads the file back with two peer parsers, pyibis-ami and eda-ibis-parser. The parser that the specification names, pybis, is not served as an IBIS parser (the PyPI package of that name is a client for another system)."
    if {[llength $models] > 1} {
        lappend lines "- The PAD pin uses the first model. No \[Model Selector\] is written in this release."
    }

    # MODELS
    set all_figures {}
    foreach column_results $results model $models {
        set name [dict get $model name]
        lappend lines "" "## Model $name ([dict get $model type])" ""
        lappend lines [md_row column check figure bound margin] [md_row --- --- --- --- ---]
        foreach result $column_results {
            set column [dict get $result setup column]
            set figures [figures $result]
            set left [dict exists $model left_out $column]
            foreach row [model_checks $result $model] {
                lassign $row figure value bound about
                lappend lines [md_row [expr {$left ? "$column (left out)" : $column}] $about "${column}_$figure = [osib::g $value]" $bound [margin $value $bound]]
                dict set figures $figure $value
            }

            # a column left out of the file prints only that fact
            lappend all_figures ${name}_${column}_left_out $left
            if {!$left} {
                foreach {figure value} $figures {
                    lappend all_figures ${name}_${column}_$figure $value
                }
            }
        }
        dict for {column misses} [dict get $model left_out] {
            lappend lines "" "The $column column is left out of the file (NA in every table, and out of C_comp's least and greatest), because it misses: [join [lmap miss $misses {lassign $miss figure value bound; format "%s = %s (bound %s)" $figure [osib::g $value] $bound}] {, }]."
        }
        lappend lines "" [md_row "written value" typ min max] [md_row --- --- --- ---]
        lappend lines [md_row "C_comp, pF" {*}[lmap value [dict get $model c_comp] {expr {$value eq "NA" ? "NA" : [pf $value]}}]]
        lappend lines [md_row "temperature, C" {*}[lmap value [dict get $model temperature] {expr {$value eq "NA" ? "NA" : [osib::g $value]}}]]
        lappend lines [md_row "VDDIO, V" {*}[lmap value [dict get $model voltage] {expr {$value eq "NA" ? "NA" : [osib::g $value]}}]]
        foreach column {typ min max} value [dict get $model c_comp] {
            if {$value ne "NA"} {
                lappend all_figures ${name}_ccomp_${column}_pf [pf $value]
            }
        }
        if {[dict exists $model vinh]} {
            lappend lines "" "Vinh [format %.4f [dict get $model vinh]] V is the highest rising trip point and Vinl [format %.4f [dict get $model vinl]] V the lowest falling trip point over the columns."
            lappend all_figures ${name}_vinh_v [dict get $model vinh] ${name}_vinl_v [dict get $model vinl]
        }
        if {[dict exists $model waves]} {
            set rows_written [lmap wave [dict get $model waves] {llength [dict get $wave axis]}]
            lappend all_figures ${name}_vt_rows_max [osib::measure::worst $rows_written]
            lappend lines "" [md_row "V-T table" R_fixture "V_fixture typ, min, max" "samples typ, min, max" "rows written" "worst error, % of swing"] [md_row --- --- --- --- --- ---]
            foreach wave [dict get $model waves] {
                set fixtures [lmap key {v_fixture v_fixture_min v_fixture_max} {expr {[dict exists $wave $key] ? [osib::g [dict get $wave $key]] : "NA"}}]
                lappend lines [md_row [dict get $wave name] [osib::g [dict get $wave r_fixture]] [join $fixtures {, }] \
                    [join [dict values [dict get $wave samples]] {, }] [llength [dict get $wave axis]] [format %.4f [expr {100 * [dict get $wave error]}]]]
            }
        }
        foreach result $column_results {
            lappend lines "" "### Column [dict get $result setup column]: [point_line [dict get $result setup]]" "" "```" {*}[body $result] "```"
        }
    }

    # RUNS
    set runs [dict get [lindex $results 0 0] runs]
    lappend lines "" "## Runs" ""
    lappend lines "Every analysis started from a converged DC operating point, or its run would have been refused. The columns count the operating points that needed gmin or source stepping. A run taken from the cache is reported with the status that its stored log shows." ""
    lappend lines [md_row run source abstol "gmin stepping" "source stepping"] [md_row --- --- --- --- ---]
    foreach run $runs {
        set status [dict get $run status]
        lappend lines [md_row [dict get $run label] [expr {[dict get $run hit] ? "cache" : "simulated"}] [osib::session::abstol_words $status] [dict get $status gmin] [dict get $status source]]
    }

    # SYNTAX RULES
    lappend lines "" "## Syntax rules" ""
    lappend lines "osib's own rules for what its writer emits ([llength [osib::ibischeck::rules]] rules), each from the IBIS 3.2 specification. Problems found: [llength $problems]." ""
    lappend lines [md_row rule section requires] [md_row --- --- ---]
    foreach rule [osib::ibischeck::rules] {
        lappend lines [md_row [dict get $rule rule] [dict get $rule section] [dict get $rule text]]
    }
    foreach problem $problems {
        lappend lines "" "- line [dict get $problem line]: [dict get $problem rule] ([dict get $problem section]): [dict get $problem message]"
    }
    lappend all_figures ibis_syntax_problems [llength $problems]

    # PEERS
    lappend lines "" "## Peer parsers" ""
    lappend lines "Each peer reads the written file, and what it read is compared with what osib wrote, on the parts that the peer reads." ""
    dict for {peer outcome} $peers {
        set tag [string map {- _} $peer]
        if {[dict get $outcome status] ne "read"} {
            lappend lines "- $peer could not read the file: [shown_text [dict get $outcome message]]"
            lappend all_figures peer_${tag}_failed 1
            continue
        }
        set compare [dict get $outcome compare]
        set mismatches [dict get $compare mismatches]
        lappend lines "- $peer read the file. Items compared: [llength [dict get $compare compared]]. Mismatches: [llength $mismatches]. Items this peer does not read: [dict size [dict get $compare skipped]]."
        set reasons [dict create]
        dict for {item reason} [dict get $compare skipped] {
            dict lappend reasons $reason $item
        }
        dict for {reason items} $reasons {
            lappend lines "  - not read ($reason): [join $items {, }]"
        }
        foreach mismatch $mismatches {
            lassign $mismatch item written read
            lappend lines "  - mismatch at $item: written $written, read $read"
        }
        lappend all_figures peer_${tag}_failed 0 peer_${tag}_mismatches [llength $mismatches]
    }

    lappend lines ""
    dict create text [join $lines \n] figures $all_figures
}
