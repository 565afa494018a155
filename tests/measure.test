source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# SYNTHETIC PAD
# Ground diode below 0 V, power diode above VDDIO and an optional linear
# leakage, as current into the pin.
# Pad voltages of one column's sweep on a shared axis
proc synthetic_pads {sweep} {
    lmap k [lsearch -all [lrepeat [dict get $sweep count] x] x] {expr {([dict get $sweep start_mv] + $k * [dict get $sweep step_mv]) / 1000.0}}
}

# Shared axis, sweep, pad voltages, sweeps and tables of one column
proc synthetic_column {vddios vddio leakage rlow rhigh} {
    set shared [osib::measure::shared_axis $vddios 100]
    set sweep [osib::measure::column_sweep $shared $vddio]
    set pads [synthetic_pads $sweep]
    set sweeps [synthetic_sweeps $pads $vddio $leakage $rlow $rhigh]
    dict create shared $shared sweep $sweep pads $pads sweeps $sweeps \
        tables [osib::measure::ibis_tables $shared $sweep $pads $sweeps $vddio]
}

proc synthetic_highz {vs vddio leakage} {
    lmap v $vs {
        set gnd [expr {$v < 0 ? -0.02 * $v * $v : 0.0}]
        set power [expr {$v > $vddio ? 0.02 * ($v - $vddio) ** 2 : 0.0}]
        expr {$gnd + $power + $leakage * $v}
    }
}

# Pulldown of rlow ohm to ground and pullup of rhigh ohm to VDDIO
proc synthetic_sweeps {vs vddio leakage rlow rhigh} {
    set highz [synthetic_highz $vs $vddio $leakage]
    dict create highz $highz \
        low [lmap v $vs i $highz {expr {$i + $v / $rlow}}] \
        high [lmap v $vs i $highz {expr {$i + ($v - $vddio) / $rhigh}}]
}

proc all_near {values wants tolerance} {
    foreach value $values want $wants {
        if {abs($value - $want) > $tolerance} {
            return "$value against $want"
        }
    }
    return ok
}

# INTERPOLATION
set table_xs {0.0 1.0 2.0 4.0}
set table_ys {10.0 13.0 19.0 31.0}

test measure-1 {interp off the grid} -body {
    osib::measure::interp 0.5 $table_xs $table_ys
} -result 11.5

test measure-2 {interp in the last interval} -body {
    osib::measure::interp 3.0 $table_xs $table_ys
} -result 25.0

test measure-3 {interp at both ends} -body {
    list [osib::measure::interp 0.0 $table_xs $table_ys] [osib::measure::interp 4.0 $table_xs $table_ys]
} -result {10.0 31.0}

test measure-4 {interp just outside the range on each side} -body {
    list [fails_with "-0.001 lies outside*" {osib::measure::interp -0.001 $table_xs $table_ys}] \
        [fails_with "4.001 lies outside*" {osib::measure::interp 4.001 $table_xs $table_ys}]
} -result {ok ok}

test measure-5 {interp refuses a repeated axis point ahead of x} -body {
    fails_with "*not increasing*" {osib::measure::interp 1.5 {0.0 1.0 1.0 4.0} $table_ys}
} -result ok

test measure-6 {interp refuses a non-increasing axis wherever x lies} -body {
    fails_with "*not increasing*" {osib::measure::interp 0.5 {0.0 1.0 1.0 4.0} $table_ys}
} -result ok

test measure-7 {interp refuses columns of unequal length} -body {
    fails_with "*equal columns*" {osib::measure::interp 0.5 $table_xs [lrange $table_ys 0 2]}
} -result ok

# CROSSING
set wave_ts {0.0 1.0 2.0 3.0 4.0}
set wave_vs {0.0 2.0 0.0 2.0 0.0}

test measure-8 {crossing on a rising and a falling edge} -body {
    list [osib::measure::crossing $wave_ts $wave_vs 1.0 rise] [osib::measure::crossing $wave_ts $wave_vs 1.0 fall]
} -result {0.5 1.5}

test measure-9 {crossing takes the first edge after the start time} -body {
    list [osib::measure::crossing $wave_ts $wave_vs 1.0 rise 1.0] [osib::measure::crossing $wave_ts $wave_vs 1.0 rise 2.4]
} -result {2.5 2.5}

test measure-10 {crossing ignores an edge just before the start time in the same step} -body {
    fails_with "*never crosses*" {osib::measure::crossing $wave_ts $wave_vs 1.0 rise 2.6}
} -result ok

test measure-11 {crossing fails when the level is never reached} -body {
    fails_with "*never crosses 3 V (rise)*" {osib::measure::crossing $wave_ts $wave_vs 3.0 rise}
} -result ok

# SHARED AXIS
test measure-12 {3.3 V nominal: 0.15 V step, 73 rows, columns swept from VDDIO - 7.2 V to 7.2 V} -body {
    set shared [osib::measure::shared_axis {3.3 3.0 3.6} 100]
    list [dict get $shared step] [dict get $shared rows] [lindex [dict get $shared axis] 0] [lindex [dict get $shared axis] end] \
        [lmap v {3.3 3.0 3.6} {set sweep [osib::measure::column_sweep $shared $v]; list [dict get $sweep start] [dict get $sweep count]}]
} -result {0.15 73 -3.6 7.2 {{-3.9 75} {-4.2 77} {-3.6 73}}}

test measure-12b {the same step and rows whatever the order of the columns} -body {
    lsort -unique [lmap order {{3.3 3.0 3.6} {3.6 3.0 3.3} {3.0 3.6 3.3}} {
        set shared [osib::measure::shared_axis $order 100]
        list [dict get $shared step] [dict get $shared rows]
    }]
} -result {{0.15 73}}

test measure-13 {1.8 and 5.0 V nominal steps and rows} -body {
    lmap vddios {{1.8 1.65 1.95} {5.0 4.5 5.5}} {
        set shared [osib::measure::shared_axis $vddios 100]
        list [dict get $shared step] [dict get $shared rows]
    }
} -result {{0.075 79} {0.25 67}}

test measure-13b {a made-up pair whose offsets a step divides: 2.2, 2.5 and 2.8 V} -body {
    set shared [osib::measure::shared_axis {2.5 2.2 2.8} 100]
    list [dict get $shared step] [dict get $shared rows]
} -result {0.1 85}

