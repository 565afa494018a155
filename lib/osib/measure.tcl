namespace eval osib::measure {
    variable pi 3.14159265358979323846
    variable tail_band 0.01                ;# end of a tail fit, share of the swing from the end level
}

# INTERPOLATION
proc osib::measure::interp {x xs ys} {
    set count [llength $xs]
    if {$count < 2 || $count != [llength $ys]} {
        osib::fail "interpolation needs two or more points in equal columns"
    }
    for {set i 1} {$i < $count} {incr i} {
        if {[lindex $xs $i] <= [lindex $xs $i-1]} {
            osib::fail "interpolation axis is not increasing at [osib::g [lindex $xs $i]]"
        }
    }
    if {$x < [lindex $xs 0] || $x > [lindex $xs end]} {
        osib::fail "[osib::g $x] lies outside [osib::g [lindex $xs 0]] to [osib::g [lindex $xs end]]"
    }
    for {set i 1} {$i < $count} {incr i} {
        set x1 [lindex $xs $i]
        if {$x <= $x1} {
            set x0 [lindex $xs $i-1]
            set y0 [lindex $ys $i-1]
            return [expr {$y0 + ([lindex $ys $i] - $y0) * ($x - $x0) / ($x1 - $x0)}]
        }
    }
}

# First time after start at which vs crosses level in the given sense
proc osib::measure::crossing {ts vs level sense {start -1e99}} {
    for {set i 1} {$i < [llength $ts]} {incr i} {
        set t1 [lindex $ts $i]
        if {$t1 <= $start} continue
        set v0 [lindex $vs $i-1]
        set v1 [lindex $vs $i]
        if {($sense eq "rise" && $v0 < $level && $v1 >= $level) ||
            ($sense eq "fall" && $v0 > $level && $v1 <= $level)} {
            set t0 [lindex $ts $i-1]
            set time [expr {$t0 + ($t1 - $t0) * ($level - $v0) / ($v1 - $v0)}]
            if {$time > $start} {
                return $time
            }
        }
    }
    osib::fail "the waveform never crosses [osib::g $level] V ($sense)"
}

# SHARED I-V AXIS
# The columns of an I-V table share one axis from -VDDIO(max) to
# 2 VDDIO(max). The pullup and POWER_clamp rows of a column sit at its own
# VDDIO minus the axis, so the step must divide every column's offset from
# VDDIO(max) as well as the span. The smallest whole-mV step that does so
# within the row limit is taken, so every row of every column is a swept
# point.
proc osib::measure::millivolts {volts} {
    set volts [osib::number $volts "a VDDIO"]
    set mv [expr {round(1000.0 * $volts)}]
    if {abs(1000.0 * $volts - $mv) > 1e-6 || $mv <= 0} {
        osib::fail "VDDIO [osib::g $volts] V is not a positive whole count of mV"
    }
    return $mv
}

proc osib::measure::gcd {a b} {
    while {$b} {
        lassign [list $b [expr {$a % $b}]] a b
    }
    return $a
}

proc osib::measure::shared_axis {vddios limit} {
    if {![llength $vddios]} {
        osib::fail "a shared axis needs one VDDIO or more"
    }
    set mvs [lmap v $vddios {millivolts $v}]
    set top [tcl::mathfunc::max {*}$mvs]
    set span [expr {3 * $top}]
    set divisor $span
    foreach mv $mvs {
        set divisor [gcd $divisor [expr {$top - $mv}]]
    }
    set least [expr {($span + $limit - 2) / ($limit - 1)}]
    set step ""
    for {set d $least} {$d <= $divisor} {incr d} {
        if {$divisor % $d == 0} {
            set step $d
            break
        }
    }
    if {$step eq ""} {
        osib::fail "no whole-mV step divides the span of [osib::g [expr {$span / 1000.0}]] V and the offsets of VDDIO [join [lmap v $vddios {osib::g $v}] {, }] V within $limit rows"
    }
    set rows [expr {$span / $step + 1}]
    dict create step_mv $step top_mv $top rows $rows step [expr {$step / 1000.0}] \
        axis [lmap k [lsearch -all [lrepeat $rows x] x] {expr {(-$top + $k * $step) / 1000.0}}]
}

