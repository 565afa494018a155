source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# SYNTHETIC EDGES
# Flat at 0 V to sample 300, a straight ramp to 3.3 V at sample 500, then flat
# to sample 999, in 10 ps steps
proc ramp_edge {} {
    set ts {}
    set vs {}
    for {set k 0} {$k < 1000} {incr k} {
        lappend ts [expr {$k * 1e-11}]
        lappend vs [expr {$k < 300 ? 0.0 : $k < 500 ? 3.3 * ($k - 300) / 200.0 : 3.3}]
    }
    list $ts $vs
}

# 3.3 V (1 - exp(-t/500 ps)) over 4000 samples in 1 ps steps, eight time
# constants
proc exponential_edge {} {
    set ts {}
    set vs {}
    for {set k 0} {$k < 4000} {incr k} {
        lappend ts [expr {$k * 1e-12}]
        lappend vs [expr {3.3 * (1.0 - exp(-$k / 500.0))}]
    }
    list $ts $vs
}

proc pick {values indices} {
    lmap k $indices {lindex $values $k}
}

# Rows that are not one of the samples, by time and voltage
proc invented_rows {ts vs table_ts table_vs} {
    set invented {}
    foreach t $table_ts v $table_vs {
        set k [lsearch -exact -real $ts $t]
        if {$k < 0 || [lindex $vs $k] != $v} {
            lappend invented $t
        }
    }
    return $invented
}

lassign [ramp_edge] ramp_ts ramp_vs
lassign [exponential_edge] exp_ts exp_vs

# RAMP BETWEEN FLATS
# From the end samples alone the chord is 3.3 k/999. The high flat is furthest
# from it at sample 500 (3.3 * 499/999 V), so 500 goes in first. The chord of
# 0 to 500 is then 3.3 k/500 and misses the low flat most at sample 300
# (1.98 V). The four rows 0, 300, 500 and 999 give the edge back.
test resample-1 {a ramp between flats at 100 rows takes its four corners} -body {
    lassign [osib::measure::resample $ramp_ts $ramp_vs 100 3.2] table_ts table_vs
    list [expr {$table_ts eq [pick $ramp_ts {0 300 500 999}]}] $table_vs \
        [expr {[osib::measure::resample_error $ramp_ts $ramp_vs $table_ts $table_vs] < 1e-12}]
} -result {1 {0.0 0.0 3.3 3.3} 1}

test resample-2 {at 4 rows the ramp between flats takes exactly the corner samples} -body {
    lassign [osib::measure::resample $ramp_ts $ramp_vs 4 3.2] table_ts table_vs
    list [expr {$table_ts eq [pick $ramp_ts {0 300 500 999}]}] $table_vs
} -result {1 {0.0 0.0 3.3 3.3}}

# Two rows miss the high flat by 499/999 of the swing at sample 500. Three
# rows miss the low flat by 1.98 V at sample 300, 0.6 of the swing.
test resample-3 {at 2 and 3 rows the ramp between flats misses by the worked amounts} -body {
    lassign [osib::measure::resample $ramp_ts $ramp_vs 2 3.2] two_ts two_vs
    lassign [osib::measure::resample $ramp_ts $ramp_vs 3 3.2] three_ts three_vs
    list [expr {$two_ts eq [pick $ramp_ts {0 999}]}] \
        [near [osib::measure::resample_error $ramp_ts $ramp_vs $two_ts $two_vs] [expr {499.0 / 999}] 1e-12] \
        [expr {$three_ts eq [pick $ramp_ts {0 500 999}]}] \
        [near [osib::measure::resample_error $ramp_ts $ramp_vs $three_ts $three_vs] 0.6 1e-12]
} -result {1 1 1 1}

test resample-4 {a falling ramp between flats takes the same corners} -body {
    set falling [lmap v $ramp_vs {expr {3.3 - $v}}]
    lassign [osib::measure::resample $ramp_ts $falling 100 3.2] table_ts table_vs
    list [expr {$table_ts eq [pick $ramp_ts {0 300 500 999}]}] $table_vs
} -result {1 {3.3 3.3 0.0 0.0}}

# EXPONENTIAL EDGE
# A chord of width h on this edge misses it by at most h^2/(8 tau^2) of the
# swing, so 99 equal segments over eight time constants would miss by 8.2e-4.
# The rows placed where the voltage moves do better. The errors at 10 and 100
# rows are the values this placement gave on its first run, held to 1e-6.
test resample-5 {exponential edge error at 10 and 100 rows} -body {
    lassign [osib::measure::resample $exp_ts $exp_vs 10 3.2] ten_ts ten_vs
    lassign [osib::measure::resample $exp_ts $exp_vs 100 3.2] hundred_ts hundred_vs
    set ten [osib::measure::resample_error $exp_ts $exp_vs $ten_ts $ten_vs]
    set hundred [osib::measure::resample_error $exp_ts $exp_vs $hundred_ts $hundred_vs]
    list [llength $ten_ts] [near $ten 0.012032861413257063 1e-6] \
        [llength $hundred_ts] [near $hundred 9.457974584519834e-5 1e-6] [expr {$hundred < 8.2e-4}]
} -result {10 1 100 1 1}