test measure-13c {a pair whose offsets no step of at most 100 rows divides is refused} -body {
    fails_with "no whole-mV step divides*3.3, 3.001, 3.6 V within 100 rows" {osib::measure::shared_axis {3.3 3.001 3.6} 100}
} -result ok

test measure-13d {row limit: 3.3 and 3.2 V take a 0.1 V step in exactly 100 rows, and a limit of 99 is refused} -body {
    list [dict get [osib::measure::shared_axis {3.3 3.2} 100] rows] \
        [fails_with "no whole-mV step*" {osib::measure::shared_axis {3.3 3.2} 99}]
} -result {100 ok}

test measure-13e {a VDDIO that is no whole count of mV, or garbled, is refused} -body {
    list [fails_with "*not a positive whole count of mV" {osib::measure::shared_axis {3.3 3.0005} 100}] \
        [fails_with "*VDDIO*" {osib::measure::shared_axis {3.3 high} 100}] \
        [fails_with "*one VDDIO or more" {osib::measure::shared_axis {} 100}]
} -result {ok ok ok}

test measure-13f {a pad voltage off the sweep, or a sweep that ran elsewhere, is refused} -body {
    set shared [osib::measure::shared_axis {3.3 3.0 3.6} 100]
    set sweep [osib::measure::column_sweep $shared 3.3]
    set pads [synthetic_pads $sweep]
    set moved [lreplace $pads 2 2 [expr {[lindex $pads 2] + 0.01}]]
    list [osib::measure::swept_index $sweep $pads -3.6] \
        [fails_with "-3.525 V is not a swept point" {osib::measure::swept_index $sweep $pads -3.525}] \
        [fails_with "the sweep ran -3.59 V where -3.6 V was asked" {osib::measure::swept_index $sweep $moved -3.6}] \
        [fails_with "7.35 V is not a swept point" {osib::measure::swept_index $sweep $pads 7.35}]
} -result {2 ok ok ok}

# Every written row of every column is the current of a swept point of
# that column. The currents below are sines of the pad voltage that differ
# by column and state, so an interpolated or shifted row would not match.
proc column_current {column state v} {
    expr {sin(7.0 * $v + $column) * 1e-3 * (1 + [lsearch {highz low high} $state])}
}

proc written_mismatches {vddios} {
    set shared [osib::measure::shared_axis $vddios 100]
    set wrong {}
    foreach vddio $vddios column {1 2 3} {
        set sweep [osib::measure::column_sweep $shared $vddio]
        set pads [synthetic_pads $sweep]
        set sweeps [dict create]
        foreach state {highz low high} {
            dict set sweeps $state [lmap v $pads {column_current $column $state $v}]
        }
        set tables [osib::measure::ibis_tables $shared $sweep $pads $sweeps $vddio]
        foreach key {gnd_clamp power_clamp pulldown pullup} {
            lassign [dict get $tables $key] axis currents
            if {$axis ne [dict get $shared axis]} {
                lappend wrong "$vddio $key axis"
            }
            foreach v $axis i $currents {
                set pad [expr {$key in {gnd_clamp pulldown} ? $v : $vddio - $v}]
                set highz [column_current $column highz $pad]
                switch $key {
                    gnd_clamp   {set want [expr {$pad <= $vddio + 1e-9 ? $highz : 0.0}]}
                    power_clamp {set want [expr {$pad > $vddio + 1e-9 ? $highz : 0.0}]}
                    pulldown    {set want [expr {[column_current $column low $pad] - $highz}]}
                    pullup      {set want [expr {[column_current $column high $pad] - $highz}]}
                }
                if {abs($i - $want) > 1e-15} {
                    lappend wrong "$vddio $key $v"
                }
            }
        }
    }
    list [dict get $shared rows] [llength $wrong] [lrange $wrong 0 3]
}

test measure-14 {every written row of every column is a swept point of its own column, 3.3 V nominal} -body {
    written_mismatches {3.3 3.0 3.6}
} -result {73 0 {}}

test measure-15 {every written row of every column is a swept point of its own column, made-up pair} -body {
    written_mismatches {2.5 2.2 2.8}
} -result {85 0 {}}

test measure-15b {the clamp split puts the pad current at VDDIO into GND_clamp and above it into POWER_clamp} -body {
    set column [synthetic_column {3.0} 3.0 1e-6 20.0 25.0]
    set highz [dict get $column sweeps highz]
    set pads [dict get $column pads]
    lassign [dict get $column tables gnd_clamp] axis gnd
    lassign [dict get $column tables power_clamp] - power
    set at_vddio [lsearch -real $axis 3.0]
    set zero [lsearch -real $axis 0.0]
    list [expr {[lindex $gnd $at_vddio] == [lindex $highz [lsearch -real $pads 3.0]]}] [lindex $power $zero] \
        [lindex $gnd [expr {$at_vddio + 1}]] [expr {[lindex $power [expr {$zero - 1}]] == [lindex $highz [lsearch -real $pads 3.1]]}]
} -result {1 0.0 0.0 1}

# IBIS TABLES
set vddio 3.0
set column [synthetic_column [list $vddio] $vddio 1e-6 20.0 25.0]
set axis [dict get $column pads]
set sweeps [dict get $column sweeps]
set tables [dict get $column tables]

test measure-16 {pulldown table gives the 20 ohm resistor back} -body {
    lassign [dict get $tables pulldown] vs currents
    list [lindex $vs 0] [lindex $vs end] [all_near $currents [lmap v $vs {expr {$v / 20.0}}] 1e-12]
} -result {-3.0 6.0 ok}

test measure-16b {pullup table is against VDDIO less the pad voltage and gives 25 ohm back} -body {
    lassign [dict get $tables pullup] us currents
    list [expr {$us eq [lsort -real -increasing $us]}] [lindex $us 0] [lindex $us end] \
        [all_near $currents [lmap u $us {expr {-$u / 25.0}}] 1e-12]
} -result {1 -3.0 6.0 ok}

test measure-16c {POWER_clamp table is against VDDIO less the pad voltage} -body {
    lassign [dict get $tables power_clamp] us currents
    set wants [lmap u $us {expr {$u < -1e-9 ? 0.02 * $u * $u + 1e-6 * ($vddio - $u) : 0.0}}]
    list [expr {$us eq [lsort -real -increasing $us]}] [all_near $currents $wants 1e-12]
} -result {1 ok}