# Sweep of one column: from its VDDIO less 2 VDDIO(max) to 2 VDDIO(max)
proc osib::measure::column_sweep {shared vddio} {
    set mv [millivolts $vddio]
    set top [dict get $shared top_mv]
    set step [dict get $shared step_mv]
    if {$mv > $top || ($top - $mv) % $step} {
        osib::fail "VDDIO [osib::g $vddio] V is not a column of the shared axis"
    }
    set start [expr {$mv - 2 * $top}]
    set count [expr {(2 * $top - $start) / $step + 1}]
    dict create start [expr {$start / 1000.0}] stop [expr {2 * $top / 1000.0}] step [dict get $shared step] \
        count $count start_mv $start step_mv $step
}

# Index of a pad voltage among the swept points, which must hold it
proc osib::measure::swept_index {sweep pads volts} {
    set offset [expr {1000.0 * $volts - [dict get $sweep start_mv]}]
    set index [expr {round($offset / [dict get $sweep step_mv])}]
    if {abs($offset - $index * [dict get $sweep step_mv]) > 1e-3 || $index < 0 || $index >= [llength $pads]} {
        osib::fail "[osib::g $volts] V is not a swept point"
    }
    if {abs([lindex $pads $index] - $volts) > 1e-6} {
        osib::fail "the sweep ran [osib::g [lindex $pads $index]] V where [osib::g $volts] V was asked"
    }
    return $index
}

# CLAMPS AND DRIVERS
# IBIS tables of one column on the shared axis: voltages and currents
# into the pin, with the pullup and POWER_clamp referred to the column's
# VDDIO (VDDIO minus the pad voltage). Every row is read at a swept point,
# never interpolated. The clamps split the high-Z current at VDDIO, so a
# driver table is its state's current less the high-Z current.
proc osib::measure::ibis_tables {shared sweep pads sweeps vddio} {
    set vddio_mv [millivolts $vddio]
    set highz [dict get $sweeps highz]
    set columns [dict create gnd_clamp {} power_clamp {}]
    foreach state {low high} key {pulldown pullup} {
        if {[dict exists $sweeps $state]} {
            dict set columns $key {}
        }
    }
    foreach v [dict get $shared axis] {
        set at_pad [swept_index $sweep $pads $v]
        set at_rail [swept_index $sweep $pads [expr {$vddio - $v}]]
        set pad_mv [expr {round(1000.0 * $v)}]
        dict lappend columns gnd_clamp [expr {$pad_mv <= $vddio_mv ? [lindex $highz $at_pad] : 0.0}]
        dict lappend columns power_clamp [expr {$pad_mv < 0 ? [lindex $highz $at_rail] : 0.0}]
        if {[dict exists $columns pulldown]} {
            dict lappend columns pulldown [expr {[lindex [dict get $sweeps low] $at_pad] - [lindex $highz $at_pad]}]
        }
        if {[dict exists $columns pullup]} {
            dict lappend columns pullup [expr {[lindex [dict get $sweeps high] $at_rail] - [lindex $highz $at_rail]}]
        }
    }
    set tables [dict create]
    dict for {key currents} $columns {
        dict set tables $key [list [dict get $shared axis] $currents]
    }
    return $tables
}

# Pad current in a state, rebuilt from the written tables
proc osib::measure::table_current {tables state v vddio} {
    set total [expr {[interp $v {*}[dict get $tables gnd_clamp]] + [interp [expr {$vddio - $v}] {*}[dict get $tables power_clamp]]}]
    switch $state {
        highz {}
        low   {set total [expr {$total + [interp $v {*}[dict get $tables pulldown]]}]}
        high  {set total [expr {$total + [interp [expr {$vddio - $v}] {*}[dict get $tables pullup]]}]}
        default {osib::fail "unknown driver state $state"}
    }
    return $total
}

