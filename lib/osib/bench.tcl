namespace eval osib::bench {
    variable iv_points 100
    variable ac_sweep {5 1e6 1e8}
    variable ac_biases 17
    variable vac 1.0
    variable charge_ramp {1e-9 1e-9 30e-9}
    variable charge_step 0.2
    variable rfixture 50.0
    variable steps_per_window 500
    variable edge 100e-12
    variable edge_delay 1e-9
    variable settle_share 0.01
    variable rmid 10e3
}

# SETUP
proc osib::bench::setup {pad_name argv} {
    set options [osib::options $argv {mode strong corner tt vddio "" temp "" kit sky130 jobs "" header "" netlist ""}]
    set kit [osib::kit::load [dict get $options kit]]
    set pad [osib::pad::load $pad_name]
    set corner [osib::kit::corner $kit [dict get $options corner]]
    set config [osib::pad::config $pad [dict get $options mode]]

    set vddio [expr {[dict get $options vddio] eq "" ? [dict get $corner vddio] : [osib::number [dict get $options vddio] -vddio]}]
    set temp [expr {[dict get $options temp] eq "" ? [dict get $corner temp] : [osib::number [dict get $options temp] -temp]}]
    if {$vddio <= 0} {
        osib::fail "-vddio must be above 0 V"
    }
    set jobs [dict get $options jobs]
    if {$jobs eq ""} {
        set jobs [osib::session::default_jobs]
    } elseif {![string is integer -strict $jobs] || $jobs < 1} {
        osib::fail "-jobs must be a positive count"
    }

    lassign [osib::kit::prepare_netlist $kit [dict get $pad subckt]] prepared substitutions
    set header [dict get $options header]
    set netlist [dict get $options netlist]
    if {($header eq "") != ($netlist eq "")} {
        osib::fail "-header and -netlist go together"
    }
    if {$netlist eq ""} {
        set netlist $prepared
    }
    foreach file [list $header $netlist] {
        if {$file ne "" && ![file readable $file]} {
            osib::fail "cannot read $file"
        }
    }
    dict create kit $kit pad $pad corner $corner mode [dict get $options mode] config $config \
        vddio $vddio vccd [dict get $corner vccd] temp $temp jobs $jobs \
        header $header netlist [file normalize $netlist] models [dict get $kit models] \
        prepared $prepared substitutions $substitutions
}

# Logic levels of every control pin in a driver state
proc osib::bench::levels {setup state} {
    set pad [dict get $setup pad]
    set levels [dict merge [dict get $pad hold] [dict get $setup config pins]]
    switch $state {
        highz {dict set levels [dict get $pad enable_pin] 1}
        low   {dict set levels [dict get $pad data_pin] 0}
        high  {dict set levels [dict get $pad data_pin] 1}
        keep  {}
        default {osib::fail "unknown driver state $state"}
    }
    return $levels
}

proc osib::bench::point {setup levels analysis post cost} {
    set point [dict create vddio [dict get $setup vddio] vccd [dict get $setup vccd] temp [dict get $setup temp] params {}]
    dict set point alters [osib::deck::pin_alters [dict get $setup pad] $levels $point]
    dict set point analysis $analysis
    dict set point post $post
    dict set point cost $cost
    return $point
}

proc osib::bench::chunk {setup bench body fields points own} {
    set pad [dict get $setup pad]
    set label "[dict get $pad name].[dict get $setup corner name].[dict get $setup mode].$bench"
    set text [osib::deck::header $pad [dict get $setup corner] $bench $setup $own]
    append text [osib::deck::fill $body [dict merge [dict create pad [osib::deck::node [dict get $pad pad_pin]]] $fields]]
    append text \n [osib::deck::control $points] \n
    set chunks [osib::session::chunks $label $points]
    if {[llength $chunks] != 1} {
        osib::fail "$label holds [llength $points] points, more than one chunk"
    }
    return [dict merge [lindex $chunks 0] [dict create deck $text]]
}