test measure-17 {table_current rebuilds every state at -VDDIO, 0, VDDIO and 2 VDDIO} -body {
    set wrong {}
    dict for {state currents} $sweeps {
        foreach v [list -$vddio 0.0 $vddio [expr {2 * $vddio}]] {
            set want [osib::measure::interp $v $axis $currents]
            if {abs([osib::measure::table_current $tables $state $v $vddio] - $want) > 1e-12} {
                lappend wrong "$state at $v"
            }
        }
    }
    return $wrong
} -result {}

test measure-17b {the typ column of a shared axis rebuilds its sweep at its own four voltages} -body {
    set typ [synthetic_column {3.3 3.0 3.6} 3.3 1e-6 20.0 25.0]
    set voltages {-3.3 0.0 3.3 6.6}
    expr {[lindex [osib::measure::summed_check [dict get $typ tables] [dict get $typ pads] [dict get $typ sweeps] 3.3 $voltages] 0] < 1e-9}
} -result 1

# SUMMED CHECK
set check_voltages [list -$vddio 0.0 $vddio [expr {2 * $vddio}]]

proc one_point_share {want got} {
    set tables [dict create gnd_clamp [list {-1.0 0.0 1.0 2.0} [lrepeat 4 $got]] power_clamp [list {-1.0 0.0 1.0 2.0} {0.0 0.0 0.0 0.0}]]
    lindex [osib::measure::summed_check $tables {-1.0 0.0 1.0 2.0} [dict create highz [lrepeat 4 $want]] 1.0 {0.0}] 0
}

test measure-18 {summed check of exact tables is zero to rounding} -body {
    expr {[lindex [osib::measure::summed_check $tables $axis $sweeps $vddio $check_voltages] 0] < 1e-9}
} -result 1

test measure-19 {summed check catches POWER_clamp counted again in GND_clamp} -body {
    lassign [dict get $tables gnd_clamp] vs gnd
    set doubled $tables
    dict set doubled gnd_clamp [list $vs [lmap v $vs g $gnd {expr {$v > $vddio ? [osib::measure::interp $v $axis [dict get $sweeps highz]] : $g}}]]
    expr {[lindex [osib::measure::summed_check $doubled $axis $sweeps $vddio $check_voltages] 0] > 1}
} -result 1

test measure-20 {summed check bound of 5% on 1 mA} -body {
    list [expr {[one_point_share 1e-3 1.051e-3] > 1}] [expr {[one_point_share 1e-3 1.049e-3] < 1}]
} -result {1 1}

test measure-21 {summed check floor of 1 uA on 1 nA} -body {
    list [expr {[one_point_share 1e-9 [expr {1e-9 + 1.1e-6}]] > 1}] [expr {[one_point_share 1e-9 [expr {1e-9 + 0.9e-6}]] < 1}]
} -result {1 1}

# STEADY LEVELS
set level_tables [dict get [synthetic_column {3.3} 3.3 0.0 20.0 25.0] tables]

test measure-22 {low state into 50 ohm to 3.3 V} -body {
    near [osib::measure::steady_level $level_tables low 3.3 3.3 50.0] [expr {3.3 * 20.0 / 70.0}] 1e-9
} -result 1

test measure-23 {high state into 50 ohm to ground} -body {
    near [osib::measure::steady_level $level_tables high 3.3 0.0 50.0] [expr {3.3 * 50.0 / 75.0}] 1e-9
} -result 1

test measure-23b {a column below VDDIO(max) finds its level inside the range that its tables share} -body {
    set min [synthetic_column {3.3 3.0 3.6} 3.0 0.0 20.0 25.0]
    near [osib::measure::steady_level [dict get $min tables] high 3.0 0.0 50.0] [expr {3.0 * 50.0 / 75.0}] 1e-9
} -result 1

test measure-24 {a state that never meets the fixture} -body {
    set column [synthetic_column {3.3} 3.3 0.0 20.0 25.0]
    set sink [dict get $column sweeps]
    dict set sink low [lmap i [dict get $sink highz] {expr {$i + 1.0}}]
    set sink_tables [osib::measure::ibis_tables [dict get $column shared] [dict get $column sweep] [dict get $column pads] $sink 3.3]
    fails_with "the low tables meet the fixture*0 times" {osib::measure::steady_level $sink_tables low 3.3 3.3 50.0}
} -result ok

# FULL-SWING CHARGE
# C(V) = 1 pF (1 - 0.1 V) with a leakage of 1 uS, the pad swung from 0 to
# 3.3 V and back by raised-cosine edges of 1 ns. The charge over either edge
# is 1 pF (3.3 - 0.1 * 3.3^2 / 2), so the capacitance is 1 pF (1 - 0.165)
# = 0.835 pF for both, and the leakage drops out with the DC line.
proc swing_wave {} {
    set pi 3.14159265358979323846
    set ts {}
    set vs {}
    set is {}
    for {set k 0} {$k <= 6000} {incr k} {
        set t [expr {$k * 1e-11}]
        if {$t < 1e-9} {
            set v 0.0
            set slope 0.0
        } elseif {$t < 2e-9} {
            set x [expr {($t - 1e-9) / 1e-9}]
            set v [expr {3.3 * (1 - cos($pi * $x)) / 2}]
            set slope [expr {3.3 * $pi * sin($pi * $x) / 2e-9}]
        } elseif {$t < 31e-9} {
            set v 3.3
            set slope 0.0
        } elseif {$t < 32e-9} {
            set x [expr {($t - 31e-9) / 1e-9}]
            set v [expr {3.3 * (1 + cos($pi * $x)) / 2}]
            set slope [expr {-3.3 * $pi * sin($pi * $x) / 2e-9}]
        } else {
            set v 0.0
            set slope 0.0
        }
        lappend ts $t
        lappend vs $v
        lappend is [expr {1e-12 * (1 - 0.1 * $v) * $slope + 1e-6 * $v}]
    }
    list $ts $vs $is
}

test measure-38 {full-swing charge of a nonlinear C(V), rising and falling, worked by hand} -body {
    lassign [osib::measure::swing_capacitance {*}[swing_wave] 30e-9] rise fall
    list [near $rise 0.835e-12 1e-3] [near $fall 0.835e-12 1e-3]
} -result {1 1}

