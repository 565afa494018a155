source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# SYNTHETIC TABLES
# Pulldown of 20 ohm, pullup of 40 ohm to VDDIO, no clamp current between
# 0 V and VDDIO, so the tables are linear there and every level below can
# be worked by hand.
proc synthetic_tables {vddio {vddios ""}} {
    if {$vddios eq ""} {
        set vddios [list $vddio]
    }
    set shared [osib::measure::shared_axis $vddios 100]
    set sweep [osib::measure::column_sweep $shared $vddio]
    set vs [lmap k [lsearch -all [lrepeat [dict get $sweep count] x] x] {expr {([dict get $sweep start_mv] + $k * [dict get $sweep step_mv]) / 1000.0}}]
    set highz [lmap v $vs {expr {$v < 0 ? -0.02 * $v * $v : $v > $vddio ? 0.02 * ($v - $vddio) ** 2 : 0.0}}]
    set sweeps [dict create highz $highz \
        low [lmap v $vs i $highz {expr {$i + $v / 20.0}}] \
        high [lmap v $vs i $highz {expr {$i + ($v - $vddio) / 40.0}}]]
    osib::measure::ibis_tables $shared $sweep $vs $sweeps $vddio
}

proc synthetic_setup {type drives} {
    dict create vddio 3.3 mode test config [dict create model_type $type drives $drives]
}

proc wave {sense fixture resistance} {
    dict create name x sense $sense fixture $fixture rfixture $resistance
}

proc levels_mv {setup wave} {
    lmap v [osib::bench::steady_levels $setup [synthetic_tables 3.3] $wave] {format %.3f [expr {1e3 * $v}]}
}

# OPEN-DRAIN LEVELS
# Into R to VDDIO the pulldown settles at 3.3 * 20 / (20 + R): 942.857 mV
# at 50 ohm and 126.923 mV at 500 ohm. Released, the pad sits at VDDIO.
test ibis-1 {open-drain rise into 50 ohm to VDDIO, worked by hand} -body {
    levels_mv [synthetic_setup Open_drain low] [wave rise vdd 50.0]
} -result {942.857 3300.000}

test ibis-2 {open-drain fall into 500 ohm to VDDIO, worked by hand} -body {
    levels_mv [synthetic_setup Open_drain low] [wave fall vdd 500.0]
} -result {3300.000 126.923}

# A push-pull pullup of 40 ohm into 50 ohm to GND gives 3.3 * 50 / 90
test ibis-3 {a 3-state rise into 50 ohm to GND takes the pullup, not high-Z} -body {
    levels_mv [synthetic_setup 3-state {low high}] [wave rise gnd 50.0]
} -result {0.000 1833.333}

test ibis-4 {an open-drain model has only fixtures to VDDIO, at 50 ohm and the second resistance} -body {
    lmap wave [osib::bench::vt_waves [synthetic_setup Open_drain low]] {
        list [dict get $wave name] [dict get $wave fixture] [dict get $wave rfixture]
    }
} -result {{rise_vdd vdd 50.0} {rise_vdd_500 vdd 500.0} {fall_vdd vdd 50.0} {fall_vdd_500 vdd 500.0}}

test ibis-5 {a 3-state model is taken into 50 ohm to GND and to VDDIO} -body {
    lmap wave [osib::bench::vt_waves [synthetic_setup 3-state {low high}]] {dict get $wave name}
} -result {rise_gnd rise_vdd fall_gnd fall_vdd}

test ibis-6 {an Input model has no V-T waveforms} -body {
    fails_with "*has no driver*" {osib::bench::vt_waves [synthetic_setup Input {}]}
} -result ok

# COLUMNS
# Results of an Input model at three columns, enough for osib::ibis::model
proc column_result {column vddio temp ccomp vinh vinl {charge_error 1.0}} {
    dict create setup [dict create column $column mode input vddio $vddio temp $temp config {model_type Input drives {}}] \
        ccomp [dict create value $ccomp] tables [synthetic_tables $vddio {3.3 3.0 3.6}] \
        thresholds [dict create rising $vinh falling $vinl] \
        sum_worst 1e-12 ccomp_error $charge_error ccomp_rise_error 2.0 ccomp_fall_error 3.0
}

