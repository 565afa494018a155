source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# A rising edge from 0 to 1 V between 1 and 2 ns, then an exponential tail
proc edge {stop tail_volts tail_seconds} {
    set ts {}
    set vs {}
    for {set k 0} {$k <= 1000} {incr k} {
        set t [expr {$stop * $k / 1000.0}]
        if {$t < 1e-9} {
            set v 0.0
        } elseif {$t < 2e-9} {
            set v [expr {($t - 1e-9) / 1e-9}]
        } else {
            set v [expr {1.0 + $tail_volts * (1 - exp(-($t - 2e-9) / $tail_seconds))}]
        }
        lappend ts $t
        lappend vs $v
    }
    list $ts $vs
}

test bench-1 {a settled edge is complete} -body {
    osib::bench::vt_complete [edge 100e-9 0.0 1e-9]
} -result 1

test bench-2 {a tail still moving by more than 1% of the swing is not complete} -body {
    osib::bench::vt_complete [edge 40e-9 0.2 20e-9]
} -result 0

test bench-3 {the same tail is complete in a window five times longer} -body {
    osib::bench::vt_complete [edge 200e-9 0.2 20e-9]
} -result 1

test bench-4 {a window that ends inside the edge is not complete} -body {
    osib::bench::vt_complete [edge 1.5e-9 0.0 1e-9]
} -result 0

test bench-5 {a waveform with no swing is not complete} -body {
    osib::bench::vt_complete {{0 1e-9 2e-9} {0.5 0.5 0.5}}
} -result 0

# A fall from 3.3 V into 50 ohm to VDDIO ends at the divider of the pulldown
# and the fixture, here 0.73 V, never at ground. The edge runs between 1 and
# 2 ns, then an exponential tail of tail_volts with tail_seconds.
proc fall_into_vddio {stop tail_volts tail_seconds} {
    lassign [edge $stop $tail_volts $tail_seconds] ts vs
    list $ts [lmap v $vs {expr {3.3 - (3.3 - 0.73) * $v / (1.0 + $tail_volts)}}]
}

test bench-5b {a fall into 50 ohm to VDDIO that settles at 0.73 V is complete, judged on its own end level} -body {
    lassign [fall_into_vddio 100e-9 0.0 1e-9] ts vs
    list [osib::bench::vt_complete [list $ts $vs]] [format %.2f [lindex $vs end]]
} -result {1 0.73}

test bench-5c {the same fall still moving at the end of its window is not complete} -body {
    osib::bench::vt_complete [fall_into_vddio 40e-9 0.2 20e-9]
} -result 0

test bench-6 {the retry window is twice the first} -body {
    in_scratch {
        set setup [osib::bench::setup gpiov2 {-jobs 1 -netlist schematic}]
        expr {[osib::bench::vt_window $setup 2] / [osib::bench::vt_window $setup 1]}
    }
} -result 2.0

test bench-7 {the V-T window holds the edge, its start, the seed delay and five settling constants} -body {
    in_scratch {
        set setup [osib::bench::setup gpiov2 {-jobs 1 -netlist schematic}]
        format %.4g [osib::bench::vt_window $setup 1]
    }
} -result 1.301e-07

test bench-8 {the open-drain window holds its slow pulldown tail} -body {
    in_scratch {
        set setup [osib::bench::setup gpiov2 {-jobs 1 -mode opendrain -netlist schematic}]
        format %.4g [osib::bench::vt_window $setup 1]
    }
} -result 2.551e-07

test bench-9 {each configuration has the benches of its Model_type} -body {
    in_scratch {
        lmap mode {strong strong_slow opendrain input} {
            list $mode [dict keys [osib::bench::chunks [with_test_starts [osib::bench::setup gpiov2 [list -jobs 1 -mode $mode -netlist schematic]]]]]
        }
    }
} -result {{strong {modes iv ac swing swing_step trips charge charge_step vt}} {strong_slow {modes iv ac swing swing_step trips charge charge_step vt}} {opendrain {modes iv ac swing swing_step trips charge charge_step vt}} {input {modes iv ac swing swing_step thresholds charge charge_step}}}

# IBIS COLUMNS
proc column_bases {argv names} {
    osib::bench::columns [osib::bench::base gpiov2 [osib::options $argv [osib::bench::common_options]]] $names
}