test resample-6 {exponential edge error never grows with more rows} -body {
    set errors {}
    foreach rows {2 3 5 10 20 50 100} {
        lassign [osib::measure::resample $exp_ts $exp_vs $rows 3.2] table_ts table_vs
        lappend errors [osib::measure::resample_error $exp_ts $exp_vs $table_ts $table_vs]
    }
    expr {$errors eq [lsort -real -decreasing $errors]}
} -result 1

test resample-7 {every row is a sample, with the first and the last} -body {
    lassign [osib::measure::resample $exp_ts $exp_vs 100 3.2] table_ts table_vs
    list [invented_rows $exp_ts $exp_vs $table_ts $table_vs] \
        [expr {[lindex $table_ts 0] == [lindex $exp_ts 0] && [lindex $table_ts end] == [lindex $exp_ts end]}] \
        [expr {$table_ts eq [lsort -real -increasing -unique $table_ts]}]
} -result {{} 1 1}

# ROW LIMITS
test resample-8 {row limit by IBIS version} -body {
    lmap version {3.2 4.0} {osib::measure::waveform_row_limit $version}
} -result {100 1000}

test resample-9 {an unknown or garbled IBIS version fails} -body {
    lmap version {2.1 3.1 3.3 5.1 9.9 3.2x {} {Ver 3.2}} {
        fails_with "no IBIS limits for version*" {osib::measure::waveform_row_limit $version}
    }
} -result {ok ok ok ok ok ok ok ok}

test resample-10 {100 rows accepted and 101 refused at IBIS 3.2} -body {
    lassign [osib::measure::resample $exp_ts $exp_vs 100 3.2] table_ts
    list [llength $table_ts] \
        [fails_with "101 rows exceed the 100 that IBIS 3.2 allows*" {
            osib::measure::resample $exp_ts $exp_vs 101 3.2
        }]
} -result {100 ok}

test resample-11 {1000 rows accepted and 1001 refused at IBIS 4.0} -body {
    lassign [osib::measure::resample $exp_ts $exp_vs 1000 4.0] table_ts
    list [llength $table_ts] \
        [fails_with "1001 rows exceed the 1000 that IBIS 4.0 allows*" {
            osib::measure::resample $exp_ts $exp_vs 1001 4.0
        }]
} -result {1000 ok}

test resample-12 {2 rows accepted, 1 row and a garbled count refused} -body {
    lassign [osib::measure::resample $exp_ts $exp_vs 2 3.2] table_ts
    list [llength $table_ts] \
        [fails_with "*two or more rows, not '1'" {osib::measure::resample $exp_ts $exp_vs 1 3.2}] \
        [fails_with "*two or more rows, not '10.5'" {osib::measure::resample $exp_ts $exp_vs 10.5 3.2}]
} -result {2 ok ok}

test resample-13 {a waveform of fewer samples than rows comes back whole where it bends at every sample} -body {
    osib::measure::resample {0.0 1.0 2.0 3.0} {0.0 1.0 3.0 3.5} 100 3.2
} -result {{0.0 1.0 2.0 3.0} {0.0 1.0 3.0 3.5}}

# MALFORMED WAVEFORMS
test resample-14 {a garbled voltage or time fails} -body {
    list [fails_with "a voltage of the waveform is not a number: '1.2.3'" {
            osib::measure::resample {0.0 1.0 2.0} {0.0 1.2.3 2.0} 100 3.2
        }] \
        [fails_with "a time of the waveform is not a number: 'inf'" {
            osib::measure::resample {0.0 inf 2.0} {0.0 1.0 2.0} 100 3.2
        }]
} -result {ok ok}

test resample-15 {a time axis that repeats or runs back fails} -body {
    list [fails_with "the time of the waveform is not increasing at 1 s" {
            osib::measure::resample {0.0 1.0 1.0 2.0} {0.0 1.0 1.5 2.0} 100 3.2
        }] \
        [fails_with "the time of the waveform is not increasing at 0.5 s" {
            osib::measure::resample {0.0 1.0 0.5 2.0} {0.0 1.0 1.5 2.0} 100 3.2
        }]
} -result {ok ok}

test resample-16 {unequal columns and a single sample fail} -body {
    list [fails_with "the waveform has 3 times and 2 voltages" {
            osib::measure::resample {0.0 1.0 2.0} {0.0 1.0} 100 3.2
        }] \
        [fails_with "the waveform has 1 samples, fewer than two" {
            osib::measure::resample {0.0} {0.0} 100 3.2
        }]
} -result {ok ok}

# TABLE ERROR
# Samples on a 0 to 4 V line against its two-row table, with the middle sample
# moved 0.5 V off the line either way: 0.5/4 = 0.125 of the swing.
set line_ts {0.0 1.0 2.0 3.0 4.0}

test resample-17 {a table on every sample has no error} -body {
    osib::measure::resample_error $line_ts {0.0 1.0 2.0 3.0 4.0} {0.0 4.0} {0.0 4.0}
} -result 0.0