# Worst share of the bound (5% or 1 uA) over the check voltages and states
proc osib::measure::summed_check {tables vs sweeps vddio voltages} {
    set worst 0.0
    set rows {}
    dict for {state currents} $sweeps {
        foreach v $voltages {
            set want [interp $v $vs $currents]
            set got [table_current $tables $state $v $vddio]
            set bound [expr {max(0.05 * abs($want), 1e-6)}]
            set share [expr {abs($got - $want) / $bound}]
            lappend rows [list $state $v $want $got $share]
            set worst [expr {max($worst, $share)}]
        }
    }
    list $worst $rows
}

# Pad voltage where the state's current meets the fixture's
proc osib::measure::steady_level {tables state vddio vfixture rfixture} {
    set axis [lindex [dict get $tables gnd_clamp] 0]
    set rail_axis [lindex [dict get $tables power_clamp] 0]
    set roots {}
    set previous ""
    foreach v $axis {
        if {$vddio - $v < [lindex $rail_axis 0] || $vddio - $v > [lindex $rail_axis end]} continue
        set excess [expr {[table_current $tables $state $v $vddio] - ($vfixture - $v) / $rfixture}]
        if {$previous ne ""} {
            lassign $previous v0 e0
            if {$e0 == 0.0} {
                lappend roots $v0
            } elseif {($e0 < 0) != ($excess < 0) && $excess != 0.0} {
                lappend roots [expr {$v0 + ($v - $v0) * $e0 / ($e0 - $excess)}]
            }
        }
        set previous [list $v $excess]
    }
    if {[lindex $previous 1] == 0.0} {
        lappend roots [lindex $previous 0]
    }
    if {[llength $roots] != 1} {
        osib::fail "the $state tables meet the fixture ([osib::g $rfixture] ohm to [osib::g $vfixture] V) [llength $roots] times"
    }
    lindex $roots 0
}

# Allowed level error: 2% of the swing, or 10 mV where it is below 0.5 V
proc osib::measure::level_bound {swing} {
    expr {abs($swing) < 0.5 ? 0.010 : 0.02 * abs($swing)}
}

# C_COMP
# Capacitance from the current into the pad under an AC drive: Im(I)/(2 pi f Vac).
# Only frequencies where the admittance is capacitive (Im at least 10 Re) are used.
proc osib::measure::ccomp {frequencies reals imags vac} {
    variable pi
    set values {}
    foreach f $frequencies re $reals im $imags {
        if {$im <= 0 || abs($re) > 0.1 * $im} continue
        lappend values [expr {$im / (2 * $pi * $f * $vac)}]
    }
    if {![llength $values]} {
        osib::fail "the pad admittance is capacitive at none of the frequencies"
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / [llength $values]}]
    set spread [expr {([tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]) / $mean}]
    dict create value $mean spread $spread count [llength $values] values $values
}

# Trapezoid mean of ys over xs, the linear capacitance that stores the
# same charge over the range
proc osib::measure::mean_over {xs ys} {
    if {[llength $xs] < 2 || [llength $xs] != [llength $ys]} {
        osib::fail "a mean over a range needs two or more points in equal columns"
    }
    set area 0.0
    for {set k 1} {$k < [llength $xs]} {incr k} {
        set width [expr {[lindex $xs $k] - [lindex $xs $k-1]}]
        if {$width <= 0} {
            osib::fail "the range is not increasing at [osib::g [lindex $xs $k]]"
        }
        set area [expr {$area + 0.5 * $width * ([lindex $ys $k] + [lindex $ys $k-1])}]
    }
    expr {$area / ([lindex $xs end] - [lindex $xs 0])}
}

# Capacitance from the charge that a small step moves into the pad, less
# the DC current, taken as linear in the pad voltage between the two levels.
proc osib::measure::charge_capacitance {ts vs currents} {
    set v0 [lindex $vs 0]
    set v1 [lindex $vs end]
    set i0 [lindex $currents 0]
    set i1 [lindex $currents end]
    set step [expr {$v1 - $v0}]
    if {abs($step) < 1e-6} {
        osib::fail "the charge step is [osib::g $step] V"
    }
    set charge 0.0
    for {set k 1} {$k < [llength $ts]} {incr k} {
        set a [expr {[lindex $currents $k-1] - $i0 - ($i1 - $i0) * ([lindex $vs $k-1] - $v0) / $step}]
        set b [expr {[lindex $currents $k] - $i0 - ($i1 - $i0) * ([lindex $vs $k] - $v0) / $step}]
        set charge [expr {$charge + 0.5 * ($a + $b) * ([lindex $ts $k] - [lindex $ts $k-1])}]
    }
    expr {$charge / $step}
}