test bench-9b {typ, min and max columns at 3.3 V nominal, with their own models and one shared axis} -body {
    in_scratch {
        lmap column [column_bases [list -jobs 1 -netlist schematic -header [file join $tests_dir cases options header_inside.spice]] {typ min max}] {
            list [dict get $column column] [dict get $column corner name] [dict get $column corner process] \
                [dict get $column vddio] [dict get $column vccd] [dict get $column temp] \
                [expr {[dict get $column header] ne ""}] [dict get $column shared step] [dict get $column shared rows]
        }
    }
} -result {{typ tt_tt_025C_1v80_3v30 tt 3.3 1.80 25 1 0.15 73} {min ss_ss_100C_1v60_3v00 ss 3.00 1.60 100 0 0.15 73} {max ff_ff_n40C_1v95_3v60 ff 3.60 1.95 -40 0 0.15 73}}

test bench-9c {a nominal VDDIO outside the column table is refused with the list} -body {
    in_scratch {
        fails_with "no IBIS min and max columns for a nominal VDDIO of 2.5 V (known: 1.80, 3.30, 5.00)" {
            column_bases {-jobs 1 -netlist schematic -vddio 2.5} {typ min max}
        }
    }
} -result ok

test bench-9d {the typ column alone needs no table entry and keeps its own 100-row axis} -body {
    in_scratch {
        set column [lindex [column_bases {-jobs 1 -netlist schematic -vddio 2.5} {typ}] 0]
        list [dict get $column shared step] [dict get $column shared rows]
    }
} -result {0.1 76}

test bench-9e {columns out of order, repeated or unknown are refused} -body {
    in_scratch {
        list [fails_with "the IBIS columns are typ, then*" {column_bases {-jobs 1 -netlist schematic} {min typ}}] \
            [fails_with "the IBIS columns are typ, then*" {column_bases {-jobs 1 -netlist schematic} {typ max max}}] \
            [fails_with "unknown IBIS column 'slow'*" {column_bases {-jobs 1 -netlist schematic} {typ slow}}]
    }
} -result {ok ok ok}

test bench-9f {each column sweeps from its VDDIO less 7.2 V to 7.2 V} -body {
    in_scratch {
        lmap column [column_bases {-jobs 1 -netlist schematic} {typ min max}] {
            set chunk [osib::bench::iv_chunk [osib::bench::configure $column strong]]
            lindex [regexp -inline -line {^dc Vsweep .*$} [dict get $chunk deck]] 0
        }
    }
} -result {{dc Vsweep -3.9 7.2 0.15} {dc Vsweep -4.2 7.2 0.15} {dc Vsweep -3.6 7.2 0.15}}

test bench-9g {only the iv deck leaves the HSPICE mode, after the netlist is read and before its first sweep} -body {
    in_scratch {
        set setup [with_test_starts [osib::bench::setup gpiov2 {-jobs 1 -netlist schematic}]]
        set lines [split [dict get [osib::bench::iv_chunk $setup] deck] \n]
        set switch [lsearch $lines "set ngbehavior=a"]
        set source [lsearch $lines "source compat.ng"]
        set others [lmap {role chunk} [osib::bench::chunks $setup] {expr {$role ne "iv" && [string match *ngbehavior* [dict get $chunk deck]] ? $role : [continue]}}]
        list [expr {$switch > [lsearch $lines .control]}] [expr {$source > $switch}] \
            [expr {$source < [lsearch -glob $lines "dc Vsweep*"]}] $others
    }
} -result {1 1 1 {}}

# NEWTON CURRENT TOLERANCE
proc tolerant_setup {abstol} {
    osib::write_file header.sp "* header\n.model nch nmos level=1\n"
    osib::write_file sky130_fd_io__top_gpiov2.extracted.sp "* pad\n.subckt sky130_fd_io__top_gpiov2 PAD\nRstate xipath_q0_xi106_xbuf_q0_in_b 0 1k\n.ends\n.option rshunt=1e12 abstol=$abstol\n"
    osib::bench::setup gpiov2 [list -jobs 1 -header [file join [pwd] header.sp] -netlist [file join [pwd] sky130_fd_io__top_gpiov2.extracted.sp]]
}

# Abstol that each chunk's points expect, by role
proc expected_abstols {chunks} {
    lmap {role chunk} $chunks {
        list $role [lsort -unique -real [lmap point [dict get $chunk points] {dict get $point abstol}]]
    }
}