# CHUNKS
proc osib::bench::modes_chunk {setup} {
    variable rmid
    set pad [dict get $setup pad]
    set vddio [dict get $setup vddio]
    set node [osib::deck::node [dict get $pad pad_pin]]
    set points {}
    dict for {name config} [dict get $pad configs] {
        foreach bit {0 1} {
            set levels [dict merge [dict get $pad hold] [dict get $config pins] [dict create [dict get $pad data_pin] $bit]]
            lappend points [point $setup $levels op [list "let vpad@ = v($node)" "echo osib_mode@ = \$&vpad@"] {dc_point 1}]
        }
    }
    chunk $setup modes modes.sp [dict create rmid $rmid vmid [osib::g [expr {$vddio / 2}]]] $points {}
}

proc osib::bench::sweep {setup} {
    variable iv_points
    set vddio [dict get $setup vddio]
    list [expr {-$vddio}] [expr {2 * $vddio}] [expr {3 * $vddio / ($iv_points - 1)}]
}

proc osib::bench::iv_chunk {setup} {
    variable iv_points
    lassign [sweep $setup] start stop step
    set points {}
    foreach state [concat highz [dict get $setup config drives]] {
        lappend points [point $setup [levels $setup $state] \
            [format "dc Vsweep %.12g %.12g %.12g" $start $stop $step] {"wrdata iv@.txt i(Vsweep)"} [list dc_point $iv_points]]
    }
    chunk $setup iv iv.sp {} $points {}
}

# The pad capacitance moves by some 20% from 0 V to VDDIO and spreads by
# 8% over frequency near 0.6 V, where a small-signal value and a transient
# charge need not agree. C_comp is therefore taken with the pad parked at
# VDDIO, and the other biases are only reported.
proc osib::bench::ac_biases {setup} {
    variable ac_biases
    set vddio [dict get $setup vddio]
    lmap k [lsearch -all [lrepeat $ac_biases x] x] {expr {$vddio * $k / ($ac_biases - 1)}}
}

proc osib::bench::ac_chunk {setup} {
    variable ac_sweep
    variable vac
    lassign $ac_sweep per_decade low high
    set count [expr {int(round($per_decade * log10($high / $low))) + 1}]
    set points {}
    foreach bias [ac_biases $setup] {
        set point [point $setup [levels $setup highz] "ac dec $per_decade [osib::g $low] [osib::g $high]" {"wrdata ac@.txt i(Vsweep)"} [list ac_point $count]]
        dict lappend point alters "Vsweep dc=[osib::g $bias]"
        lappend points $point
    }
    chunk $setup ac ac.sp [dict create bias 0 vac [osib::g $vac]] $points {}
}

proc osib::bench::charge_chunk {setup} {
    variable charge_ramp
    variable charge_step
    lassign $charge_ramp start rise window
    set vddio [dict get $setup vddio]
    set node [osib::deck::node [dict get $setup pad pad_pin]]
    set fields [dict create bias [osib::g [expr {$vddio - $charge_step / 2}]] top [osib::g [expr {$vddio + $charge_step / 2}]] \
        start [osib::g $start] stop [osib::g [expr {$start + $rise}]]]
    set tmax [expr {$window / 1500}]
    set points [list [point $setup [levels $setup highz] [format "tran %.6g %.6g 0 %.6g" $tmax $window $tmax] [list "wrdata charge@.txt v($node) i(Vsweep)"] {tran_step 3000}]]
    chunk $setup charge charge.sp $fields $points {}
}

# Window of a V-T point: input edge, its start, expected delay and five
# settling constants. The seeds size the run only.
proc osib::bench::vt_window {setup scale} {
    variable edge
    variable edge_delay
    set seed [dict get $setup pad vt_seed [dict get $setup mode]]
    expr {$scale * ($edge + $edge_delay + [dict get $seed delay] + 5 * [dict get $seed settle])}
}