test ibis-6b {C_comp greater at the slow corner lands in max, and smaller in min, in both orders} -body {
    set slow_high [osib::ibis::model [list [column_result typ 3.3 25 2.0e-12 1.8 1.4] \
        [column_result min 3.0 100 2.2e-12 1.7 1.3] [column_result max 3.6 -40 1.9e-12 1.9 1.5]]]
    set slow_low [osib::ibis::model [list [column_result typ 3.3 25 2.0e-12 1.8 1.4] \
        [column_result min 3.0 100 1.9e-12 1.7 1.3] [column_result max 3.6 -40 2.2e-12 1.9 1.5]]]
    list [dict get $slow_high c_comp] [dict get $slow_low c_comp]
} -result {{2.0e-12 1.9e-12 2.2e-12} {2.0e-12 1.9e-12 2.2e-12}}

test ibis-6c {the slow corner's I-V table stays in the min column where its current is larger} -body {
    set typ [column_result typ 3.3 25 2.0e-12 1.8 1.4]
    set slow [column_result min 3.0 100 2.1e-12 1.7 1.3]
    set fast [column_result max 3.6 -40 1.9e-12 1.9 1.5]
    # the slow corner's clamp currents made larger than both others at every row
    lassign [dict get $slow tables gnd_clamp] axis currents
    dict set slow tables gnd_clamp [list $axis [lmap i $currents {expr {$i * 10.0 - 1.0}}]]
    set model [osib::ibis::model [list $typ $fast $slow]]
    set table [lindex [dict get $model iv] [lsearch [lmap t [dict get $model iv] {dict get $t key}] gnd_clamp]]
    list [expr {[dict get $table min] eq [lindex [dict get $slow tables gnd_clamp] 1]}] \
        [expr {[dict get $table max] eq [lindex [dict get $fast tables gnd_clamp] 1]}] \
        [dict get $model temperature] [dict get $model voltage]
} -result {1 1 {25 100 -40} {3.3 3.0 3.6}}

test ibis-6d {Vinh is the highest rising and Vinl the lowest falling trip point over the columns} -body {
    set model [osib::ibis::model [list [column_result typ 3.3 25 2e-12 1.8 1.4] \
        [column_result min 3.0 100 2e-12 1.95 1.35] [column_result max 3.6 -40 2e-12 1.7 1.2]]]
    list [dict get $model vinh] [dict get $model vinl]
} -result {1.95 1.2}

test ibis-6e {a typ column alone leaves min and max NA} -body {
    set model [osib::ibis::model [list [column_result typ 3.3 25 2e-12 1.8 1.4]]]
    list [dict get $model c_comp] [dict get [lindex [dict get $model iv] 0] min]
} -result {{2e-12 NA NA} NA}

test ibis-6f {results without a typ column, or with one column twice, are refused} -body {
    list [fails_with "no typ column*" {osib::ibis::model [list [column_result min 3.0 100 2e-12 1.8 1.4]]}] \
        [fails_with "two results of the typ column" {osib::ibis::model [list [column_result typ 3.3 25 2e-12 1.8 1.4] [column_result typ 3.3 25 2e-12 1.8 1.4]]}]
} -result {ok ok}

test ibis-6g {a min or max column just past a bound is left out and listed, one just inside is kept} -body {
    set typ [column_result typ 3.3 25 2.0e-12 1.8 1.4]
    set model [osib::ibis::model [list $typ [column_result min 3.0 100 2.6e-12 1.7 1.3 5.01] [column_result max 3.6 -40 1.9e-12 1.9 1.5 4.99]]]
    set other [osib::ibis::model [list $typ [column_result min 3.0 100 2.6e-12 1.7 1.3 4.99] [column_result max 3.6 -40 1.9e-12 1.9 1.5 5.01]]]
    list [dict keys [dict get $model left_out]] [dict get $model c_comp] [dict get $model vinl] \
        [expr {[dict get [lindex [dict get $model iv] 0] min] eq "NA"}] \
        [dict keys [dict get $other left_out]] [dict get $other c_comp] [dict get $other vinh]
} -result {min {2.0e-12 1.9e-12 2.0e-12} 1.4 1 max {2.0e-12 2.0e-12 2.6e-12} 1.8}