test measure-39 {the split must leave samples on both sides, and the current must be a number} -body {
    lassign [swing_wave] ts vs is
    list [fails_with "the swing has no samples on one side of 1 s" {osib::measure::swing_capacitance $ts $vs $is 1.0}] \
        [expr {[catch {osib::measure::swing_capacitance $ts $vs [lreplace $is 5 5 x] 30e-9}]}]
} -result {ok 1}

# LEVEL BOUND
test measure-25 {level bound of 2% of a 1 V swing} -body {
    list [expr {[osib::measure::level_bound 1.0] == 0.02}] [expr {[osib::measure::level_bound -1.0] == 0.02}]
} -result {1 1}

test measure-26 {level bound of 10 mV below 0.5 V} -body {
    expr {[osib::measure::level_bound 0.4] == 0.01}
} -result 1

test measure-27 {level bound on each side of 0.5 V} -body {
    list [expr {[osib::measure::level_bound 0.49] == 0.01}] [expr {[osib::measure::level_bound 0.51] == 0.02 * 0.51}]
} -result {1 1}

# C_COMP
set pi $osib::measure::pi
set ac_frequencies {1e6 1e7 1e8}

proc admittance {frequencies capacitance resistance vac} {
    set reals [lmap f $frequencies {expr {$resistance > 0 ? $vac / $resistance : 0.0}}]
    set imags [lmap f $frequencies {expr {2 * $::pi * $f * $capacitance * $vac}}]
    list $reals $imags
}

test measure-28 {C_comp of an ideal 1 pF capacitor} -body {
    lassign [admittance $ac_frequencies 1e-12 0 1.0] reals imags
    set result [osib::measure::ccomp $ac_frequencies $reals $imags 1.0]
    list [near [dict get $result value] 1e-12 1e-9] [dict get $result count]
} -result {1 3}

test measure-29 {C_comp of 1 pF in parallel with 1 Mohm} -body {
    lassign [admittance $ac_frequencies 1e-12 1e6 0.5] reals imags
    near [dict get [osib::measure::ccomp $ac_frequencies $reals $imags 0.5] value] 1e-12 1e-9
} -result 1

test measure-30 {real part or a missing 2 pi would be far from 1 pF} -body {
    lassign [admittance {1e7} 1e-12 1e6 1.0] reals imags
    set from_real [expr {[lindex $reals 0] / (2 * $pi * 1e7)}]
    set without_2pi [expr {[lindex $imags 0] / 1e7}]
    list [expr {$from_real < 0.1e-12}] [expr {$without_2pi > 6e-12}]
} -result {1 1}

test measure-31 {C_comp keeps a point at Im = 10.1 Re and drops one at 9.9 Re} -body {
    set imag [expr {2 * $pi * 1e7 * 1e-12}]
    dict get [osib::measure::ccomp {1e7 1e7} [list [expr {0.099 * $imag}] [expr {0.101 * $imag}]] [list $imag $imag] 1.0] count
} -result 1

test measure-32 {C_comp fails on an inductive or a resistive admittance} -body {
    set inductive [lmap f $ac_frequencies {expr {-1.0 / (2 * $pi * $f * 1e-6)}}]
    list [fails_with "*capacitive at none*" {osib::measure::ccomp $ac_frequencies {0.0 0.0 0.0} $inductive 1.0}] \
        [fails_with "*capacitive at none*" {osib::measure::ccomp $ac_frequencies {1e-3 1e-3 1e-3} {0.0 0.0 0.0} 1.0}]
} -result {ok ok}

test measure-33 {C_comp spread of 1.0 and 1.1 pF in both orders} -body {
    set frequencies {1e6 1e7}
    set imags [list [expr {2 * $pi * 1e6 * 1.0e-12}] [expr {2 * $pi * 1e7 * 1.1e-12}]]
    set forward [dict get [osib::measure::ccomp $frequencies {0.0 0.0} $imags 1.0] spread]
    set backward [dict get [osib::measure::ccomp [lreverse $frequencies] {0.0 0.0} [lreverse $imags] 1.0] spread]
    list [near $forward [expr {0.1 / 1.05}] 1e-9] [near $backward [expr {0.1 / 1.05}] 1e-9]
} -result {1 1}

test measure-34 {mean over a linear C(V) is its mid value} -body {
    set biases {0.0 0.5 2.0 3.3}
    near [osib::measure::mean_over $biases [lmap v $biases {expr {1e-12 + 0.1e-12 * $v}}]] [expr {1e-12 + 0.1e-12 * 1.65}] 1e-12
} -result 1

test measure-35 {mean over a non-increasing range fails} -body {
    list [fails_with "*not increasing at 1*" {osib::measure::mean_over {0.0 1.0 1.0 2.0} {1.0 2.0 3.0 4.0}}] \
        [fails_with "*not increasing at 0.5*" {osib::measure::mean_over {0.0 1.0 0.5 2.0} {1.0 2.0 3.0 4.0}}]
} -result {ok ok}

# CHARGE STEP
# 1 pF with a DC path of 1 uA per volt under a 0.2 V step over 1 ns
proc charge_wave {bias step} {
    set ts {}
    set vs {}
    set currents {}
    for {set k 0} {$k <= 3000} {incr k} {
        set t [expr {$k * 1e-11}]
        set v [expr {$bias + $step * min(1.0, max(0.0, ($t - 1e-9) / 1e-9))}]
        set slope [expr {$k ? ($v - [lindex $vs end]) / 1e-11 : 0.0}]
        lappend ts $t
        lappend vs $v
        lappend currents [expr {1e-12 * $slope + 1e-6 * $v}]
    }
    list $ts $vs $currents
}

test measure-36 {charge capacitance of 1 pF under a 0.2 V step} -body {
    near [osib::measure::charge_capacitance {*}[charge_wave 3.2 0.2]] 1e-12 0.005
} -result 1

test measure-37 {charge capacitance fails on a zero step} -body {
    fails_with "the charge step is 0 V" {osib::measure::charge_capacitance {*}[charge_wave 3.2 0.0]}
} -result ok