# Charge capacitance of each edge of a full swing, split at the start of
# the falling edge: {rise fall}
proc osib::measure::swing_capacitance {ts vs currents split} {
    set rise {{} {} {}}
    set fall {{} {} {}}
    foreach t $ts v $vs i $currents {
        if {$t <= $split} {
            lset rise 0 end+1 $t
            lset rise 1 end+1 $v
            lset rise 2 end+1 $i
        }
        if {$t >= $split} {
            lset fall 0 end+1 $t
            lset fall 1 end+1 $v
            lset fall 2 end+1 $i
        }
    }
    if {[llength [lindex $rise 0]] < 2 || [llength [lindex $fall 0]] < 2} {
        osib::fail "the swing has no samples on one side of [osib::g $split] s"
    }
    list [charge_capacitance {*}$rise] [charge_capacitance {*}$fall]
}

# RAMP
# Crossings of two shares of the swing between the waveform's own start
# and end levels
proc osib::measure::share_times {ts vs low_share high_share} {
    set start [lindex $vs 0]
    set end [lindex $vs end]
    set sense [expr {$end > $start ? "rise" : "fall"}]
    set low [expr {$start + $low_share * ($end - $start)}]
    set high [expr {$start + $high_share * ($end - $start)}]
    set t_low [crossing $ts $vs $low $sense]
    set t_high [crossing $ts $vs $high $sense $t_low]
    dict create start $start end $end low $low high $high t_low $t_low t_high $t_high
}

# dV and dt between 20% and 80% of the swing
proc osib::measure::ramp {ts vs} {
    set times [share_times $ts $vs 0.2 0.8]
    dict with times {}
    dict create dv [expr {abs($high - $low)}] dt [expr {$t_high - $t_low}] start $start end $end
}

# FINE REGION
# The time step is sized inside the edge. The region runs from the input
# edge, because the predriver's own edges come before the pad moves, to
# after_share 20 to 80% times beyond the pad's 80% crossing. Breakpoints
# lie a steepest 20 to 80% time (60% of the swing over the greatest slope
# between samples) over intervals apart, from the input edge through the
# 80% crossing, and on until one steepest time after the edge last moves
# at a quarter of that slope. Beyond that the run keeps the step of its
# window. The foot of a strong edge into 50 ohm to GND is twice as steep
# as its 20 to 80% mean, and the open-drain pulldown into 50 ohm to VDDIO
# drops fast to 2.4 V, stalls there for some 20 ns and then lets go, which
# the window's step of 1 ns put 3.9% late in its 20 to 80% time.
proc osib::measure::fine_region {ts vs intervals start after_share} {
    if {![string is entier -strict $intervals] || $intervals < 1} {
        osib::fail "a fine region needs one or more intervals per edge, not '$intervals'"
    }
    set times [share_times $ts $vs 0.2 0.8]
    set dt [expr {[dict get $times t_high] - [dict get $times t_low]}]
    if {[dict get $times t_low] < $start} {
        osib::fail "the edge crosses 20% at [osib::g [dict get $times t_low]] s, before its input edge at [osib::g $start] s"
    }
    set slopes {}
    for {set k 1} {$k < [llength $ts]} {incr k} {
        lappend slopes [expr {abs([lindex $vs $k] - [lindex $vs $k-1]) / ([lindex $ts $k] - [lindex $ts $k-1])}]
    }
    set slope [tcl::mathfunc::max {*}$slopes]
    set steepest [expr {0.6 * abs([dict get $times end] - [dict get $times start]) / $slope}]
    set steep_end $start
    foreach t [lrange $ts 1 end] rate $slopes {
        if {$rate >= 0.25 * $slope} {
            set steep_end $t
        }
    }
    set stop [expr {min([lindex $ts end], [dict get $times t_high] + $after_share * $dt)}]
    dict create start $start stop $stop spacing [expr {$steepest / $intervals}] \
        grid_stop [expr {min($stop, max($steep_end + $steepest, [dict get $times t_high]))}]
}