proc osib::bench::vt_names {} {
    list rise_gnd rise_vdd fall_gnd fall_vdd
}

proc osib::bench::vt_chunk {setup names scale} {
    variable edge
    variable edge_delay
    variable steps_per_window
    variable rfixture
    set pad [dict get $setup pad]
    set node [osib::deck::node [dict get $pad pad_pin]]
    set vccd [dict get $setup vccd]
    set levels [dict remove [levels $setup keep] [dict get $pad data_pin]]
    set window [vt_window $setup $scale]
    set tmax [expr {$window / $steps_per_window}]
    set points {}
    foreach name $names {
        lassign [split $name _] sense fixture
        set v1 [expr {$sense eq "rise" ? 0.0 : $vccd}]
        set v2 [expr {$sense eq "rise" ? $vccd : 0.0}]
        set vfixture [expr {$fixture eq "gnd" ? 0.0 : [dict get $setup vddio]}]
        set point [point $setup $levels [format "tran %.6g %.6g 0 %.6g" $tmax $window $tmax] {} [list tran_step [expr {2 * $steps_per_window}]]]
        dict lappend point alters "Vfixture dc=[osib::g $vfixture]" \
            "@Vedge\[pulse\] = \[ [osib::g $v1] [osib::g $v2] [osib::g $edge_delay] [osib::g $edge] [osib::g $edge] 1 2 \]"
        set meas [expr {$sense eq "rise" ? "rise=1" : "fall=1"}]
        dict set point post [list \
            "wrdata vt@.txt v($node)" \
            "meas tran osib_p@_vstart find v($node) at=0" \
            "meas tran osib_p@_vend find v($node) at=[format %.6g $window]" \
            "let osib_low@ = osib_p@_vstart + 0.2 * (osib_p@_vend - osib_p@_vstart)" \
            "let osib_high@ = osib_p@_vstart + 0.8 * (osib_p@_vend - osib_p@_vstart)" \
            "meas tran osib_p@_t20 when v($node)=\$&osib_low@ $meas" \
            "meas tran osib_p@_t80 when v($node)=\$&osib_high@ $meas"]
        lappend points $point
    }
    set chunk [chunk $setup vt vt.sp [dict create rfixture [osib::g $rfixture] data [osib::deck::node [dict get $pad data_pin]] vccd [osib::g $vccd]] $points [list [dict get $pad data_pin]]]
    if {$scale != 1} {
        dict set chunk label "[dict get $chunk label].x$scale"
    }
    return $chunk
}

# RESULTS
proc osib::bench::file_in {entry name} {
    file join [dict get $entry folder] $name
}

proc osib::bench::modes_result {setup entry} {
    set pad [dict get $setup pad]
    set vddio [dict get $setup vddio]
    set figures [dict get $entry figures]
    set rows {}
    set wrong {}
    set index 0
    dict for {name config} [dict get $pad configs] {
        foreach bit {0 1} {
            set v [dict get $figures osib_mode$index]
            set want [expr {$bit ? "high" : "low"}]
            if {$want ni [dict get $config drives]} {
                set want float
            }
            set seen [expr {$v < 0.1 * $vddio ? "low" : $v > 0.9 * $vddio ? "high" : abs($v - $vddio / 2) < 0.05 * $vddio ? "float" : "between"}]
            lappend rows [list $name $bit $v $want $seen]
            if {$seen ne $want} {
                lappend wrong $name
            }
            incr index
        }
    }
    list $rows [lsort -unique $wrong]
}

proc osib::bench::iv_result {setup entry} {
    set states [concat highz [dict get $setup config drives]]
    set sweeps [dict create]
    set index 0
    foreach state $states {
        lassign [osib::ngspice::read_columns [file_in $entry iv$index.txt] 2] vs currents
        if {$index == 0} {
            set axis $vs
        } elseif {$vs ne $axis} {
            osib::fail "the $state sweep has other voltages than the high-Z sweep"
        }
        # i(Vsweep) flows out of the pad; IBIS counts current into the pin
        dict set sweeps $state [lmap i $currents {expr {-$i}}]
        incr index
    }
    list $axis $sweeps
}