test measure-38 {charge capacitance on each side of the 1 uV step floor} -body {
    list [fails_with "the charge step is*" {osib::measure::charge_capacitance {*}[charge_wave 3.2 0.9e-6]}] \
        [near [osib::measure::charge_capacitance {*}[charge_wave 3.2 1.1e-6]] 1e-12 0.005]
} -result {ok 1}

# RAMP
# 0.1 V to 1.1 V over 1 ns after 1 ns flat, then flat to 4 ns
proc ramp_wave {from to} {
    set ts {}
    set vs {}
    for {set k 0} {$k <= 400} {incr k} {
        set t [expr {$k * 1e-11}]
        lappend ts $t
        lappend vs [expr {$from + ($to - $from) * min(1.0, max(0.0, ($t - 1e-9) / 1e-9))}]
    }
    list $ts $vs
}

test measure-39 {ramp of a rising edge from 20 to 80%} -body {
    set ramp [osib::measure::ramp {*}[ramp_wave 0.1 1.1]]
    list [near [dict get $ramp dv] 0.6 1e-9] [near [dict get $ramp dt] 0.6e-9 1e-6]
} -result {1 1}

test measure-40 {ramp of the falling mirror} -body {
    set ramp [osib::measure::ramp {*}[ramp_wave 1.1 0.1]]
    list [near [dict get $ramp dv] 0.6 1e-9] [near [dict get $ramp dt] 0.6e-9 1e-6]
} -result {1 1}

test measure-41 {ramp is far from a 10 to 90% measurement} -body {
    set ramp [osib::measure::ramp {*}[ramp_wave 0.1 1.1]]
    list [near [dict get $ramp dv] 0.8 0.2] [near [dict get $ramp dt] 0.8e-9 0.2]
} -result {0 0}

# SETTLING
# 1 V step at 10, then a bump of the given size at 90 in a window to 100
proc settle_wave {bump} {
    set ts {}
    set vs {}
    for {set k 0} {$k <= 100} {incr k} {
        lappend ts [expr {double($k)}]
        lappend vs [expr {$k < 10 ? 0.0 : $k == 90 ? 1.0 + $bump : 1.0}]
    }
    list $ts $vs
}

test measure-42 {settled with the last fifth within 0.9% of the swing} -body {
    osib::measure::settled {*}[settle_wave 0.009] 1.0 0.01
} -result 1

test measure-43 {not settled with the last fifth moving by 1.1% of the swing} -body {
    osib::measure::settled {*}[settle_wave 0.011] 1.0 0.01
} -result 0

# WORST
test measure-44 {worst of unequal values in both orders} -body {
    list [osib::measure::worst {0.5 1.5}] [osib::measure::worst {1.5 0.5}]
} -result {1.5 1.5}

test measure-45 {worst of no values fails} -body {
    fails_with "no values*" {osib::measure::worst {}}
} -result ok

cleanupTests

# FINE REGION
# A rise from 0 to 1 V: linear from 2 to 3 ns, then flat, sampled every
# 10 ps to 10 ns. Its 20 to 80% time is 0.6 ns and its steepest slope
# 1 V/ns, so the breakpoints lie 0.6 ns / 10 apart.
proc linear_rise {from to} {
    set ts {}
    set vs {}
    for {set k 0} {$k <= 1000} {incr k} {
        set t [expr {$k * 1e-11}]
        lappend ts $t
        lappend vs [expr {min(1.0, max(0.0, ($t - $from) / ($to - $from)))}]
    }
    list $ts $vs
}

test measure-region-1 {the region runs from the input edge to three 20 to 80% times past the 80% crossing} -body {
    set region [osib::measure::fine_region {*}[linear_rise 2e-9 3e-9] 10 1e-9 3.0]
    lmap key {start stop spacing} {format %.4g [expr {1e9 * [dict get $region $key]}]}
} -result {1 4.6 0.06}

test measure-region-2 {a steep foot sets the spacing, not the 20 to 80% mean} -body {
    lassign [linear_rise 2e-9 3e-9] ts vs
    set vs [lmap t $ts v $vs {expr {$t < 2.1e-9 ? min(0.2, 10.0 * max(0.0, $t - 2.08e-9) * 1e9) : $v}}]
    format %.4g [expr {1e12 * [dict get [osib::measure::fine_region $ts $vs 10 1e-9 3.0] spacing]}]
} -result 6

test measure-region-3 {an edge lies in its region just inside either end, and not just past them} -body {
    set wave [linear_rise 2e-9 3e-9]
    lmap {start stop} {2.1999e-9 2.8001e-9  2.2001e-9 2.8001e-9  2.1999e-9 2.7999e-9} {
        osib::measure::in_region {*}$wave [dict create start $start stop $stop spacing 1e-11]
    }
} -result {1 0 0}

test measure-region-4 {an edge before its input edge, a garbled interval count, or a flat wave fails} -body {
    list [fails_with "the edge crosses 20% at *before its input edge*" {osib::measure::fine_region {*}[linear_rise 2e-9 3e-9] 10 2.5e-9 3.0}] \
        [fails_with "a fine region needs one or more intervals per edge, not 'ten'" {osib::measure::fine_region {*}[linear_rise 2e-9 3e-9] ten 1e-9 3.0}] \
        [fails_with "the waveform never crosses*" {osib::measure::fine_region {0 1e-9 2e-9} {0.5 0.5 0.5} 10 0 3.0}]
} -result {ok ok ok}

# TIME STEP CHECK
# The finer run is the linear rise of 1 ns. A written run shifted by
# 4.9 ps lies 0.49% of the swing from it and one shifted by 5.1 ps 0.51%.
# A written ramp 0.49% or 0.51% longer moves dt by that share.
test measure-step-1 {a shifted edge is off by its shift over its rise time, in either order} -body {
    set fine [linear_rise 2e-9 3e-9]
    lmap shift {4.9e-12 5.1e-12 -5.1e-12} {
        set written [linear_rise [expr {2e-9 + $shift}] [expr {3e-9 + $shift}]]
        set errors [osib::measure::step_errors {*}$written {*}$written {*}$fine]
        list [format %.3f [expr {100 * [dict get $errors wave]}]] [format %.3f [expr {100 * [dict get $errors ramp]}]]
    }
} -result {{0.490 0.000} {0.510 0.000} {0.510 0.000}}