# An edge lies in its region when both its 20% and its 80% crossing do
proc osib::measure::in_region {ts vs region} {
    set times [share_times $ts $vs 0.2 0.8]
    expr {[dict get $times t_low] >= [dict get $region start] && [dict get $times t_high] <= [dict get $region stop]}
}

# Written ramp and table against a run at a finer step: the ramp's dt as a
# share of the finer dt, and the finer samples' worst distance from the
# table as a share of the swing. A finer run that never crosses the written
# wave's 20% or 80% level has no ramp to set against it, and its ramp error
# is taken as 100%.
proc osib::measure::step_errors {ts vs table_ts table_vs fine_ts fine_vs} {
    set ramp [ramp $ts $vs]
    set start [dict get $ramp start]
    set end [dict get $ramp end]
    set sense [expr {$end > $start ? "rise" : "fall"}]
    set ramp_error 1.0
    if {![catch {crossing $fine_ts $fine_vs [expr {$start + 0.2 * ($end - $start)}] $sense} fine_t20] &&
        ![catch {crossing $fine_ts $fine_vs [expr {$start + 0.8 * ($end - $start)}] $sense $fine_t20} fine_t80]} {
        set ramp_error [expr {abs([dict get $ramp dt] - ($fine_t80 - $fine_t20)) / ($fine_t80 - $fine_t20)}]
    }
    dict create ramp $ramp_error wave [expr {[table_distance $fine_ts $fine_vs $table_ts $table_vs] / abs($end - $start)}]
}

# Charges of the written runs against those of a run at a ten times
# smaller step: each as a share of the finer value, and the worst
proc osib::measure::charge_step_errors {written finer} {
    set errors [dict create]
    foreach name {charge rise fall} {
        foreach {what values} [list written $written finer $finer] {
            if {[catch {dict exists $values $name} known] || !$known} {
                osib::fail "the $what charges give no $name capacitance"
            }
        }
        set value [osib::number [dict get $written $name] "the written $name capacitance"]
        set reference [osib::number [dict get $finer $name] "the finer $name capacitance"]
        if {$reference <= 0} {
            osib::fail "the finer run's $name capacitance is [osib::g $reference] F"
        }
        dict set errors $name [expr {abs($value - $reference) / $reference}]
    }
    dict set errors worst [tcl::mathfunc::max {*}[dict values $errors]]
    return $errors
}

# 20 to 80% time of an edge, for placing runs on it
proc osib::measure::edge_dt {ts vs} {
    set times [share_times $ts $vs 0.2 0.8]
    expr {[dict get $times t_high] - [dict get $times t_low]}
}

# SETTLING
# The last fifth of the window must stay within share of the swing of the end level
proc osib::measure::settled {ts vs swing share} {
    set from [expr {[lindex $ts 0] + 0.8 * ([lindex $ts end] - [lindex $ts 0])}]
    set end [lindex $vs end]
    set worst 0.0
    foreach t $ts v $vs {
        if {$t >= $from} {
            set worst [expr {max($worst, abs($v - $end))}]
        }
    }
    expr {$worst <= $share * abs($swing)}
}

# TAIL
# Time constant of an exponential approach to a level that the wave need
# not have reached: at three times equally spaced from from to to,
# (v2 - v1) / (v3 - v2) = exp(half / tau). Returns "" where the wave does
# not approach a level over the span. A bend within the rounding of nine
# written digits is taken as none, so a straight wave gives no figure.
proc osib::measure::tail_constant {ts vs from to} {
    if {$to <= $from} {
        osib::fail "a tail fit needs a span, not [osib::g $from] to [osib::g $to] s"
    }
    set half [expr {($to - $from) / 2.0}]
    set v1 [interp $from $ts $vs]
    set v2 [interp [expr {$from + $half}] $ts $vs]
    set v3 [interp $to $ts $vs]
    set first [expr {$v2 - $v1}]
    set second [expr {$v3 - $v2}]
    set rounding [expr {1e-8 * (abs($v1) + 2 * abs($v2) + abs($v3))}]
    if {$first * $second <= 0 || abs($second) >= abs($first) || abs($first - $second) <= $rounding} {
        return ""
    }
    expr {$half / log($first / $second)}
}