proc osib::bench::ccomp_result {setup entry} {
    variable vac
    set rows {}
    set index 0
    foreach bias [ac_biases $setup] {
        lassign [osib::ngspice::read_columns [file_in $entry ac$index.txt] 3] frequencies reals imags
        lappend rows [dict merge [osib::measure::ccomp $frequencies [lmap x $reals {expr {-$x}}] [lmap x $imags {expr {-$x}}] $vac] [dict create bias $bias]]
        incr index
    }
    set biases [lmap row $rows {dict get $row bias}]
    set values [lmap row $rows {dict get $row value}]
    dict create value [dict get [lindex $rows end] value] spread [dict get [lindex $rows end] spread] \
        count [dict get [lindex $rows end] count] bias [dict get [lindex $rows end] bias] rows $rows \
        mean [osib::measure::mean_over $biases $values] \
        low [tcl::mathfunc::min {*}$values] high [tcl::mathfunc::max {*}$values]
}

proc osib::bench::charge_result {entry} {
    lassign [osib::ngspice::read_columns [file_in $entry charge0.txt] 4] ts vs times currents
    if {$times ne $ts} {
        osib::fail "charge0.txt has two time columns that differ"
    }
    osib::measure::charge_capacitance $ts $vs [lmap i $currents {expr {-$i}}]
}

proc osib::bench::vt_result {entry names} {
    set waves [dict create]
    set index 0
    foreach name $names {
        set columns [osib::ngspice::read_columns [file_in $entry vt$index.txt] 2]
        dict set waves $name [list {*}$columns [dict filter [dict get $entry figures] key osib_p${index}_*]]
        incr index
    }
    return $waves
}

# A V-T point is complete when its edge crosses 20, 50 and 80% of the
# swing and the last fifth of the window stays within 1% of it.
proc osib::bench::vt_complete {wave} {
    variable settle_share
    lassign $wave ts vs
    set start [lindex $vs 0]
    set end [lindex $vs end]
    set sense [expr {$end > $start ? "rise" : "fall"}]
    if {abs($end - $start) < 1e-3} {
        return 0
    }
    foreach share {0.2 0.5 0.8} {
        if {[catch {osib::measure::crossing $ts $vs [expr {$start + $share * ($end - $start)}] $sense}]} {
            return 0
        }
    }
    osib::measure::settled $ts $vs [expr {$end - $start}] $settle_share
}

proc osib::bench::ramp_check {wave} {
    lassign $wave ts vs
    set ramp [osib::measure::ramp $ts $vs]
    set meas [lindex $wave 2]
    set index ""
    foreach name [dict keys $meas] {
        regexp {^osib_p(\d+)_} $name -> index
    }
    foreach part {vstart vend t20 t80} {
        if {![dict exists $meas osib_p${index}_$part]} {
            osib::fail "ngspice printed no .meas $part for the edge"
        }
        set $part [dict get $meas osib_p${index}_$part]
    }
    set meas_dv [expr {0.6 * abs($vend - $vstart)}]
    set meas_dt [expr {$t80 - $t20}]
    set dv_error [expr {abs([dict get $ramp dv] - $meas_dv) / $meas_dv}]
    set dt_error [expr {abs([dict get $ramp dt] - $meas_dt) / $meas_dt}]
    dict merge $ramp [dict create meas_dv $meas_dv meas_dt $meas_dt dv_error $dv_error dt_error $dt_error]
}