test bench-abstol-1 {on a netlist at 100 pA the iv and thresholds points set 1 pA after option temp, and only they} -body {
    in_scratch {
        set setup [with_test_starts [tolerant_setup 1e-10]]
        set chunks [dict merge [osib::bench::chunks $setup] [osib::bench::chunks [osib::bench::configure $setup input]]]
        set after_temp {}
        foreach role {iv trips thresholds} {
            set lines [split [dict get $chunks $role deck] \n]
            lappend after_temp {*}[lmap index [lsearch -all $lines "option temp=*"] {lindex $lines $index+1}]
        }
        set others [lmap {role chunk} $chunks {expr {$role ni {iv trips thresholds} && [string match *abstol* [dict get $chunk deck]] ? $role : [continue]}}]
        list [expected_abstols $chunks] [lsort -unique $after_temp] [llength $after_temp] $others
    }
} -result {{{modes 1e-10} {iv 1e-12} {ac 1e-10} {swing 1e-10} {swing_step 1e-10} {trips 1e-12} {charge 1e-10} {charge_step 1e-10} {vt 1e-10} {thresholds 1e-12}} {{option abstol=1e-12}} 3 {}}

test bench-abstol-2 {the schematic netlist sets no abstol, so every point runs at ngspice's own 1 pA} -body {
    in_scratch {
        set setup [with_test_starts [osib::bench::setup gpiov2 {-jobs 1 -netlist schematic}]]
        set chunks [osib::bench::chunks $setup]
        list [dict get $setup abstol] [string match *abstol* [osib::read_file [dict get $setup netlist]]] [expected_abstols $chunks]
    }
} -result {1e-12 0 {{modes 1e-12} {iv 1e-12} {ac 1e-12} {swing 1e-12} {swing_step 1e-12} {trips 1e-12} {charge 1e-12} {charge_step 1e-12} {vt 1e-12}}}

test bench-abstol-3 {the min and max columns take the netlist's abstol without signoff's header} -body {
    in_scratch {
        tolerant_setup 1e-10
        lmap column [column_bases [list -jobs 1 -header [file join [pwd] header.sp] -netlist [file join [pwd] sky130_fd_io__top_gpiov2.extracted.sp]] {typ min max}] {
            dict get $column abstol
        }
    }
} -result {1e-10 1e-10 1e-10}

# HISTORY EFFECT
# A fall from 3.3 V to 0.7 V, linear between t0 and t0 + 2 ns, sampled
# every 10 ps over stop
proc linear_fall {t0 stop} {
    set ts {}
    set vs {}
    for {set k 0} {$k * 10e-12 <= $stop + 1e-15} {incr k} {
        set t [expr {$k * 10e-12}]
        set share [expr {min(1.0, max(0.0, ($t - $t0) / 2e-9))}]
        lappend ts $t
        lappend vs [expr {3.3 - 2.6 * $share}]
    }
    list $ts $vs
}

# The history run's waveform as the bench reads it back from its file
proc history_file {ts vs} {
    file mkdir entry
    osib::write_file entry/vt0.txt [join [lmap t $ts v $vs {format "%.6e %.6e" $t $v}] \n]
    lrange [lindex [osib::bench::runs_result [dict create folder [file join [pwd] entry] figures {}] {history}] 0] 0 1
}

test bench-history-1 {the history shift of a fall that comes 50 ps early is -50 ps at every share, worked by hand} -body {
    in_scratch {
        set setup [osib::bench::setup gpiov2 {-jobs 1 -netlist schematic}]
        set window [osib::bench::vt_window $setup 1]
        set converged [linear_fall 2e-9 20e-9]
        lassign [linear_fall [expr {$window + 2e-9 - 50e-12}] [expr {2 * $window}]] ts vs
        set result [osib::bench::history_result $setup [history_file $ts $vs] [dict create fall_vdd $converged] 1]
        list [lmap {share shift} [dict get $result shifts] {format %.1f [expr {1e12 * $shift}]}] \
            [format %.1f [expr {1e12 * [dict get $result dt_change]}]] [dict get $result wave]
    }
} -result {{-50.0 -50.0 -50.0} 0.0 fall_vdd}

test bench-history-2 {a history point whose second edge is 20% slower moves its 80% point by 0.24 ns and dt by 0.24 ns} -body {
    in_scratch {
        set setup [osib::bench::setup gpiov2 {-jobs 1 -netlist schematic}]
        set window [osib::bench::vt_window $setup 1]
        set converged [linear_fall 2e-9 20e-9]
        set ts {}
        set vs {}
        for {set k 0} {$k * 10e-12 <= 2 * $window} {incr k} {
            set t [expr {$k * 10e-12}]
            set share [expr {min(1.0, max(0.0, ($t - $window - 2e-9) / 2.4e-9))}]
            lappend ts $t
            lappend vs [expr {3.3 - 2.6 * $share}]
        }
        set result [osib::bench::history_result $setup [history_file $ts $vs] [dict create fall_vdd $converged] 1]
        list [lmap {share shift} [dict get $result shifts] {format %.0f [expr {1e12 * $shift}]}] \
            [format %.0f [expr {1e12 * [dict get $result dt_change]}]]
    }
} -result {{80 200 320} 240}

