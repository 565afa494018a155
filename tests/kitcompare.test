source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set thresholds {input_rise 0.5 input_fall 0.5 output_rise 0.5 output_fall 0.5 lower_rise 0.2 lower_fall 0.2 upper_rise 0.8 upper_fall 0.8 derate 1.0}

proc rounded {values} {
    lmap value $values {format %.6g $value}
}

# LOADS
test kitcompare-1 {the capacitor placed is the load index less the kit's pin capacitance} -body {
    rounded [list [osib::kitcompare::external_load 15.5797 1.117215] [osib::kitcompare::external_load 90.3044 1.117215] \
        [osib::kitcompare::external_load 1.12721 1.117215] [osib::kitcompare::external_load 0.0519797 0.0]]
} -result {14.4625 89.1872 0.009995 0.0519797}

test kitcompare-2 {a load index below the kit's pin capacitance fails} -body {
    fails_with "the load index 1.1 pF lies below the kit's pin capacitance 1.11722 pF" {osib::kitcompare::external_load 1.1 1.117215}
} -result ok

test kitcompare-3 {the input ramp spans the whole swing in the transition over 0.6} -body {
    rounded [list [osib::kitcompare::ramp_time 0.01 $thresholds rise] [osib::kitcompare::ramp_time 1 $thresholds fall]]
} -result {0.0166667 1.66667}

# ERRORS AND MEDIANS
test kitcompare-4 {the error is taken against the kit's value, in either order} -body {
    rounded [list [osib::kitcompare::error_pct 110.0 100.0] [osib::kitcompare::error_pct 100.0 110.0] [osib::kitcompare::error_pct 90.0 100.0]]
} -result {10 -9.09091 -10}

test kitcompare-5 {a kit value of zero fails} -body {
    fails_with "the kit's value is zero*" {osib::kitcompare::error_pct 1.0 0.0}
} -result ok

test kitcompare-6 {the median of an odd count, in both orders} -body {
    list [osib::kitcompare::median {9.0 1.0 4.0}] [osib::kitcompare::median {4.0 1.0 9.0}]
} -result {4.0 4.0}

test kitcompare-7 {the median of an even count is the mean of the middle two, in both orders} -body {
    list [osib::kitcompare::median {1.0 10.0 3.0 4.0}] [osib::kitcompare::median {4.0 3.0 10.0 1.0}]
} -result {3.5 3.5}

test kitcompare-8 {no values give no median} -body {
    fails_with "no values*" {osib::kitcompare::median {}}
} -result ok

test kitcompare-9 {medians of the absolute errors, light points apart} -body {
    set rows [lmap {light error} {0 -10.0 0 20.0 0 -30.0 1 5.0 1 -50.0} {dict create light $light error $error}]
    osib::kitcompare::medians $rows
} -result {main 20.0 main_count 3 light 27.5 light_count 2 all 20.0 all_count 5}

# EDGES
# OUT from 0 to 1.8 V in 1 ns at 1 ns and back in 1 ns at 10 ns. PAD
# rises from 0 to 3.3 V between 2 and 4 ns and falls between 11 and 12 ns.
# Rising: OUT at 0.9 V at 1.5 ns, PAD at 0.66, 1.65 and 2.64 V at 2.4, 3.0
# and 3.6 ns. Falling: OUT at 0.9 V at 10.5 ns, PAD at 2.64, 1.65 and
# 0.66 V at 11.2, 11.5 and 11.8 ns.
set edge_ts {0 1e-9 2e-9 4e-9 10e-9 11e-9 12e-9 20e-9}
set edge_ins {0 0 1.8 1.8 1.8 0 0 0}
set edge_outs {0 0 0 3.3 3.3 3.3 0 0}

proc edge_ns {outputs sense} {
    lassign [expr {$sense eq "rise" ? {1e-9 10e-9} : {10e-9 20e-9}}] from until
    set edge [osib::kitcompare::edge $::edge_ts $::edge_ins $outputs $sense $from $until 1.8 3.3 $::thresholds]
    rounded [list [expr {1e9 * [dict get $edge delay]}] [expr {1e9 * [dict get $edge transition]}]]
}

test kitcompare-10 {delay and transition of a rising edge worked by hand} -body {
    edge_ns $edge_outs rise
} -result {1.5 1.2}

test kitcompare-11 {delay and transition of a falling edge worked by hand} -body {
    edge_ns $edge_outs fall
} -result {1 0.6}

test kitcompare-12 {an edge that never reaches 80% fails} -body {
    fails_with "the waveform never crosses 2.64 V (rise)" {edge_ns {0 0 0 2.5 2.5 2.5 0 0} rise}
} -result ok