# RUN
proc osib::bench::run {setup} {
    set pad [dict get $setup pad]
    set config [dict get $setup config]
    set chunks [list [modes_chunk $setup] [iv_chunk $setup] [ac_chunk $setup] [charge_chunk $setup]]
    set driven [expr {[llength [dict get $config drives]] == 2}]
    if {!$driven} {
        osib::fail "the bench covers push-pull configurations; [dict get $setup mode] is not one"
    }
    lappend chunks [vt_chunk $setup [vt_names] 1]

    set cost [osib::session::total_cost $chunks]
    set started [clock milliseconds]
    set entries [osib::session::run $chunks [dict get $setup jobs]]
    lassign $entries modes_entry iv_entry ac_entry charge_entry vt_entry

    # V-T windows: one retry at twice the window
    set names [vt_names]
    set waves [vt_result $vt_entry $names]
    set short {}
    foreach name $names {
        if {![vt_complete [dict get $waves $name]]} {
            lappend short $name
        }
    }
    set retried {}
    if {[llength $short]} {
        set retry [vt_chunk $setup $short 2]
        set cost [expr {$cost + [osib::session::cost $retry]}]
        set retry_entry [lindex [osib::session::run [list $retry] [dict get $setup jobs]] 0]
        lappend entries $retry_entry
        set again [vt_result $retry_entry $short]
        foreach name $short {
            if {![vt_complete [dict get $again $name]]} {
                osib::fail "V-T $name did not cross 20, 50 and 80% and settle within twice its window (deck [file join [dict get $retry_entry folder] deck.sp])"
            }
            dict set waves $name [dict get $again $name]
        }
        set retried $short
    }
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    set hits [llength [lsearch -all -index 1 [lmap e $entries {list x [dict get $e hit]}] 1]]

    # MODES
    lassign [modes_result $setup $modes_entry] mode_rows wrong
    if {[dict get $setup mode] in $wrong} {
        osib::fail "the modes bench does not confirm the pins of [dict get $setup mode]"
    }

    # I-V
    set vddio [dict get $setup vddio]
    lassign [iv_result $setup $iv_entry] axis sweeps
    set tables [osib::measure::ibis_tables $axis $sweeps $vddio]
    lassign [osib::measure::summed_check $tables $axis $sweeps $vddio [list [expr {-$vddio}] 0.0 $vddio [expr {2 * $vddio}]]] sum_worst sum_rows

    # C_COMP
    set ccomp [ccomp_result $setup $ac_entry]
    set charge [charge_result $charge_entry]
    set ccomp_error [expr {100.0 * abs([dict get $ccomp value] - $charge) / $charge}]

    # V-T LEVELS
    variable rfixture
    set level_rows {}
    set level_shares {}
    foreach name $names {
        lassign [split $name _] sense fixture
        set vfixture [expr {$fixture eq "gnd" ? 0.0 : $vddio}]
        set low [osib::measure::steady_level $tables low $vddio $vfixture $rfixture]
        set high [osib::measure::steady_level $tables high $vddio $vfixture $rfixture]
        lassign [expr {$sense eq "rise" ? [list $low $high] : [list $high $low]}] want_start want_end
        lassign [dict get $waves $name] ts vs
        set bound [osib::measure::level_bound [expr {$want_end - $want_start}]]
        set start_error [expr {[lindex $vs 0] - $want_start}]
        set end_error [expr {[lindex $vs end] - $want_end}]
        lappend level_shares [expr {abs($start_error) / $bound}] [expr {abs($end_error) / $bound}]
        lappend level_rows [list $name [lindex $vs 0] $want_start [lindex $vs end] $want_end $bound]
    }

    # RAMP
    set ramps [dict create]
    foreach name $names {
        dict set ramps $name [ramp_check [dict get $waves $name]]
    }

    dict create setup $setup cost $cost seconds $seconds sessions [llength $entries] hits $hits retried $retried \
        mode_rows $mode_rows wrong $wrong axis $axis sweeps $sweeps tables $tables \
        sum_worst $sum_worst sum_rows $sum_rows ccomp $ccomp charge $charge ccomp_error $ccomp_error \
        level_rows $level_rows level_worst [osib::measure::worst $level_shares] ramps $ramps
}