# Span of an edge's tail: from its 90% crossing to where it comes within
# tail_band of its swing of its end level. The span must stop there,
# because a window of many time constants ends in a slow drift of the end
# level, and a fit out to the window's end reads that drift as the tail.
# Returns "" where the wave gives no usable span.
proc osib::measure::tail_span {ts vs} {
    variable tail_band
    set start [lindex $vs 0]
    set end [lindex $vs end]
    set sense [expr {$end > $start ? "rise" : "fall"}]
    set t90 [crossing $ts $vs [expr {$start + 0.9 * ($end - $start)}] $sense]
    set settled [settling_time $ts $vs $tail_band]
    if {$settled <= $t90} {
        return ""
    }
    list $t90 $settled
}

# The span in words, for the notes and the report
proc osib::measure::tail_span_words {} {
    variable tail_band
    return "from the 90% crossing to where the wave comes within [format %g [expr {100 * $tail_band}]]% of its swing of its end level"
}

proc osib::measure::edge_tail {ts vs} {
    set span [tail_span $ts $vs]
    if {![llength $span]} {
        return ""
    }
    tail_constant $ts $vs {*}$span
}

# Time after which the wave stays within share of its swing of its end level
proc osib::measure::settling_time {ts vs share} {
    set end [lindex $vs end]
    set band [expr {$share * abs($end - [lindex $vs 0])}]
    set time [lindex $ts 0]
    foreach t $ts v $vs {
        if {abs($v - $end) > $band} {
            set time $t
        }
    }
    return $time
}

proc osib::measure::worst {values} {
    if {![llength $values]} {
        osib::fail "no values to take the worst of"
    }
    tcl::mathfunc::max {*}$values
}

# INPUT THRESHOLDS
# Pad voltage at which the output of one sweep changes side of level
proc osib::measure::sweep_crossings {vs outs level sense} {
    set count [llength $vs]
    if {$count != [llength $outs]} {
        osib::fail "the $sense sweep has $count pad voltages and [llength $outs] outputs"
    }
    if {$count < 2} {
        osib::fail "the $sense sweep has $count points, fewer than two"
    }
    set vs [lmap v $vs {osib::number $v "a pad voltage of the $sense sweep"}]
    set outs [lmap out $outs {osib::number $out "an output of the $sense sweep"}]
    for {set k 1} {$k < $count} {incr k} {
        set step [expr {[lindex $vs $k] - [lindex $vs $k-1]}]
        if {($sense eq "upward" && $step <= 0) || ($sense eq "downward" && $step >= 0)} {
            osib::fail "the $sense sweep does not go $sense at [osib::g [lindex $vs $k]] V"
        }
    }

    set crossings {}
    for {set k 1} {$k < $count} {incr k} {
        set out0 [lindex $outs $k-1]
        set out1 [lindex $outs $k]
        if {($out0 >= $level) != ($out1 >= $level)} {
            set v0 [lindex $vs $k-1]
            lappend crossings [expr {$v0 + ([lindex $vs $k] - $v0) * ($level - $out0) / ($out1 - $out0)}]
        }
    }
    if {![llength $crossings]} {
        osib::fail "the $sense sweep never crosses [osib::g $level] V"
    }
    if {[llength $crossings] > 1} {
        osib::fail "the $sense sweep crosses [osib::g $level] V [llength $crossings] times, at [join [lmap v $crossings {osib::g $v}] {, }] V"
    }
    lindex $crossings 0
}

