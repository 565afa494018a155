namespace eval osib::report {}

proc osib::report::pf {farads} {
    format %.4f [expr {$farads * 1e12}]
}

# Report for a person, then the figures as name = value lines
proc osib::report::bench {result} {
    set setup [dict get $result setup]
    set pad [dict get $setup pad]
    set corner [dict get $setup corner]
    set vddio [dict get $setup vddio]
    set lines {}
    lappend lines "osib bench [dict get $pad name] [dict get $setup mode] at [dict get $corner name], VDDIO [osib::g $vddio] V, VCCD [osib::g [dict get $setup vccd]] V, [osib::g [dict get $setup temp]] C"
    if {[dict get $setup temp] < -40 || [dict get $setup temp] > 125} {
        lappend lines "  temperature outside -40 to 125 C: extrapolated"
    }
    lappend lines "  netlist: [dict get $setup netlist] (the kit's schematic netlist with stand-ins, no layout parasitics)"
    if {[dict get $setup header] ne ""} {
        lappend lines "  models: [dict get $setup header]"
    } else {
        lappend lines "  models: [dict get $setup models], section [dict get $corner process]"
    }
    foreach line [dict get $setup substitutions] {
        lappend lines "  substituted: $line"
    }
    lappend lines "  sessions: [dict get $result sessions], [dict get $result hits] from the cache, estimated cost [format %.0f [dict get $result cost]] core-s, [format %.1f [dict get $result seconds]] s"
    if {[llength [dict get $result retried]]} {
        lappend lines "  V-T rerun at twice the window: [join [dict get $result retried] {, }]"
    }

    lappend lines "" "Drive modes (pad through 10 kohm to VDDIO/2)"
    foreach row [dict get $result mode_rows] {
        lassign $row name bit v want seen
        lappend lines [format "  %-12s OUT %d  %7.3f V  expected %-5s seen %s" $name $bit $v $want $seen]
    }

    lappend lines "" "I-V sweep: [llength [dict get $result axis]] points from [osib::g [lindex [dict get $result axis] 0]] to [osib::g [lindex [dict get $result axis] end]] V"
    lappend lines "  clamps split by range at VDDIO; pullup and POWER_clamp referred to VDDIO"
    lappend lines "  tables summed against the transistor sweep (bound 5% or 1 uA):"
    foreach row [dict get $result sum_rows] {
        lassign $row state v want got share
        lappend lines [format "    %-6s %7.3f V  sweep %12.5e A  tables %12.5e A  %.3f of bound" $state $v $want $got $share]
    }

    set ccomp [dict get $result ccomp]
    lappend lines "" "C_comp"
    lappend lines "  AC, driver off, Im(I)/(2 pi f Vac) at [llength [dict get $ccomp rows]] biases from 0 to VDDIO:"
    foreach row [dict get $ccomp rows] {
        lappend lines [format "    %6.3f V  %s pF over %d frequencies, spread %.2f%%" [dict get $row bias] [pf [dict get $row value]] [dict get $row count] [expr {100 * [dict get $row spread]}]]
    }
    lappend lines "  over the swing: mean [pf [dict get $ccomp mean]] pF, least [pf [dict get $ccomp low]], greatest [pf [dict get $ccomp high]]"
    lappend lines "  C_comp with the pad parked at VDDIO ([osib::g [dict get $ccomp bias]] V): [pf [dict get $ccomp value]] pF, spread over [dict get $ccomp count] frequencies [format %.2f [expr {100 * [dict get $ccomp spread]}]]%"
    lappend lines "  charge of a 0.2 V step about VDDIO in a transient run, less the DC current: [pf [dict get $result charge]] pF"
    lappend lines "  difference [format %.2f [dict get $result ccomp_error]]% (bound 5%)"

    lappend lines "" "V-T into 50 ohm (levels against the I-V tables and the fixture)"
    foreach row [dict get $result level_rows] {
        lassign $row name start want_start end want_end bound
        lappend lines [format "  %-9s start %7.4f V (tables %7.4f)  end %7.4f V (tables %7.4f)  bound %.4f V" $name $start $want_start $end $want_end $bound]
    }

    lappend lines "" "Ramp, 20 to 80% of the waveform's own swing (IBIS \[Ramp\] uses rise_gnd and fall_vdd)"
    dict for {name ramp} [dict get $result ramps] {
        lappend lines [format "  %-9s dV %.4f V  dt %.4f ns  (.meas dV %.4f V dt %.4f ns)" $name [dict get $ramp dv] [expr {1e9 * [dict get $ramp dt]}] [dict get $ramp meas_dv] [expr {1e9 * [dict get $ramp meas_dt]}]]
    }

    # FIGURES
    set ramps [dict get $result ramps]
    set ramp_worst [osib::measure::worst [concat {*}[lmap {name ramp} $ramps {list [dict get $ramp dv_error] [dict get $ramp dt_error]}]]]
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
        vt_level_worst_share [dict get $result level_worst] \
        ramp_rise_dv [dict get $ramps rise_gnd dv] \
        ramp_rise_dt_ns [expr {1e9 * [dict get $ramps rise_gnd dt]}] \
        ramp_fall_dv [dict get $ramps fall_vdd dv] \
        ramp_fall_dt_ns [expr {1e9 * [dict get $ramps fall_vdd dt]}] \
        ramp_meas_worst_pct [expr {100 * $ramp_worst}] \
        sessions_from_cache [dict get $result hits] \
        sessions [dict get $result sessions]]
    foreach row [dict get $result level_rows] {
        lassign $row name start want_start end want_end
        lappend figures vt_${name}_start_error_mv [expr {1e3 * ($start - $want_start)}] vt_${name}_end_error_mv [expr {1e3 * ($end - $want_end)}]
    }
    lappend lines ""
    foreach {name value} $figures {
        lappend lines "$name = [osib::g $value]"
    }
    join $lines \n
}