test bench-history-3 {a history point that never falls after its second edge fails} -body {
    in_scratch {
        set setup [osib::bench::setup gpiov2 {-jobs 1 -netlist schematic}]
        set window [osib::bench::vt_window $setup 1]
        lassign [linear_fall 2e-9 [expr {2 * $window}]] ts vs
        fails_with "the history point of strong does not fall after its second edge*" {
            osib::bench::history_result $setup [history_file $ts $vs] [dict create fall_vdd [linear_fall 2e-9 20e-9]] 1
        }
    }
} -result ok

test bench-history-4 {each edge is measured between its own levels, so a converged edge of other levels gives a shift and no stop} -body {
    in_scratch {
        set setup [osib::bench::setup gpiov2 {-jobs 1 -netlist schematic}]
        set window [osib::bench::vt_window $setup 1]
        lassign [linear_fall 2e-9 20e-9] ts vs
        set to_ground [list $ts [lmap v $vs {expr {($v - 0.7) * 1.43 / 2.6}}]]
        lassign [linear_fall [expr {$window + 2e-9}] [expr {2 * $window}]] ts vs
        set result [osib::bench::history_result $setup [history_file $ts $vs] [dict create fall_vdd $to_ground] 1]
        lmap {share shift} [dict get $result shifts] {expr {abs($shift) < 1e-15}}
    }
} -result {1 1 1}

test bench-10 {every configuration of a pad shares one modes deck} -body {
    in_scratch {
        set decks [lmap mode {strong opendrain input} {
            dict get [osib::bench::modes_chunk [osib::bench::setup gpiov2 [list -jobs 1 -mode $mode -netlist schematic]]] deck
        }]
        llength [lsort -unique $decks]
    }
} -result 1

test bench-11 {the driven I-V states follow the configuration} -body {
    in_scratch {
        lmap mode {strong opendrain input} {
            osib::bench::iv_states [osib::bench::setup gpiov2 [list -jobs 1 -mode $mode -netlist schematic]]
        }
    }
} -result {{highz low high} {highz low} highz}

# THRESHOLDS
# A triangle at 3.3 V in samples 10 mV apart: PAD rises from 0 to 3.3 V,
# then falls back. The output (IN, VCCD domain, level 0.9 V) steps from 0
# to 1.8 V between the samples at 1.90 and 1.91 V, so it crosses 0.9 V
# halfway, at 1.905 V. Down it steps between 1.31 and 1.30 V, at 1.305 V.
proc triangle_entry {folder} {
    set times [osib::bench::threshold_times]
    set rows {}
    lappend rows [list 0.0 0.0 0.0]
    set count 330
    foreach {from to side} [list [dict get $times rise_start] [dict get $times rise_stop] up \
                                 [dict get $times fall_start] [dict get $times fall_stop] down] {
        for {set k 0} {$k <= $count} {incr k} {
            set t [expr {$from + ($to - $from) * $k / $count}]
            set v [expr {$side eq "up" ? 3.3 * $k / $count : 3.3 * ($count - $k) / $count}]
            set out [expr {$side eq "up" ? ($v > 1.905 ? 1.8 : 0.0) : ($v > 1.305 ? 1.8 : 0.0)}]
            lappend rows [list $t $v $out]
        }
    }
    lappend rows [list [dict get $times stop] 0.0 0.0]
    set text ""
    foreach row $rows {
        lassign $row t v out
        append text [format "%.9e %.9e %.9e %.9e\n" $t $v $t $out]
    }
    osib::write_file [file join $folder thresholds0.txt] $text
    dict create folder $folder
}

test bench-12 {trip points of a triangle, worked by hand} -body {
    in_scratch {
        set setup [osib::bench::setup gpiov2 {-jobs 1 -mode input -netlist schematic}]
        set trips [osib::bench::thresholds_result $setup [triangle_entry [pwd]]]
        list [format %.4f [dict get $trips vinh]] [format %.4f [dict get $trips vinl]] [format %.1f [expr {1e3 * [dict get $trips step]}]]
    }
} -result {1.9050 1.3050 10.0}