test measure-step-2 {a stretched edge is off by its stretch in dt, longer and shorter} -body {
    set fine [linear_rise 2e-9 3e-9]
    lmap stretch {1.0049 1.0051 0.9949} {
        set written [linear_rise 2e-9 [expr {2e-9 + 1e-9 * $stretch}]]
        format %.3f [expr {100 * [dict get [osib::measure::step_errors {*}$written {*}$written {*}$fine] ramp]}]
    }
} -result {0.490 0.510 0.510}

# A 0.3 ns tanh edge taken at 260 ps steps, the V-T bench's step before it
# had a fine region, against the same edge at 1 ps
proc tanh_edge {step} {
    set ts {}
    set vs {}
    set count [expr {int(round(20.8e-9 / $step))}]
    for {set k 0} {$k <= $count} {incr k} {
        set t [expr {$k * 20.8e-9 / $count}]
        lappend ts $t
        lappend vs [expr {1.65 + 1.65 * tanh(($t - 3e-9) / 0.273e-9)}]
    }
    list $ts $vs
}

test measure-step-3 {a coarse step misses both step bounds} -body {
    set coarse [tanh_edge 260e-12]
    set errors [osib::measure::step_errors {*}$coarse {*}$coarse {*}[tanh_edge 1e-12]]
    list [expr {[dict get $errors wave] > 0.005}] [expr {[dict get $errors ramp] > 0.005}]
} -result {1 1}

test measure-step-4 {a finer run that never crosses the written levels misses both bounds, and a garbled finer run fails} -body {
    set errors [osib::measure::step_errors {*}[linear_rise 2e-9 3e-9] {*}[linear_rise 2e-9 3e-9] {0 1e-9} {0 0.1}]
    list [dict get $errors ramp] [expr {[dict get $errors wave] > 0.005}] \
        [fails_with "the waveform has 2 times and 1 voltages" {osib::measure::step_errors {*}[linear_rise 2e-9 3e-9] {*}[linear_rise 2e-9 3e-9] {0 1e-9} {0}}]
} -result {1.0 1 ok}

# WAVEFORM TABLE OF AN EDGE WITH A SLOW TAIL
# 0 to 0.8 V from 1 to 2 ns, 0.8 to 1.0 V from 2 to 102 ns, then flat to
# 130 ns, sampled every 0.1 ns. By hand, a table through the four corners
# and the last sample holds every sample exactly, so five rows are taken
# and no more, placed where the voltage turns, and the last row is the
# end level. The I-V tables and the fixture give 1.0 V here, within the
# 10 mV that a 1 V swing is held to.
proc tail_edge {} {
    set ts {}
    set vs {}
    for {set k 0} {$k <= 1300} {incr k} {
        set t [expr {$k * 1e-10}]
        if {$t < 1e-9} {
            set v 0.0
        } elseif {$t < 2e-9} {
            set v [expr {0.8 * ($t - 1e-9) / 1e-9}]
        } elseif {$t < 102e-9} {
            set v [expr {0.8 + 0.2 * ($t - 2e-9) / 100e-9}]
        } else {
            set v 1.0
        }
        lappend ts $t
        lappend vs $v
    }
    list $ts $vs
}

test measure-tail-table-1 {a linear tail takes exactly its corners as rows and ends at the steady level} -body {
    lassign [osib::measure::resample {*}[tail_edge] 100 3.2] table_ts table_vs
    list [lmap t $table_ts {format %.4g [expr {1e9 * $t}]}] [lmap v $table_vs {format %.4g $v}] \
        [expr {abs([lindex $table_vs end] - 1.0) <= [osib::measure::level_bound 1.0]}]
} -result {{0 1 2 102 130} {0 0 0.8 1 1} 1}

# The same edge with an exponential tail of 30 ns after 2 ns: the rows
# crowd where the voltage moves, the table stays within 1% of the
# samples, and the last row is the last sample, 2.8 mV under the 1.0 V
# steady level at 130 ns (0.2 exp(-128/30)), inside the 10 mV bound.
test measure-tail-table-2 {an exponential tail: rows where the voltage moves, the last row at the end level} -body {
    lassign [tail_edge] ts vs
    set vs [lmap t $ts v $vs {expr {$t < 2e-9 ? $v : 0.8 + 0.2 * (1 - exp(-($t - 2e-9) / 30e-9))}}]
    lassign [osib::measure::resample $ts $vs 100 3.2] table_ts table_vs
    set edge_rows [llength [lmap t $table_ts {expr {$t >= 1e-9 && $t <= 2e-9 ? $t : [continue]}}]]
    set late_rows [llength [lmap t $table_ts {expr {$t >= 100e-9 ? $t : [continue]}}]]
    list [expr {[llength $table_ts] <= 100}] [expr {$edge_rows >= 2 && $late_rows < [llength $table_ts] / 4}] \
        [expr {[osib::measure::resample_error $ts $vs $table_ts $table_vs] < 0.01}] \
        [format %.4f [lindex $table_vs end]] [expr {abs([lindex $table_vs end] - 1.0) <= [osib::measure::level_bound 1.0]}]
} -result {1 1 1 0.9972 1}

# TAIL TIME CONSTANT
test measure-tail-1 {the three-point fit gives back the time constant of an exponential, rising and falling} -body {
    set ts {}
    for {set k 0} {$k <= 1300} {incr k} {
        lappend ts [expr {$k * 1e-10}]
    }
    lmap sign {1 -1} {
        set vs [lmap t $ts {expr {1.0 + $sign * (1.0 - 0.3 * exp(-$t / 31e-9))}}]
        format %.3f [expr {1e9 * [osib::measure::tail_constant $ts $vs 25e-9 130e-9]}]
    }
} -result {31.000 31.000}

# The bend rounding allows over 0, 1 and 2 V is 1e-8 x (0 + 2 + 2) = 40 nV.
test measure-tail-2 {a wave that does not approach a level or bends within rounding gives no tail, and an empty span fails} -body {
    list [osib::measure::tail_constant {0 1e-9 2e-9} {0 1 2} 0 2e-9] \
        [osib::measure::tail_constant {0 1e-9 2e-9} {0 1 1.99999997} 0 2e-9] \
        [expr {[osib::measure::tail_constant {0 1e-9 2e-9} {0 1 1.99999995} 0 2e-9] > 0}] \
        [fails_with "a tail fit needs a span*" {osib::measure::tail_constant {0 1e-9 2e-9} {0 1 2} 1e-9 1e-9}]
} -result {{} {} 1 ok}