test resample-18 {a sample above and a sample below the table by 0.5 V} -body {
    list [osib::measure::resample_error $line_ts {0.0 1.0 2.5 3.0 4.0} {0.0 4.0} {0.0 4.0}] \
        [osib::measure::resample_error $line_ts {0.0 1.0 1.5 3.0 4.0} {0.0 4.0} {0.0 4.0}]
} -result {0.125 0.125}

test resample-19 {the share is of the swing on a falling edge too} -body {
    osib::measure::resample_error $line_ts {4.0 3.0 1.5 1.0 0.0} {0.0 4.0} {4.0 0.0}
} -result 0.125

test resample-20 {a swing just under 1 mV fails and one just over is measured} -body {
    list [fails_with "the waveform swings by 0.0009 V, under 1 mV" {
            osib::measure::resample_error {0.0 1.0} {0.0 0.0009} {0.0 1.0} {0.0 0.0009}
        }] \
        [osib::measure::resample_error {0.0 1.0} {0.0 0.0011} {0.0 1.0} {0.0 0.0011}]
} -result {ok 0.0}

test resample-21 {a table that starts late or ends early fails} -body {
    list [fails_with "the table spans 0.5 to 4 s and misses samples*" {
            osib::measure::resample_error $line_ts {0.0 1.0 2.0 3.0 4.0} {0.5 4.0} {0.5 4.0}
        }] \
        [fails_with "the table spans 0 to 3.5 s and misses samples*" {
            osib::measure::resample_error $line_ts {0.0 1.0 2.0 3.0 4.0} {0.0 3.5} {0.0 3.5}
        }]
} -result {ok ok}

test resample-22 {a garbled table or a table whose time runs back fails} -body {
    list [fails_with "a voltage of the table is not a number: 'x'" {
            osib::measure::resample_error $line_ts {0.0 1.0 2.0 3.0 4.0} {0.0 4.0} {0.0 x}
        }] \
        [fails_with "the time of the table is not increasing at 2 s" {
            osib::measure::resample_error $line_ts {0.0 1.0 2.0 3.0 4.0} {0.0 3.0 2.0 4.0} {0.0 3.0 2.0 4.0}
        }]
} -result {ok ok}

# COLUMNS ON ONE TIME AXIS
# typ ramps from 1 to 2 ns on a 0.1 ns grid, min from 1.5 to 3 ns on a
# 0.25 ns grid, both flat outside. The table must hold the corners of both
# edges, and each column must lie on its own samples exactly.
proc grid_ramp {step t0 t1 top} {
    set ts {}
    set vs {}
    set count [expr {round(4e-9 / $step)}]
    for {set k 0} {$k <= $count} {incr k} {
        set t [expr {$k * $step}]
        lappend ts $t
        lappend vs [expr {$t <= $t0 ? 0.0 : $t >= $t1 ? $top : $top * ($t - $t0) / ($t1 - $t0)}]
    }
    list $ts $vs
}

test resample-23 {two columns share the time axis and keep the corners of both edges} -body {
    set typ [grid_ramp 1e-10 1e-9 2e-9 3.3]
    set min [grid_ramp 2.5e-10 1.5e-9 3e-9 3.0]
    lassign [osib::measure::resample_columns [list $typ $min] 100 3.2] table_ts columns
    list [lmap t $table_ts {format %.2f [expr {$t * 1e9}]}] \
        [expr {[osib::measure::resample_error {*}$typ $table_ts [lindex $columns 0]] < 1e-9}] \
        [expr {[osib::measure::resample_error {*}$min $table_ts [lindex $columns 1]] < 1e-9}]
} -result {{0.00 1.00 1.50 2.00 3.00 4.00} 1 1}

test resample-24 {one column alone resamples as before, in either order of two} -body {
    set typ [grid_ramp 1e-10 1e-9 2e-9 3.3]
    set min [grid_ramp 2.5e-10 1.5e-9 3e-9 3.0]
    lassign [osib::measure::resample_columns [list $min $typ] 100 3.2] table_ts
    list [lmap t [lindex [osib::measure::resample {*}$typ 100 3.2] 0] {format %.2f [expr {$t * 1e9}]}] \
        [lmap t $table_ts {format %.2f [expr {$t * 1e9}]}]
} -result {{0.00 1.00 2.00 4.00} {0.00 1.00 1.50 2.00 3.00 4.00}}

test resample-25 {columns over other time spans are refused} -body {
    set typ [grid_ramp 1e-10 1e-9 2e-9 3.3]
    lassign $typ ts vs
    fails_with "the columns of a waveform table span other times*" {
        osib::measure::resample_columns [list $typ [list [lrange $ts 0 end-1] [lrange $vs 0 end-1]]] 100 3.2
    }
} -result ok

# A waveform on other times: 0, 10, 30, 60 V at 0, 1, 2, 4 s, so every
# interval has its own slope
test resample-26 {on_times off the samples, in the last interval and at both ends} -body {
    osib::measure::on_times {0.0 1.0 2.0 4.0} {0.0 10.0 30.0 60.0} {0.0 0.5 1.5 3.0 4.0}
} -result {0.0 5.0 20.0 45.0 60.0}

cleanupTests