test bench-13 {a garbled thresholds file fails} -body {
    in_scratch {
        set setup [osib::bench::setup gpiov2 {-jobs 1 -mode input -netlist schematic}]
        osib::write_file thresholds0.txt "0 0 0 0\n1e-6 0.1 1e-6 x\n"
        fails_with "*not a number*" {osib::bench::thresholds_result $setup [dict create folder [pwd]]}
    }
} -result ok

cleanupTests

test bench-solver {KLU in the AC and transient decks of the extracted netlist, but not in the thresholds ramp, a DC deck or on the schematic} -body {
    in_scratch {
        set setup [with_test_starts [osib::bench::setup gpiov2 {-jobs 1 -netlist schematic}]]
        set extracted [dict replace $setup netlist_name extracted]
        set chunks [osib::bench::chunks $extracted]
        list [lmap {role chunk} [osib::bench::chunks $setup] {string match "*.option klu*" [dict get $chunk deck]}] \
            [lmap {role chunk} $chunks {expr {[string match "*.option klu*" [dict get $chunk deck]] ? $role : [continue]}}]
    }
} -result {{0 0 0 0 0 0 0 0 0} {ac swing swing_step charge charge_step vt}}

# FINE REGION RETRIES
# Found waves of strong: linear through their 20% and 80% crossings, flat
# outside, every 10 ps over the window. A wave whose found edge is given
# later than its region reaches falls outside it.
proc found_edge {setup start end t20 t80} {
    set window [osib::bench::vt_window $setup 1]
    set slope [expr {0.6 / ($t80 - $t20)}]
    set ts {}
    set vs {}
    set count [expr {int(round($window / 10e-12))}]
    for {set k 0} {$k <= $count} {incr k} {
        set t [expr {$window * $k / $count}]
        lappend ts $t
        lappend vs [expr {$start + min(1.0, max(0.0, 0.2 + $slope * ($t - $t20))) * ($end - $start)}]
    }
    list $ts $vs {}
}

set strong_edges {
    rise_gnd {0.0 1.43 4.6e-9 6.8e-9}
    rise_vdd {0.71 3.3 2.4e-9 2.7e-9}
    fall_gnd {1.43 0.0 2.3e-9 2.59e-9}
    fall_vdd {3.3 0.71 5.3e-9 13.5e-9}
}

proc strong_found {setup edges} {
    dict map {name edge} $edges {found_edge $setup {*}$edge}
}

proc all_scale {value} {
    dict create rise_gnd $value rise_vdd $value fall_gnd $value fall_vdd $value
}

test bench-region-1 {the fine run of each wave takes its region from the input edge, and the fastest edge takes the step check} -body {
    in_scratch {
        set setup [osib::bench::setup gpiov2 {-jobs 1 -netlist schematic}]
        set plan [osib::bench::fine_plan $setup [strong_found $setup $strong_edges] [all_scale 1]]
        set reference [lindex [dict get $plan reference] 0]
        list [lmap run [dict get $plan fine] {format %.3g [expr {1e9 * [dict get $run region start]}]}] \
            [dict get $reference wave name] [format %.4g [expr {[dict get [lindex [dict get $plan fine] 2] region spacing] / [dict get $reference region spacing]}]]
    }
} -result {{1 1 1 1} fall_gnd 1}

test bench-region-1b {the fastest edge is the one of least 20 to 80% time, in either order} -body {
    in_scratch {
        set setup [osib::bench::setup gpiov2 {-jobs 1 -netlist schematic}]
        list [osib::bench::fastest_wave $setup [strong_found $setup $strong_edges]] \
            [osib::bench::fastest_wave $setup [strong_found $setup [dict replace $strong_edges rise_vdd {0.71 3.3 2.4e-9 2.68e-9}]]]
    }
} -result {fall_gnd rise_vdd}

test bench-region-2 {edges inside their regions take no retry} -body {
    in_scratch {
        set setup [osib::bench::setup gpiov2 {-jobs 1 -netlist schematic}]
        set found [strong_found $setup $strong_edges]
        set plan [osib::bench::fine_plan $setup $found [all_scale 1]]
        set moved [osib::bench::region_retries $setup $plan [dict create fine [dict values $found] reference {} history {} other {}]]
        lmap kind {fine reference history other} {llength [dict get $moved $kind]}
    }
} -result {0 0 0 0}