test kitcompare-13 {complete edges have no problem} -body {
    list [osib::kitcompare::edge_problem $edge_ts $edge_outs rise 1e-9 10e-9 3.3 $thresholds] \
        [osib::kitcompare::edge_problem $edge_ts $edge_outs fall 10e-9 20e-9 3.3 $thresholds]
} -result {{} {}}

test kitcompare-14 {an edge short of 80% is not complete} -body {
    osib::kitcompare::edge_problem $edge_ts {0 0 0 2.5 2.5 2.5 0 0} rise 1e-9 10e-9 3.3 $thresholds
} -result {the rise output edge does not cross 2.64 V}

test kitcompare-15 {an edge 3% short of its rail at the next input edge is not complete} -body {
    osib::kitcompare::edge_problem $edge_ts {0 0 0 3.2 3.2 3.2 0 0} rise 1e-9 10e-9 3.3 $thresholds
} -result {the rise output edge sits at 3.2 V at the end of its part of the window}

test kitcompare-16 {an edge that crosses 80% only after the next input edge is not complete} -body {
    osib::kitcompare::edge_problem $edge_ts {0 0 0 0 0 3.3 0 0} rise 1e-9 10e-9 3.3 $thresholds
} -result {the rise output edge crosses 0.66 V only after its part of the window}

test kitcompare-17 {an output that does not start at its rail is not complete} -body {
    osib::kitcompare::edge_problem $edge_ts {1.0 1.0 1.0 3.3 3.3 3.3 0 0} rise 1e-9 10e-9 3.3 $thresholds
} -result {the output sits at 1 V at the rise input edge}

# SECOND MEASUREMENT
set meas_job {name out_pad_0p01_15p58}
set meas_result {rise {delay 2.0e-9 slew 1.0e-9}}

test kitcompare-18 {the worst difference of .meas against the waveform, delay or slew} -body {
    set entry {figures {osib_meas_delay 2.02e-9 osib_meas_slew 0.9e-9}}
    rounded [dict get [osib::kitcompare::meas_check $meas_job $entry $meas_result] worst]
} -result 10

test kitcompare-19 {a .meas that ngspice did not print fails} -body {
    fails_with "ngspice printed no osib_meas_slew for out_pad_0p01_15p58" {
        osib::kitcompare::meas_check $meas_job {figures {osib_meas_delay 2.0e-9}} $meas_result
    }
} -result ok

# DECKS
proc strong_job {point} {
    set base [osib::bench::base gpiov2 [dict merge [osib::bench::common_options] {netlist schematic jobs 1}]]
    set kit [dict get $base kit]
    set library [osib::kitlib::read [osib::kitlib::path $kit [dict get $base pad] [dict get $base corner]]]
    set cell [osib::kitlib::cell $library sky130_fd_io__top_gpiov2]
    set arc [dict get [osib::kitcompare::arcs gpiov2] out_pad]
    set timing [osib::kitlib::timing $cell PAD OUT [dict get $arc when]]
    dict set arc meas_check [osib::kitcompare::point_values out_pad [dict get $arc meas_check] $timing]
    osib::kitcompare::job [osib::bench::configure $base strong] out_pad $arc $point 0 \
        [dict create timing $timing pin_capacitance [osib::kitlib::pin_capacitance $cell PAD]] [osib::kitlib::thresholds $library]
}

test kitcompare-20 {the deck places the external load on PAD and both OUT edges, and the checked point carries .meas} -body {
    in_scratch {
        set deck [dict get [osib::kitcompare::chunk [strong_job {0.01 15.5797}] 1] deck]
        list [lsearch -inline [split $deck \n] Cload*] [string match "Vin OUT 0 pwl(0 0 1e-09 0 1.016666667e-09 1.8 * 1.8 * 0)" [lsearch -inline [split $deck \n] Vin*]] \
            [llength [lsearch -all [split $deck \n] {meas tran osib_meas_*}]] [string match *Vctl_OUT* $deck]
    }
} -result {{Cload PAD 0 1.4462485e-11} 1 2 0}

test kitcompare-21 {the other points carry no .meas, and the light point holds 1.12721 less 1.117215 pF} -body {
    in_scratch {
        set deck [dict get [osib::kitcompare::chunk [strong_job {0.01 1.12721}] 1] deck]
        list [lsearch -inline [split $deck \n] Cload*] [llength [lsearch -all [split $deck \n] {meas tran osib_meas*}]]
    }
} -result {{Cload PAD 0 9.995e-15} 0}

test kitcompare-22 {the retry window is twice the first} -body {
    in_scratch {
        set job [strong_job {1 90.3044}]
        expr {[dict get [osib::kitcompare::times $job 2] stop] / [dict get [osib::kitcompare::times $job 1] stop]}
    }
} -result 2.0