# Trip points of one corner: Vinh is the rising one and Vinl the falling one
proc osib::measure::trip_points {up_vs up_outs down_vs down_outs level} {
    set level [osib::number $level "the output level"]
    dict create \
        rising [sweep_crossings $up_vs $up_outs $level upward] \
        falling [sweep_crossings $down_vs $down_outs $level downward]
}

# Every corner switches between vinl and vinh
proc osib::measure::input_thresholds {trips} {
    if {![llength $trips]} {
        osib::fail "no trip points to take the input thresholds from"
    }
    set risings {}
    set fallings {}
    foreach trip $trips {
        if {[catch {dict size $trip}] || ![dict exists $trip rising] || ![dict exists $trip falling]} {
            osib::fail "trip points without a rising and a falling value: '$trip'"
        }
        lappend risings [osib::number [dict get $trip rising] "a rising trip point"]
        lappend fallings [osib::number [dict get $trip falling] "a falling trip point"]
    }
    dict create vinh [tcl::mathfunc::max {*}$risings] vinl [tcl::mathfunc::min {*}$fallings]
}

# WAVEFORM TABLES
# Rows allowed in a [Rising Waveform] or [Falling Waveform] table, from
# the limits that the syntax rules hold for that IBIS version
proc osib::measure::waveform_row_limit {version} {
    dict get [osib::ibischeck::limits $version] waveform_rows
}

proc osib::measure::waveform_columns {ts vs what} {
    set count [llength $ts]
    if {$count != [llength $vs]} {
        osib::fail "the $what has $count times and [llength $vs] voltages"
    }
    if {$count < 2} {
        osib::fail "the $what has $count samples, fewer than two"
    }
    set ts [lmap t $ts {osib::number $t "a time of the $what"}]
    set vs [lmap v $vs {osib::number $v "a voltage of the $what"}]
    for {set k 1} {$k < $count} {incr k} {
        if {[lindex $ts $k] <= [lindex $ts $k-1]} {
            osib::fail "the time of the $what is not increasing at [osib::g [lindex $ts $k]] s"
        }
    }
    list $ts $vs
}

# Sample between first and last that lies furthest from their chord in
# any column, as {index deviation}, or {} where there is none in between
proc osib::measure::furthest_sample {ts columns first last} {
    if {$last - $first < 2} {
        return {}
    }
    set t0 [lindex $ts $first]
    set span [expr {[lindex $ts $last] - $t0}]
    set worst -1.0
    set index -1
    foreach vs $columns {
        set v0 [lindex $vs $first]
        set slope [expr {([lindex $vs $last] - $v0) / $span}]
        for {set k [expr {$first + 1}]} {$k < $last} {incr k} {
            set deviation [expr {abs([lindex $vs $k] - $v0 - $slope * ([lindex $ts $k] - $t0))}]
            if {$deviation > $worst} {
                set worst $deviation
                set index $k
            }
        }
    }
    list $index $worst
}

# One waveform on the time samples of another, linear between its own
proc osib::measure::on_times {ts vs times} {
    set values {}
    set k 1
    set last [expr {[llength $ts] - 1}]
    foreach t $times {
        while {$k < $last && [lindex $ts $k] < $t} {
            incr k
        }
        set t0 [lindex $ts $k-1]
        set v0 [lindex $vs $k-1]
        lappend values [expr {$v0 + ([lindex $vs $k] - $v0) * ($t - $t0) / ([lindex $ts $k] - $t0)}]
    }
    return $values
}

