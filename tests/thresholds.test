source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# SYNTHETIC HYSTERESIS SWEEPS
# PAD in 0.5 V steps and a 0 to 2 V output read against 0.5 V. Every step of
# the output lies between two sweep points, so the trip is the earlier point
# plus 0.5 V times the fraction of the output step below 0.5 V.
set up_vs {0.0 0.5 1.0 1.5 2.0 2.5 3.0}
set down_vs {3.0 2.5 2.0 1.5 1.0 0.5 0.0}

# Non-inverting: up from 0 to 2 between 1.5 and 2.0 V, 1.5 + 0.5 * 0.5/2 = 1.625.
# Down from 2 to 0 between 1.0 and 0.5 V, 1.0 - 0.5 * 1.5/2 = 0.625.
set follow_up {0.0 0.0 0.0 0.0 2.0 2.0 2.0}
set follow_down {2.0 2.0 2.0 2.0 2.0 0.0 0.0}

# Inverting: up from 2 to 0 between 1.5 and 2.0 V, 1.5 + 0.5 * 1.5/2 = 1.875.
# Down from 0 to 2 between 1.0 and 0.5 V, 1.0 - 0.5 * 0.5/2 = 0.875.
set invert_up {2.0 2.0 2.0 2.0 0.0 0.0 0.0}
set invert_down {0.0 0.0 0.0 0.0 0.0 2.0 2.0}

test thresholds-1 {trip points of a non-inverting input with hysteresis} -body {
    osib::measure::trip_points $up_vs $follow_up $down_vs $follow_down 0.5
} -result {rising 1.625 falling 0.625}

test thresholds-2 {trip points of an inverting input with hysteresis} -body {
    osib::measure::trip_points $up_vs $invert_up $down_vs $invert_down 0.5
} -result {rising 1.875 falling 0.875}

test thresholds-3 {an output that lands on the level counts as one crossing at that point} -body {
    osib::measure::trip_points $up_vs {0.0 0.0 0.0 0.5 2.0 2.0 2.0} $down_vs $follow_down 0.5
} -result {rising 1.5 falling 0.625}

# Up: 1.0 + 1.0 * 0.5/2 = 1.25. Down: 2.0 - 1.0 * 1.5/2 = 1.25.
test thresholds-4 {two points with one crossing are enough} -body {
    osib::measure::trip_points {1.0 2.0} {0.0 2.0} {2.0 1.0} {2.0 0.0} 0.5
} -result {rising 1.25 falling 1.25}

# SWEEPS THAT DO NOT TRIP ONCE
test thresholds-5 {an upward sweep that never trips fails} -body {
    fails_with "the upward sweep never crosses 0.5 V" {
        osib::measure::trip_points $up_vs [lrepeat 7 0.0] $down_vs $follow_down 0.5
    }
} -result ok

test thresholds-6 {a downward sweep that never trips fails} -body {
    fails_with "the downward sweep never crosses 0.5 V" {
        osib::measure::trip_points $up_vs $follow_up $down_vs [lrepeat 7 2.0] 0.5
    }
} -result ok

# Up from 0 to 2 between 0.5 and 1.0 V (0.625) and back to 0 between 1.5 and
# 2.0 V (1.875)
test thresholds-7 {two crossings in the upward sweep fail with both voltages} -body {
    fails_with "the upward sweep crosses 0.5 V 2 times, at 0.625, 1.875 V" {
        osib::measure::trip_points $up_vs {0.0 0.0 2.0 2.0 0.0 0.0 0.0} $down_vs $follow_down 0.5
    }
} -result ok

# Down to 0 between 2.5 and 2.0 V (2.125) and back to 2 between 1.5 and
# 1.0 V (1.375)
test thresholds-8 {two crossings in the downward sweep fail} -body {
    fails_with "the downward sweep crosses 0.5 V 2 times, at 2.125, 1.375 V" {
        osib::measure::trip_points $up_vs $follow_up $down_vs {2.0 2.0 0.0 0.0 2.0 2.0 2.0} 0.5
    }
} -result ok

# MALFORMED SWEEPS
test thresholds-9 {columns of unequal length fail in either sweep} -body {
    list [fails_with "the upward sweep has 7 pad voltages and 6 outputs" {
            osib::measure::trip_points $up_vs [lrange $follow_up 0 5] $down_vs $follow_down 0.5
        }] \
        [fails_with "the downward sweep has 6 pad voltages and 7 outputs" {
            osib::measure::trip_points $up_vs $follow_up [lrange $down_vs 0 5] $follow_down 0.5
        }]
} -result {ok ok}

test thresholds-10 {a sweep of one point fails} -body {
    fails_with "the upward sweep has 1 points, fewer than two" {
        osib::measure::trip_points {1.0} {0.0} $down_vs $follow_down 0.5
    }
} -result ok