test ibis-6h {a typ column past a bound is kept, so that its own row fails} -body {
    set model [osib::ibis::model [list [column_result typ 3.3 25 2.0e-12 1.8 1.4 9.0]]]
    list [dict get $model left_out] [dict get $model c_comp]
} -result {{} {2.0e-12 NA NA}}

# PACKAGE
set cases [file join $tests_dir cases packages]

test ibis-7 {a package file gives R, L and C in three columns} -body {
    set package [osib::ibis::package_load test_package $cases]
    list [expr {[dict get $package R_pkg typ] == 0.25}] [expr {[dict get $package L_pkg max] == 2.5e-9}] \
        [expr {[dict get $package C_pkg min] == 0.3e-12}]
} -result {1 1 1}

test ibis-8 {an unknown package is refused} -body {
    fails_with "unknown package 'nopackage'*" {osib::ibis::package_load nopackage $cases}
} -result ok

test ibis-9 {a package file without a value is refused} -body {
    in_scratch {
        osib::write_file short.tcl "set source test\nset R_pkg {typ 0.1 min 0.1 max 0.1}\nset L_pkg {typ 1e-9 min 1e-9}\nset C_pkg {typ 1e-12 min 1e-12 max 1e-12}\n"
        fails_with "*short.tcl: L_pkg gives no max value" {osib::ibis::package_load short [pwd]}
    }
} -result ok

test ibis-10 {a package file that does not say where its values come from is refused} -body {
    in_scratch {
        osib::write_file bare.tcl "set R_pkg {typ 0.1 min 0.1 max 0.1}\nset L_pkg {typ 1e-9 min 1e-9 max 1e-9}\nset C_pkg {typ 1e-12 min 1e-12 max 1e-12}\n"
        fails_with "*bare.tcl: source is not set (where the values were measured)" {osib::ibis::package_load bare [pwd]}
    }
} -result ok

# WRITER
proc synthetic_model {} {
    lassign [dict get [synthetic_tables 3.3] pulldown] vs pulldown
    lassign [dict get [synthetic_tables 3.3] pullup] ups pullup
    set ts {0.0 1e-9 2e-9 30e-9}
    dict create name strong type 3-state polarity Non-Inverting enable Active-Low \
        vmeas 1.65 cref 15e-12 rref 1e6 vref 0.0 temperature {25.0 NA NA} voltage {3.3 NA NA} \
        c_comp {6.056e-13 NA NA} \
        iv [list [dict create key pulldown keyword Pulldown axis $vs typ $pulldown min NA max NA] \
                 [dict create key pullup keyword Pullup axis $ups typ $pullup min NA max NA]] \
        ramp {r_load 50.0 r {typ {0.9109 1.6095e-9} min NA max NA} f {typ {1.5401 5.6231e-9} min NA max NA}} \
        waves [list [dict create keyword {Rising Waveform} r_fixture 50.0 v_fixture 0.0 axis $ts typ {0.0 0.0 1.2 1.5182} min NA max NA] \
                    [dict create keyword {Falling Waveform} r_fixture 50.0 v_fixture 3.3 axis $ts typ {3.3 3.3 1.0 0.7331} min NA max NA]]
}

proc synthetic_text {package} {
    set pad [dict create pad_pin PAD rails {VDDIO vddio VSSIO ground}]
    osib::ibis::text synthetic.ibs sky130_fd_io__top_gpiov2 $pad [list [synthetic_model]] {{A note.}} "osib test" $package
}

test ibis-11 {the written file breaks none of the own syntax rules} -body {
    in_scratch {
        lassign [synthetic_text [osib::ibis::no_package]] content summary
        osib::write_file synthetic.ibs $content
        osib::ibischeck::check synthetic.ibs
    }
} -result {}