# A tail of 18 ns that leaves 10% of the swing at 65 ns, in a 518 ns
# window that ends in a drift of 40 uV, as strong_slow's rise into 50 ohm
# to GND does at max. Over the second half of the window the tail moves
# by 0.7 uV and the drift by 20 uV, so a span to the window's end reads the
# drift. The fit must give back 18 ns within 10%, rising and falling.
proc drifting_tail {sign} {
    set ts {}
    set vs {}
    for {set k 0} {$k <= 5180} {incr k} {
        set t [expr {$k * 1e-10}]
        set drift [expr {40e-6 * $t / 518e-9}]
        if {$t < 1e-9} {
            set v 0.0
        } elseif {$t < 65e-9} {
            set v [expr {1.8 * ($t - 1e-9) / 64e-9}]
        } else {
            set v [expr {2.0 - 0.2 * exp(-($t - 65e-9) / 18e-9)}]
        }
        lappend ts $t
        lappend vs [expr {$sign * ($v + $drift)}]
    }
    list $ts $vs
}

test measure-tail-4 {a tail in a window of many time constants that ends in a drift gives back its own time constant} -body {
    lmap sign {1 -1} {
        set tau [osib::measure::edge_tail {*}[drifting_tail $sign]]
        list [expr {abs($tau / 18e-9 - 1) < 0.1}] [format %.2f [expr {1e9 * $tau}]]
    }
} -result {{1 18.00} {1 18.00}}

# A step settles at the sample after its 90% crossing and a ramp to the
# window's end approaches no level, so neither gives a usable span. A flat
# wave has no 90% crossing and fails.
test measure-tail-5 {a step or a ramp to the end gives no tail, and a flat wave fails} -body {
    set ts {}
    for {set k 0} {$k <= 100} {incr k} {
        lappend ts [expr {$k * 1e-10}]
    }
    list [osib::measure::edge_tail $ts [lmap t $ts {expr {$t < 5e-9 ? 0.0 : 1.0}}]] \
        [osib::measure::edge_tail $ts [lmap t $ts {expr {$t / 10e-9}}]] \
        [fails_with "the waveform never crosses*" {osib::measure::edge_tail $ts [lmap t $ts {expr {1.0}}]}]
} -result {{} {} ok}

# TAIL OF THE STRONG RISE
# PAD and the pull-up gate pu_h_n[3] of gpiov2 strong rising into 50 ohm
# to GND at typ on the extracted netlist (tests/fixtures/ngspice/README.md).
# Worked by hand from the slopes at 70 and 100 ns, each over 5 ns,
# tau = 30 ns / ln(slope70 / slope100). The three-point fit must agree with
# it within 5% on PAD, the gate must decay with PAD's time constant within
# 5%, and both lie within 25 to 37 ns, so that a factor of 2 in either
# fails.
proc tail_fixture {} {
    set ts {}
    set pad {}
    set gate {}
    foreach line [split [string trim [osib::read_file [file join $::tests_dir fixtures ngspice tail_rise_typ.txt]]] \n] {
        lassign $line t v g
        lappend ts $t
        lappend pad $v
        lappend gate $g
    }
    list $ts $pad $gate
}

proc slope_at {ts vs t} {
    expr {([osib::measure::interp [expr {$t + 2.5e-9}] $ts $vs] - [osib::measure::interp [expr {$t - 2.5e-9}] $ts $vs]) / 5e-9}
}

test measure-tail-3 {the strong rise's tail on PAD follows its pull-up gate, with a time constant worked by hand} -body {
    lassign [tail_fixture] ts pad gate
    set by_hand [expr {30e-9 / log([slope_at $ts $pad 70e-9] / [slope_at $ts $pad 100e-9])}]
    set on_pad [osib::measure::tail_constant $ts $pad 61e-9 111e-9]
    set on_gate [osib::measure::tail_constant $ts $gate 61e-9 111e-9]
    list [expr {abs($on_pad / $by_hand - 1) < 0.05}] [expr {abs($on_gate / $on_pad - 1) < 0.05}] \
        [expr {$on_pad > 25e-9 && $on_pad < 37e-9}] [format %.1f [expr {1e9 * $on_pad}]] [format %.1f [expr {1e9 * $by_hand}]] [format %.1f [expr {1e9 * $on_gate}]]
} -result {1 1 1 30.7 30.7 31.1}

test measure-region-5 {breakpoints run through the 80% crossing of a slow part and past a steep part by one steepest time, and the region holds both} -body {
    # 3.3 V to 2.4 V in 0.5 ns from 2 ns at 1.8 V/ns, then on to 0.7 V at
    # 0.05 V/ns. By hand: 20% (2.78 V) at 2.289 ns, 80% (1.22 V) at 26.1 ns,
    # so the region ends at 26.1 + 2 x 23.81 = 73.72 ns. The steepest time
    # is 0.6 x 2.6 / 1.8 = 0.8667 ns and the steep part ends at 2.5 ns, so
    # the breakpoints lie 0.8667 / 8 = 0.1083 ns apart and end at the 80%
    # crossing, after 3.367 ns. The linear rise from 2 to 3 ns moves at its
    # steepest until 3 ns, so its breakpoints end 0.6 ns later, past its
    # 80% crossing at 2.8 ns.
    set ts {}
    set vs {}
    for {set k 0} {$k <= 2000} {incr k} {
        set t [expr {$k * 1e-10}]
        lappend ts $t
        lappend vs [expr {$t < 2e-9 ? 3.3 : $t < 2.5e-9 ? 3.3 - 1.8e9 * ($t - 2e-9) : max(0.7, 2.4 - 0.05e9 * ($t - 2.5e-9))}]
    }
    set region [osib::measure::fine_region $ts $vs 8 1e-9 2.0]
    set fast [osib::measure::fine_region {*}[linear_rise 2e-9 3e-9] 8 1e-9 2.0]
    list {*}[lmap key {start grid_stop stop spacing} {format %.4g [expr {1e9 * [dict get $region $key]}]}] \
        [format %.4g [expr {1e9 * [dict get $fast grid_stop]}]]
} -result {1 26.1 73.72 0.1083 3.6}