test kitcompare-23 {a point off the kit's index fails} -body {
    in_scratch {
        fails_with "out_pad point 0.02 ns, 15.5797 pF: 0.02 is not a value of the kit's index_1" {strong_job {0.02 15.5797}}
    }
} -result ok

test kitcompare-23b {a point is taken by its positions in the kit's axes, and a position off either axis or a garbled point fails} -body {
    in_scratch {
        set base [osib::bench::base gpiov2 [dict merge [osib::bench::common_options] {netlist schematic jobs 1}]]
        set library [osib::kitlib::read [osib::kitlib::path [dict get $base kit] [dict get $base pad] [dict get $base corner]]]
        set cell [osib::kitlib::cell $library sky130_fd_io__top_gpiov2]
        set timing [osib::kitlib::timing $cell PAD OUT [dict get [osib::kitcompare::arcs gpiov2] out_pad when]]
        list [osib::kitcompare::point_values out_pad {0 4} $timing] [osib::kitcompare::point_values out_pad {6 6} $timing] \
            [fails_with "out_pad: position 7 lies outside the kit's index_1 of 7 values" {osib::kitcompare::point_values out_pad {7 0} $timing}] \
            [fails_with "out_pad: position -1 lies outside the kit's index_2 of 7 values" {osib::kitcompare::point_values out_pad {0 -1} $timing}] \
            [fails_with "out_pad: point '0.01 15.5797' is not two positions*" {osib::kitcompare::point_values out_pad {0.01 15.5797} $timing}] \
            [fails_with "out_pad: point '0' is not two positions*" {osib::kitcompare::point_values out_pad {0} $timing}]
    }
} -result {{0.01 15.5797} {1.5 551.117} ok ok ok ok}

test kitcompare-24 {the kit's strong when holds in the strong configuration and not with SLOW} -body {
    in_scratch {
        set base [osib::bench::base gpiov2 [dict merge [osib::bench::common_options] {netlist schematic jobs 1}]]
        set when [dict get [osib::kitcompare::arcs gpiov2] out_pad when]
        lmap mode {strong strong_slow} {
            osib::kitlib::when_holds $when [osib::bench::levels [osib::bench::configure $base $mode] keep]
        }
    }
} -result {1 0}

test kitcompare-25 {a pad without arcs fails} -body {
    fails_with "kit/arcs.tcl has no arcs for pad xres4v2*" {osib::kitcompare::arcs xres4v2}
} -result ok

cleanupTests

# EDGE SHAPE
# An input step at 1 ns, and PAD rising from 0 to 3.3 V after it: as an RC
# charge of 1 ns (upper over lower ln(5/2) / ln(8/5) = 0.916 / 0.470 = 1.95
# by hand), as a linear ramp (1.0), and as an RC charge whose last 30% slows
# to 10 ns (80% at 1.204 + 10 ln 1.5 = 5.259 ns after the step, so 9.71).
proc shaped_rise {shape} {
    set ts {}
    set inputs {}
    set outputs {}
    for {set k 0} {$k <= 4000} {incr k} {
        set t [expr {$k * 1e-11}]
        set x [expr {max(0.0, $t - 1e-9)}]
        switch $shape {
            rc {set share [expr {1 - exp(-$x / 1e-9)}]}
            linear {set share [expr {min(1.0, $x / 2e-9)}]}
            tail {
                set knee [expr {-log(0.3) * 1e-9}]
                set share [expr {$x < $knee ? 1 - exp(-$x / 1e-9) : 1 - 0.3 * exp(-($x - $knee) / 10e-9)}]
            }
        }
        lappend ts $t
        lappend inputs [expr {$t >= 1e-9 ? 1.8 : 0.0}]
        lappend outputs [expr {3.3 * $share}]
    }
    list $ts $inputs $outputs
}

test kitcompare-30 {the upper over lower share of an RC rise is 1.95, of a ramp 1, and a slow last 30% follows the tail} -body {
    lmap shape {rc linear tail} {
        lassign [shaped_rise $shape] ts inputs outputs
        set edge [osib::kitcompare::edge $ts $inputs $outputs rise 0.5e-9 40e-9 1.8 3.3 $thresholds]
        list [format %.2f [dict get $edge upper_ratio]] [osib::kitcompare::follows_tail $edge]
    }
} -result {{1.95 0} {1.00 0} {9.71 1}}

test kitcompare-31 {the tail mark just inside and just past 2} -body {
    list [osib::kitcompare::follows_tail {upper_ratio 1.99}] [osib::kitcompare::follows_tail {upper_ratio 2.01}]
} -result {0 1}