test ibis-12 {the summary holds the numbers as printed} -body {
    lassign [synthetic_text [osib::ibis::no_package]] content summary
    set table [dict get $summary models strong tables pulldown]
    set short {{values} {lmap value $values {expr {$value eq "NA" ? "NA" : [format %.6g $value]}}}}
    list [dict get $table rows] [apply $short [dict get $table first]] [apply $short [dict get $summary models strong c_comp]] \
        [apply $short [dict get $summary models strong ramp r typ]] [dict get $summary pins]
} -result {100 {-3.3 -0.165 NA NA} {6.056e-13 NA NA} {0.9109 1.6095e-9} {PAD strong VDDIO POWER VSSIO GND}}

test ibis-13 {a ramp of 14 characters keeps a space before the next column} -body {
    lassign [synthetic_text [osib::ibis::no_package]] content summary
    lsearch -inline [split $content \n] dV/dt_r*
} -result {dV/dt_r       0.9109/1.6095n NA            NA}

test ibis-13b {I-V currents are written in E notation with six digits} -body {
    lassign [synthetic_text [osib::ibis::no_package]] content summary
    set lines [split $content \n]
    lindex $lines [expr {[lsearch $lines {\[Pulldown\]}] + 2}]
} -result {-3.3000       -1.65000e-01  NA            NA}

test ibis-14 {package values are written in ohm, nH and pF} -body {
    lassign [synthetic_text [osib::ibis::package_load test_package $cases]] content summary
    lsearch -all -inline -regexp [split $content \n] {^(R|L|C)_pkg}
} -result {{R_pkg         0.2500        0.2000        0.3000} {L_pkg         2.0000nH      1.5000nH      2.5000nH} {C_pkg         0.4000pF      0.3000pF      0.5000pF}}

test ibis-15 {the written file reads back through both peers with no mismatch} -body {
    in_scratch {
        lassign [synthetic_text [osib::ibis::no_package]] content summary
        osib::write_file synthetic.ibs $content
        set outcome [osib::peers::check synthetic.ibs $summary]
        lmap peer [dict keys $outcome] {
            list $peer [dict get $outcome $peer status] [llength [dict get $outcome $peer compare mismatches]]
        }
    }
} -result {{pyibis-ami read 0} {eda-ibis-parser read 0}}

test ibis-15b {V_fixture_min and V_fixture_max are written where a wave carries them} -body {
    in_scratch {
        set model [synthetic_model]
        set waves [dict get $model waves]
        lset waves 1 [dict merge [lindex $waves 1] {v_fixture_min 3.0 v_fixture_max 3.6 min {3.0 3.0 0.9 0.66} max {3.6 3.6 1.1 0.8}}]
        dict set model waves $waves
        set pad [dict create pad_pin PAD rails {VDDIO vddio VSSIO ground}]
        lassign [osib::ibis::text synthetic.ibs sky130_fd_io__top_gpiov2 $pad [list $model] {{A note.}} "osib test" [osib::ibis::no_package]] content
        osib::write_file synthetic.ibs $content
        list [lsearch -all -inline [split $content \n] V_fixture_m*] [osib::ibischeck::check synthetic.ibs]
    }
} -result {{{V_fixture_min = 3.0000} {V_fixture_max = 3.6000}} {}}

# COMMAND
test ibis-16 {an unknown mode is refused before any run} -body {
    in_scratch {
        fails_with "unknown mode 'push'*" {osib::ibis::run gpiov2 {-modes strong,push -jobs 1}}
    }
} -result ok

test ibis-17 {an unknown package is refused before any run} -body {
    in_scratch {
        fails_with "unknown package 'nopackage'*" {osib::ibis::run gpiov2 {-package nopackage -jobs 1}}
    }
} -result ok

test ibis-18 {an unknown pad is refused} -body {
    fails_with "unknown pad 'nopad'*" {osib::ibis::run nopad {}}
} -result ok

test ibis-19 {an unknown kit is refused} -body {
    fails_with "unknown kit 'nokit'*" {osib::ibis::run gpiov2 {-kit nokit}}
} -result ok

test ibis-20 {an unknown option is refused} -body {
    fails_with "unknown option -mode *" {osib::ibis::run gpiov2 {-mode strong}}
} -result ok

cleanupTests