# Greedy refinement from the two end samples: the sample furthest from the
# table so far is added until the rows run out or every sample lies on the
# table. Deviations below a billionth of the voltage range are rounding and
# end the refinement. Columns of one table (typ, min, max) share its time
# axis, so they are first put on every time that any of them was sampled
# at, and a row is placed where any column needs it.
proc osib::measure::resample_columns {waves rows version} {
    set limit [waveform_row_limit $version]
    if {![string is entier -strict $rows] || $rows < 2} {
        osib::fail "a waveform table needs two or more rows, not '$rows'"
    }
    if {$rows > $limit} {
        osib::fail "$rows rows exceed the $limit that IBIS $version allows in a waveform table"
    }
    if {![llength $waves]} {
        osib::fail "a waveform table needs one column or more"
    }
    set checked [lmap wave $waves {waveform_columns {*}$wave "waveform"}]
    set first_ts [lindex $checked 0 0]
    foreach wave $checked {
        set ts [lindex $wave 0]
        if {abs([lindex $ts 0] - [lindex $first_ts 0]) > 1e-15 || abs([lindex $ts end] - [lindex $first_ts end]) > 1e-15} {
            osib::fail "the columns of a waveform table span other times ([osib::g [lindex $ts 0]] to [osib::g [lindex $ts end]] s against [osib::g [lindex $first_ts 0]] to [osib::g [lindex $first_ts end]] s)"
        }
    }
    if {[llength $checked] == 1} {
        set ts $first_ts
    } else {
        set ts [lsort -real -unique [concat {*}[lmap wave $checked {lindex $wave 0}]]]
    }
    set columns [lmap wave $checked {
        if {[lindex $wave 0] eq $ts} {lindex $wave 1} else {on_times {*}$wave $ts}
    }]
    set all [concat {*}$columns]
    set rounding [expr {1e-9 * ([tcl::mathfunc::max {*}$all] - [tcl::mathfunc::min {*}$all])}]

    # segments as {first last index deviation}
    set last [expr {[llength $ts] - 1}]
    set segments [list [list 0 $last {*}[furthest_sample $ts $columns 0 $last]]]
    set kept [list 0 $last]
    while {[llength $kept] < $rows} {
        set worst $rounding
        set pick -1
        for {set position 0} {$position < [llength $segments]} {incr position} {
            set segment [lindex $segments $position]
            if {[llength $segment] == 4 && [lindex $segment 3] > $worst} {
                set worst [lindex $segment 3]
                set pick $position
            }
        }
        if {$pick < 0} {
            break
        }
        lassign [lindex $segments $pick] first end index
        lappend kept $index
        set segments [lreplace $segments $pick $pick \
            [list $first $index {*}[furthest_sample $ts $columns $first $index]] \
            [list $index $end {*}[furthest_sample $ts $columns $index $end]]]
    }

    set kept [lsort -integer $kept]
    list [lmap k $kept {lindex $ts $k}] [lmap vs $columns {lmap k $kept {lindex $vs $k}}]
}

proc osib::measure::resample {ts vs rows version} {
    lassign [resample_columns [list [list $ts $vs]] $rows $version] table_ts table_columns
    list $table_ts [lindex $table_columns 0]
}

# Worst distance of the samples from the table, as a share of the swing
proc osib::measure::resample_error {ts vs table_ts table_vs} {
    set swing [expr {[lindex $vs end] - [lindex $vs 0]}]
    if {abs($swing) < 1e-3} {
        osib::fail "the waveform swings by [osib::g $swing] V, under 1 mV"
    }
    expr {[table_distance $ts $vs $table_ts $table_vs] / abs($swing)}
}

# Worst distance in volts of the samples from the table, linear between
# its rows. The table must span every sample.
proc osib::measure::table_distance {ts vs table_ts table_vs} {
    lassign [waveform_columns $ts $vs "waveform"] ts vs
    lassign [waveform_columns $table_ts $table_vs "table"] table_ts table_vs
    if {[lindex $table_ts 0] > [lindex $ts 0] || [lindex $table_ts end] < [lindex $ts end]} {
        osib::fail "the table spans [osib::g [lindex $table_ts 0]] to [osib::g [lindex $table_ts end]] s and misses samples from [osib::g [lindex $ts 0]] to [osib::g [lindex $ts end]] s"
    }

    set worst 0.0
    set row 1
    foreach t $ts v $vs {
        while {[lindex $table_ts $row] < $t} {
            incr row
        }
        set t0 [lindex $table_ts $row-1]
        set v0 [lindex $table_vs $row-1]
        set table_v [expr {$v0 + ([lindex $table_vs $row] - $v0) * ($t - $t0) / ([lindex $table_ts $row] - $t0)}]
        set worst [expr {max($worst, abs($v - $table_v))}]
    }
    return $worst
}