# CHARGE STEP
# Capacitances in farads of the written run and of the run at a step ten
# times smaller, each error given in percent of the finer value
proc charge_pair {charge rise fall} {
    set finer [dict create charge 1e-12 rise 1.5e-12 fall 1.4e-12]
    set written [dict create]
    foreach name {charge rise fall} error [list $charge $rise $fall] {
        dict set written $name [expr {[dict get $finer $name] * (1 + $error / 100.0)}]
    }
    list $written $finer
}

proc worst_pct {errors} {
    format %.4g [expr {100 * [dict get $errors worst]}]
}

test measure-charge-step-1 {the worst of three charge errors just inside 0.5% and just past it} -body {
    set inside [osib::measure::charge_step_errors {*}[charge_pair 0.49 0.1 -0.2]]
    set past [osib::measure::charge_step_errors {*}[charge_pair -0.1 0.2 0.51]]
    list [worst_pct $inside] [expr {100 * [dict get $inside worst] <= 0.5}] [worst_pct $past] [expr {100 * [dict get $past worst] <= 0.5}]
} -result {0.49 1 0.51 0}

test measure-charge-step-2 {the worst is picked from each of the three places, with the others in both orders} -body {
    set picked {}
    foreach {place errors} {
        charge {0.3 0.1 -0.2}  charge {-0.3 -0.2 0.1}
        rise   {0.1 0.3 -0.2}  rise   {-0.2 -0.3 0.1}
        fall   {0.1 -0.2 0.3}  fall   {-0.2 0.1 -0.3}
    } {
        set result [osib::measure::charge_step_errors {*}[charge_pair {*}$errors]]
        lappend picked [list [worst_pct $result] [expr {[dict get $result $place] == [dict get $result worst]}]]
    }
    return $picked
} -result {{0.3 1} {0.3 1} {0.3 1} {0.3 1} {0.3 1} {0.3 1}}

test measure-charge-step-3 {a finer capacitance at or below zero is refused, and a small positive one taken} -body {
    set written {charge 1e-12 rise 1.5e-12 fall 1.4e-12}
    list [fails_with "the finer run's charge capacitance is 0 F" {
            osib::measure::charge_step_errors $written {charge 0 rise 1.5e-12 fall 1.4e-12}
        }] \
        [fails_with "the finer run's rise capacitance is -1.5e-12 F" {
            osib::measure::charge_step_errors $written {charge 1e-12 rise -1.5e-12 fall 1.4e-12}
        }] \
        [format %.4g [dict get [osib::measure::charge_step_errors $written {charge 1e-12 rise 1.5e-12 fall 1e-15}] fall]]
} -result {ok ok 1399}

test measure-charge-step-4 {a missing capacitance is refused} -body {
    list [fails_with "the written charges give no fall capacitance" {
            osib::measure::charge_step_errors {charge 1e-12 rise 1.5e-12} {charge 1e-12 rise 1.5e-12 fall 1.4e-12}
        }] \
        [fails_with "the finer charges give no rise capacitance" {
            osib::measure::charge_step_errors {charge 1e-12 rise 1.5e-12 fall 1.4e-12} {charge 1e-12 fall 1.4e-12}
        }] \
        [fails_with "the finer charges give no charge capacitance" {
            osib::measure::charge_step_errors {charge 1e-12 rise 1.5e-12 fall 1.4e-12} {}
        }]
} -result {ok ok ok}

test measure-charge-step-5 {a garbled capacitance is refused} -body {
    list [fails_with "the written charge capacitance is not a number: '1.0e-12x'" {
            osib::measure::charge_step_errors {charge 1.0e-12x rise 1.5e-12 fall 1.4e-12} {charge 1e-12 rise 1.5e-12 fall 1.4e-12}
        }] \
        [fails_with "the finer rise capacitance is not a number: ''" {
            osib::measure::charge_step_errors {charge 1e-12 rise 1.5e-12 fall 1.4e-12} {charge 1e-12 rise {} fall 1.4e-12}
        }] \
        [fails_with "the written fall capacitance overflows a double: '1e999'" {
            osib::measure::charge_step_errors {charge 1e-12 rise 1.5e-12 fall 1e999} {charge 1e-12 rise 1.5e-12 fall 1.4e-12}
        }]
} -result {ok ok ok}

# RAMP BREAKPOINTS
# Corners of a PWL grid as a flat list of time and level
proc grid_corners {grid} {
    string map {pwl( "" ) "" "\n+" ""} $grid
}

test measure-ramp-1 {the swing run's grid starts at 0 and puts every corner of both regions on the spacing, in strictly increasing time} -body {
    set regions [osib::bench::ramp_regions [list 1e-9 2e-9 30e-9 31e-9]]
    set results [list $regions]
    foreach refine {1 10} {
        set spacing [osib::bench::ramp_spacing 1e-9 $refine]
        set corners [grid_corners [osib::bench::ramp_grid $regions $spacing]]
        set first [lrange $corners 0 1]
        set counts {0 0}
        set off 0
        set increasing 1
        set last -1.0
        foreach {time level} [lrange $corners 2 end] {
            if {$time <= $last} {
                set increasing 0
            }
            set last $time
            set found 0
            foreach {start stop} $regions index {0 1} {
                if {$time >= $start - 1e-18 && $time <= $stop + 1e-18} {
                    set found 1
                    lset counts $index [expr {[lindex $counts $index] + 1}]
                    set k [expr {round(($time - $start) / $spacing)}]
                    if {abs($time - $start - $k * $spacing) > 1e-18} {
                        incr off
                    }
                }
            }
            if {!$found} {
                incr off
            }
        }
        lappend results [list $first $counts $off $increasing]
    }
    return $results
} -result {{1e-9 4e-9 30e-9 3.3e-8} {{0 0} {151 151} 0 1} {{0 0} {1501 1501} 0 1}}

test measure-ramp-2 {the swing run's step count, by hand} -body {
    # Each region runs 3 ns at 20 ps, so 151 corners, and the largest step
    # is 60 ns over 300 = 0.2 ns. That gives 2 x 302 + 2 x 60 / 0.2 = 1204.
    set regions [osib::bench::ramp_regions [list 1e-9 2e-9 30e-9 31e-9]]
    osib::bench::ramp_steps $regions [osib::bench::ramp_spacing 1e-9 1] 60e-9 [expr {60e-9 / 300}]
} -result 1204