test thresholds-11 {a garbled pad voltage, output or level fails} -body {
    list [fails_with "a pad voltage of the upward sweep is not a number: '1.5x'" {
            osib::measure::trip_points {0.0 0.5 1.0 1.5x 2.0 2.5 3.0} $follow_up $down_vs $follow_down 0.5
        }] \
        [fails_with "an output of the downward sweep is not a number: 'nan'" {
            osib::measure::trip_points $up_vs $follow_up $down_vs {2.0 2.0 2.0 nan 2.0 0.0 0.0} 0.5
        }] \
        [fails_with "the output level is not a number: ''" {
            osib::measure::trip_points $up_vs $follow_up $down_vs $follow_down ""
        }]
} -result {ok ok ok}

test thresholds-12 {an upward sweep with a repeated point fails} -body {
    fails_with "the upward sweep does not go upward at 1 V" {
        osib::measure::trip_points {0.0 0.5 1.0 1.0 2.0 2.5 3.0} $follow_up $down_vs $follow_down 0.5
    }
} -result ok

test thresholds-13 {the sweeps given in the wrong directions fail} -body {
    list [fails_with "the upward sweep does not go upward*" {
            osib::measure::trip_points $down_vs $follow_down $up_vs $follow_up 0.5
        }] \
        [fails_with "the downward sweep does not go downward at 0.5 V" {
            osib::measure::trip_points $up_vs $follow_up $up_vs $follow_up 0.5
        }]
} -result {ok ok}

# THRESHOLDS OVER CORNERS
test thresholds-14 {highest rising and lowest falling in the same corner, in both orders} -body {
    set wide {rising 1.9 falling 1.2}
    set narrow {rising 1.8 falling 1.3}
    list [osib::measure::input_thresholds [list $wide $narrow]] \
        [osib::measure::input_thresholds [list $narrow $wide]]
} -result {{vinh 1.9 vinl 1.2} {vinh 1.9 vinl 1.2}}

test thresholds-15 {highest rising and lowest falling in different corners, in both orders} -body {
    set high {rising 1.9 falling 1.3}
    set low {rising 1.8 falling 1.2}
    list [osib::measure::input_thresholds [list $high $low]] \
        [osib::measure::input_thresholds [list $low $high]]
} -result {{vinh 1.9 vinl 1.2} {vinh 1.9 vinl 1.2}}

# Three corners, each a hysteresis sweep of its own. Up trips at
# 1.5 + 0.5 * 0.5/2 = 1.625, 2.0 + 0.5 * 0.5/2 = 2.125 and 1.0 + 0.125 = 1.125 V;
# down trips at 0.625, 1.125 and 0.125 V (0.5 - 0.5 * 1.5/2).
set corner_sweeps {
    typ  {{0.0 0.0 0.0 0.0 2.0 2.0 2.0} {2.0 2.0 2.0 2.0 2.0 0.0 0.0}}
    slow {{0.0 0.0 0.0 0.0 0.0 2.0 2.0} {2.0 2.0 2.0 2.0 0.0 0.0 0.0}}
    fast {{0.0 0.0 0.0 2.0 2.0 2.0 2.0} {2.0 2.0 2.0 2.0 2.0 2.0 0.0}}
}

proc corner_limits {order} {
    global corner_sweeps up_vs down_vs
    set trips [lmap corner $order {
        lassign [dict get $corner_sweeps $corner] up down
        osib::measure::trip_points $up_vs $up $down_vs $down 0.5
    }]
    osib::measure::input_thresholds $trips
}

test thresholds-15b {three hysteresis sweeps: Vinh from the slow corner's rise, Vinl from the fast corner's fall, in every order} -body {
    lsort -unique [lmap order {{typ slow fast} {typ fast slow} {slow typ fast} {slow fast typ} {fast typ slow} {fast slow typ}} {corner_limits $order}]
} -result {{vinh 2.125 vinl 0.125}}

test thresholds-16 {one corner gives its own trip points} -body {
    osib::measure::input_thresholds {{rising 1.625 falling 0.625}}
} -result {vinh 1.625 vinl 0.625}

test thresholds-17 {no corners fail} -body {
    fails_with "no trip points*" {osib::measure::input_thresholds {}}
} -result ok

test thresholds-18 {a corner without a falling value or with a garbled one fails} -body {
    list [fails_with "trip points without a rising and a falling value*" {
            osib::measure::input_thresholds {{rising 1.9 falling 1.2} {rising 1.8}}
        }] \
        [fails_with "a falling trip point is not a number: 'low'" {
            osib::measure::input_thresholds {{rising 1.9 falling 1.2} {rising 1.8 falling low}}
        }]
} -result {ok ok}

cleanupTests