test bench-region-3 {an edge past its region takes the counted retry, its region moved onto the edge found, and the step check follows the fastest edge} -body {
    in_scratch {
        set setup [osib::bench::setup gpiov2 {-jobs 1 -netlist schematic}]
        set plan [osib::bench::fine_plan $setup [strong_found $setup $strong_edges] [all_scale 1]]
        set late [dict replace $strong_edges rise_vdd {0.71 3.3 9.4e-9 9.7e-9} fall_gnd {1.43 0.0 9.3e-9 9.6e-9}]
        set data [strong_found $setup $late]
        set moved [osib::bench::region_retries $setup $plan [dict create fine [dict values $data] reference {} history {} other {}]]
        set fine [dict get $moved fine]
        list [lmap run $fine {dict get $run wave name}] \
            [lmap run $fine {format %.3g [expr {1e9 * [dict get $run region stop]}]}] \
            [lmap run [dict get $moved reference] {dict get $run wave name}] \
            [lmap run $fine {osib::measure::in_region {*}[lrange [dict get $data [dict get $run wave name]] 0 1] [dict get $run region]}]
    }
} -result {{rise_vdd fall_gnd} {10.3 10.2} fall_gnd {1 1}}

test bench-region-4 {an edge outside its moved region on the retry stops, and one inside takes its place} -body {
    in_scratch {
        set setup [osib::bench::setup gpiov2 {-jobs 1 -netlist schematic}]
        set found [strong_found $setup $strong_edges]
        set plan [osib::bench::fine_plan $setup $found [all_scale 1]]
        set late [strong_found $setup [dict replace $strong_edges rise_vdd {0.71 3.3 9.4e-9 9.7e-9}]]
        set data [dict create fine [dict values $late] reference {} history {} other {}]
        set moved [osib::bench::region_retries $setup $plan $data]
        set later [strong_found $setup [dict replace $strong_edges rise_vdd {0.71 3.3 19.4e-9 19.7e-9}]]
        set stops [fails_with "V-T rise_vdd (fine run) of strong at tt_tt_025C_1v80_3v30 fell outside its fine region twice" {
            osib::bench::merge_retries $setup $plan $data $moved [dict create fine [list [dict get $later rise_vdd]] reference {} history {} other {}]
        }]
        lassign [osib::bench::merge_retries $setup $plan $data $moved [dict create fine [list [dict get $late rise_vdd]] reference {} history {} other {}]] merged merged_data
        list $stops [format %.3g [expr {1e9 * [dict get [lindex [dict get $merged fine] 1] region stop]}]] \
            [expr {[lindex [dict get $merged_data fine] 1] eq [dict get $late rise_vdd]}]
    }
} -result {ok 10.3 1}

test bench-region-5 {the history run's second edge past its region, one window later, takes the retry} -body {
    in_scratch {
        set setup [with_test_starts [osib::bench::setup gpiov2 {-jobs 1 -netlist schematic}]]
        dict set setup history 1
        set found [strong_found $setup $strong_edges]
        set plan [osib::bench::fine_plan $setup $found [all_scale 1]]
        set window [osib::bench::vt_window $setup 1]
        set history [lindex [dict get $plan history] 0]
        lassign [found_edge $setup 0.71 3.3 2.4e-9 2.7e-9] ts vs
        set late [found_edge $setup 3.3 0.71 35e-9 45e-9]
        set wave [list [concat $ts [lmap t [lrange [lindex $late 0] 1 end] {expr {$t + $window}}]] [concat $vs [lrange [lindex $late 1] 1 end]] {}]
        set moved [osib::bench::region_retries $setup $plan [dict create fine [dict values $found] reference {} history [list $wave] other [list [dict get $found fall_gnd]]]]
        list [format %.4g [expr {1e9 * ([dict get $history region start] - $window)}]] [llength [dict get $moved history]] \
            [format %.4g [expr {1e9 * ([dict get [lindex [dict get $moved history] 0] region stop] - $window)}]]
    }
} -result {1 1 65}

test bench-grid-1 {the grid spacing divides the 100 ps input ramp or is a whole count of it, and stays as it is when taken twice} -body {
    set twice 0
    for {set n 1} {$n <= 200} {incr n} {
        set once [osib::bench::grid_spacing [expr {100e-12 / $n}]]
        incr twice [expr {$once != [osib::bench::grid_spacing $once]}]
    }
    list [lmap spacing {27.5e-12 33.4e-12 45e-12 100e-12 260.2e-12 1.02e-9} {format %.4g [expr {1e12 * [osib::bench::grid_spacing $spacing]}]}] $twice
} -result {{25 33.33 33.33 100 200 1000} 0}