# TIME STEP GATES
# A column whose fastest edge lies 0.49% from its finer run passes, and one
# at 0.51% is listed, for the ramp and for the samples, each alone.
test ibis-step-1 {the step check's bound of 0.5%, just inside and just past, ramp and samples} -body {
    set result [column_result min 3.0 100 2.0e-12 1.8 1.4]
    lmap {ramp run} {0.0049 0.0049  0.0051 0.0049  0.0049 0.0051} {
        lmap miss [osib::ibis::column_misses [dict merge $result [dict create step [dict create ramp $ramp run $run]]]] {lindex $miss 0}
    }
} -result {{} vt_step_ramp_pct vt_step_run_pct}

test ibis-step-1b {the charge step check's bound of 0.5%, just inside and just past, and absent where the check did not run} -body {
    set result [column_result min 3.0 100 2.0e-12 1.8 1.4]
    list [lmap worst {0.0049 0.0051} {
            lmap miss [osib::ibis::column_misses [dict merge $result [dict create charge_step [dict create worst $worst]]]] {lindex $miss 0}
        }] [osib::ibis::column_misses $result]
} -result {{{} charge_step_worst_pct} {}}

test ibis-step-2 {a coarse-step column is left out of the file with its step figures named} -body {
    set typ [column_result typ 3.3 25 2.0e-12 1.8 1.4]
    set coarse [dict merge [column_result max 3.6 -40 1.9e-12 1.9 1.5] [dict create step [dict create ramp 0.031 run 0.04]]]
    set model [osib::ibis::model [list $typ $coarse]]
    lmap miss [dict get $model left_out max] {lindex $miss 0}
} -result {vt_step_ramp_pct vt_step_run_pct}

# HISTORY POINT
proc history_setups {columns} {
    set setups {}
    foreach column $columns {
        foreach {mode type} {input Input opendrain Open_drain strong 3-state strong_slow 3-state} {
            lappend setups [dict create column $column mode $mode config [dict create model_type $type]]
        }
    }
    return $setups
}

test ibis-history-1 {the history point goes to the first 3-state model at typ when all three columns run, and nowhere with typ alone} -body {
    lmap columns {{typ min max} {max typ min} typ {typ max}} {
        lmap setup [osib::ibis::with_history [history_setups $columns]] {
            expr {[dict exists $setup history] ? "[dict get $setup mode].[dict get $setup column]" : [continue]}
        }
    }
} -result {strong.typ strong.typ {} {}}

test ibis-table-ends-1 {a written column must start and end on its samples, to a nanovolt, at either end} -body {
    list [osib::ibis::table_ends rise_gnd typ {0.0 0.5 1.4287} {5e-10 0.2 0.3 1.4287}] \
        [fails_with "the typ column of the rise_gnd table ends at 1.42 V, not at its sample of 1.4287 V" {osib::ibis::table_ends rise_gnd typ {0.0 1.42} {0.0 1.4287}}] \
        [fails_with "the min column of the fall_vdd table ends at 3.29 V, not at its sample of 3.3 V" {osib::ibis::table_ends fall_vdd min {3.29 0.7} {3.3 0.7}}]
} -result {{} ok ok}

# TAIL NOTE
test ibis-tail-note-1 {each column's tail or its missing span, NA left out, and the slow max [Ramp] named only where max reads slower} -body {
    set model [dict create name strong_slow tails [dict create rise rise_gnd typ 32.1e-9 min "" max 18.1e-9] \
        ramp [dict create r [dict create typ {0.8602 61.68e-9} min {0.6277 111.2e-9} max {1.1477 34.36e-9}]]]
    set fast [osib::ibis::tail_note $model]
    dict set model tails max NA
    dict set model ramp r max NA
    set typ_only [osib::ibis::tail_note $model]
    dict set model tails max 18.1e-9
    dict set model ramp r max {1.1477 70e-9}
    set slow_max [osib::ibis::tail_note $model]
    list [regexp {end level, is 32\.1 ns at typ, no usable span at min, 18\.1 ns at max\.} $fast] [string match "*longer than typ*" $fast] \
        [regexp {end level, is 32\.1 ns at typ, no usable span at min\.} $typ_only] \
        [string match "*rising dt of 70.000 ns is longer than typ's 61.680 ns*" $slow_max]
} -result {1 0 1 1}
