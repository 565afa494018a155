namespace eval osib::bench {
    variable iv_points 100
    variable threshold_ramp 400e-6      ;# each side of the triangle, 8.25 mV/us at 3.3 V
    variable threshold_hold 2e-6
    variable threshold_steps 1000
    variable ac_sweep {5 1e6 1e8}
    variable ac_biases 17
    variable vac 1.0
    variable charge_ramp {1e-9 1e-9 30e-9}
    variable charge_step 0.2
    variable charge_intervals 50       ;# breakpoints per ramp of the charge and swing runs
    variable charge_after 2e-9         ;# fine region beyond the end of each ramp
    variable charge_steps 300          ;# largest step of a charge or swing run outside its regions, as a share of its window
    variable rfixture 50.0
    variable opendrain_rfixture 500.0   ;# second Open_drain fixture and the reference pull-up
    variable steps_per_window 500      ;# largest step of a V-T run outside its fine region, as a share of its window
    variable locate_steps 100          ;# largest step of the run that finds each edge
    variable region_intervals 8       ;# breakpoints per 20 to 80% time in the fine region
    variable region_after 2.0          ;# fine region beyond the 80% crossing, in 20 to 80% times
    variable grid_limit 400            ;# breakpoint intervals of a fine region at most
    variable step_refinement 10        ;# the finer run of the step check
    variable edge 100e-12
    variable edge_delay 1e-9
    variable settle_share 0.01
    variable rmid 10e3
    variable fine_abstol 1e-12          ;# ngspice's own, for the iv and thresholds benches
}

# SETUP
proc osib::bench::common_options {} {
    dict create corner tt vddio "" temp "" kit sky130 jobs "" header "" netlist extracted
}

# OPTION CHECKS
# Everything that an option can get wrong is refused here, before a
# netlist is written or a simulator starts.
proc osib::bench::checked {pad_name options} {
    set kit [osib::kit::load [dict get $options kit]]
    set pad [osib::pad::load $pad_name]
    set corner [osib::kit::corner $kit [dict get $options corner]]

    set vddio [expr {[dict get $corner vddio]}]
    if {[dict get $options vddio] ne ""} {
        set vddio [osib::kit::rated $kit vddio [dict get $options vddio] -vddio]
    }
    set temp [expr {[dict get $corner temp]}]
    if {[dict get $options temp] ne ""} {
        set temp [osib::kit::rated $kit temp [dict get $options temp] -temp]
    }
    set jobs [dict get $options jobs]
    if {$jobs ne "" && (![string is integer -strict $jobs] || $jobs < 1 || $jobs > 1024)} {
        osib::fail "-jobs must be a count from 1 to 1024: '$jobs'"
    }

    models_file $kit
    set header [dict get $options header]
    set choice [dict get $options netlist]
    if {$header ne ""} {
        spice_file $header -header model
    }
    if {$choice ni {schematic extracted}} {
        if {$header eq ""} {
            osib::fail "-netlist is schematic or extracted, or a file given with -header"
        }
        spice_file $choice -netlist [dict get $pad subckt]
    }
    dict create kit $kit pad $pad corner $corner vddio $vddio temp $temp jobs $jobs
}

# The min and max columns load the kit's own models file even where a
# header is given
proc osib::bench::models_file {kit} {
    set models [dict get $kit models]
    if {![file isfile $models] || ![file readable $models]} {
        osib::fail "the kit's models file [osib::shown_path $models] does not exist or cannot be read"
    }
    return $models
}

# A -header file must hold a model section and a -netlist file the pad's
# subcircuit, in the file or in the one file that it includes. Every file
# that a header includes or loads must exist.
proc osib::bench::spice_file {file option holds} {
    if {![file isfile $file] || ![file readable $file]} {
        osib::fail "$option $file does not exist or cannot be read"
    }
    set text [osib::read_file $file]
    if {[string trim $text] eq ""} {
        osib::fail "$option $file is empty"
    }
    if {$holds eq "model"} {
        set loads [regexp -all -inline -line -nocase {^\s*\.(?:include|inc|lib)\s+"?([^"\s]+)"?} $text]
        set models [regexp -all -line -nocase {^\s*\.model\s} $text]
        if {![llength $loads] && !$models} {
            osib::fail "$option $file holds no model section (.lib, .include or .model)"
        }
        foreach {- loaded} $loads {
            if {[file pathtype $loaded] eq "relative"} {
                set loaded [file join [file dirname $file] $loaded]
            }
            if {![file isfile $loaded]} {
                osib::fail "$option $file loads [osib::shown_path $loaded], which does not exist"
            }
        }
        return
    }
    set included [osib::kit::netlist_file $file]
    if {$included ne $file && ![file isfile $included]} {
        osib::fail "$option $file includes [osib::shown_path $included], which does not exist"
    }
    set pattern "^\\s*\\.subckt\\s+[string tolower $holds]\\s"
    if {![regexp -line -nocase $pattern [osib::read_file $included]]} {
        osib::fail "$option $file holds no subcircuit $holds"
    }
}

# Everything that the configurations of one pad share. A caller that has
# checked the options already passes what checked returned.
proc osib::bench::base {pad_name options {checked ""}} {
    variable iv_points
    if {$checked eq ""} {
        set checked [checked $pad_name $options]
    }
    dict with checked {}

    lassign [netlist $kit $pad [dict get $options netlist] [dict get $options header]] netlist netlist_name substitutions
    osib::start::check_node $pad $netlist $netlist_name
    if {$jobs eq ""} {
        set jobs [osib::session::default_jobs $netlist_name]
    }
    dict create kit $kit pad $pad corner $corner column typ \
        vddio $vddio vccd [dict get $corner vccd] temp $temp jobs $jobs \
        header [dict get $options header] netlist $netlist netlist_name $netlist_name \
        abstol [osib::kit::deck_abstol [list [dict get $options header] $netlist]] \
        models [dict get $kit models] substitutions $substitutions \
        shared [osib::measure::shared_axis [list $vddio] $iv_points]
}

# IBIS COLUMNS
# One base per column, typ first. min and max load the kit's own .lib
# section of their process, because a header given with -header (signoff's)
# holds the typ corner only. Every column sweeps on the axis that the
# columns share.
proc osib::bench::columns {base names} {
    variable iv_points
    column_names $names $base
    set typ [dict merge [dict get $base corner] [dict create vddio [dict get $base vddio] temp [dict get $base temp]]]
    set points [dict create typ $typ]
    if {[llength $names] > 1} {
        set points [osib::kit::columns [dict get $base kit] $typ]
    }
    set bases {}
    foreach name $names {
        if {![dict exists $points $name]} {
            osib::fail "unknown IBIS column '$name' (known: typ, min, max)"
        }
        set point [dict get $points $name]
        set column $base
        if {$name ne "typ"} {
            set column [dict merge $base [dict create column $name header "" corner $point \
                vddio [dict get $point vddio] vccd [dict get $point vccd] temp [dict get $point temp] \
                abstol [osib::kit::deck_abstol [list [dict get $base netlist]]]]]
        }
        lappend bases $column
    }
    set shared [osib::measure::shared_axis [lmap column $bases {dict get $column vddio}] $iv_points]
    lmap column $bases {dict set column shared $shared}
}

# Column names, and the min and max points of the nominal VDDIO, checked
# before any netlist is written
proc osib::bench::column_names {names checked} {
    if {[lindex $names 0] ne "typ" || [llength [lsort -unique $names]] != [llength $names]} {
        osib::fail "the IBIS columns are typ, then any of min and max, each once (not '[join $names ,]')"
    }
    foreach name $names {
        if {$name ni {typ min max}} {
            osib::fail "unknown IBIS column '$name' (known: typ, min, max)"
        }
    }
    if {[llength $names] > 1} {
        osib::kit::columns [dict get $checked kit] [dict merge [dict get $checked corner] [dict create vddio [dict get $checked vddio]]]
    }
}

# -netlist is schematic or extracted, or a file that goes with -header as
# signoff gives them. A file is named by the netlist that it is.
proc osib::bench::netlist {kit pad choice header} {
    set subckt [dict get $pad subckt]
    switch -- $choice {
        schematic {
            lassign [osib::kit::prepare_netlist $kit $subckt] file substitutions
            set name schematic
        }
        extracted {
            lassign [osib::kit::extracted_netlist $kit $pad] file substitutions
            set name extracted
        }
        default {
            if {$header eq ""} {
                osib::fail "-netlist is schematic or extracted, or a file given with -header"
            }
            set file [file normalize $choice]
            set name [osib::kit::netlist_name $file $subckt]
            set substitutions [osib::kit::listed_substitutions $file]
        }
    }
    foreach needed [list $header $file] {
        if {$needed ne "" && ![file readable $needed]} {
            osib::fail "cannot read $needed"
        }
    }
    list [file normalize $file] $name $substitutions
}

proc osib::bench::configure {base mode} {
    dict merge $base [dict create mode $mode config [osib::pad::config [dict get $base pad] $mode]]
}

proc osib::bench::setup {pad_name argv} {
    set options [osib::options $argv [dict merge [common_options] {mode strong}]]
    dict merge [configure [base $pad_name $options] [dict get $options mode]] [dict create charge_check 1]
}

proc osib::bench::model_type {setup} {
    dict get $setup config model_type
}

# Logic levels of every control pin in a driver state
proc osib::bench::levels {setup state} {
    set pad [dict get $setup pad]
    set levels [dict merge [dict get $pad hold] [dict get $setup config pins]]
    switch $state {
        highz {
            if {[dict get $pad enable_pin] ne ""} {
                dict set levels [dict get $pad enable_pin] 1
            }
        }
        low   {dict set levels [dict get $pad data_pin] 0}
        high  {dict set levels [dict get $pad data_pin] 1}
        keep  {}
        default {osib::fail "unknown driver state $state"}
    }
    return $levels
}

# Node of a pad pin in the decks: pins left open get a node of their own
proc osib::bench::pin_node {pad pin} {
    if {$pin in [dict get $pad open]} {
        return open_[osib::deck::node $pin]
    }
    osib::deck::node $pin
}

# The extracted netlist sets abstol to 100 pA for its transients. The iv
# sweep reads high-Z currents of some 100 pA, and at 100 pA the input
# buffer's trip point moved by up to 8 mV (run AB of the Measurement method notes), so
# these two benches set 1 pA again at every point, after any reset.
proc osib::bench::fine_tolerance {point} {
    variable fine_abstol
    dict set point options abstol [osib::g $fine_abstol]
    dict set point abstol $fine_abstol
}

proc osib::bench::point {setup levels analysis post cost} {
    set point [dict create vddio [dict get $setup vddio] vccd [dict get $setup vccd] temp [dict get $setup temp] params {} \
        options {} abstol [dict get $setup abstol]]
    dict set point alters [osib::deck::pin_alters [dict get $setup pad] $levels $point]
    dict set point analysis $analysis
    dict set point post $post
    dict set point cost $cost
    return $point
}

# Every transient and AC run of the extracted netlist is solved with KLU,
# which takes the same time points and iterations as Sparse 1.3 at about
# half the CPU time now that the netlist carries the 100 pA abstol. The DC
# sweeps stay on Sparse 1.3, because under KLU they slowed and their high-Z
# currents moved by up to 10 nA, and so does the thresholds ramp, which runs
# at 1 pA and under KLU stopped with "timestep too small" in the RC filter
# of xres4v2 at ff. On the schematic netlist KLU put the AC bench into
# another operating point (C_comp 7% off the charge), so the schematic stays
# on Sparse throughout.
proc osib::bench::solver {setup} {
    if {[dict get $setup netlist_name] ne "extracted"} {
        return ""
    }
    return "* SOLVER\n.option klu"
}

proc osib::bench::chunk {setup bench body fields points own {prelude {}}} {
    set pad [dict get $setup pad]
    set label "[dict get $pad name].[dict get $setup corner name].[dict get $setup mode].$bench"
    set text [osib::deck::header $pad [dict get $setup corner] $bench $setup $own]
    append text [osib::deck::fill $body [dict merge [dict create pad [osib::deck::node [dict get $pad pad_pin]] solver [solver $setup] \
        input_state [osib::start::deck_text [osib::start::node_name $pad [dict get $setup netlist_name]]]] $fields]]
    append text \n [osib::deck::control $points $prelude] \n
    foreach point $points {
        if {[string match "tran *" [dict get $point analysis]] && ![dict exists $point start]} {
            osib::fail "$label: a transient point without a start state"
        }
    }
    set chunks [osib::session::chunks $label $points [osib::session::rate_key [dict get $pad name] [dict get $setup netlist_name]] [dict get $setup corner process]]
    if {[llength $chunks] != 1} {
        osib::fail "$label holds [llength $points] points, more than one chunk on the [dict get $setup netlist_name] netlist"
    }
    return [dict merge [lindex $chunks 0] [dict create deck $text]]
}

# CHUNKS
# The modes deck is the same for every configuration of a pad, so the
# session runs it once however many configurations ask for it.
proc osib::bench::modes_chunk {setup} {
    variable rmid
    set pad [dict get $setup pad]
    set vddio [dict get $setup vddio]
    set node [osib::deck::node [dict get $pad pad_pin]]
    set points {}
    set index 0
    foreach {levels bit} [mode_points $pad] {
        lappend points [point $setup $levels op [list "let vpad$index = v($node)" "echo osib_mode$index = \$&vpad$index"] {op_point 1}]
        incr index
    }
    set chunk [chunk $setup modes modes.sp [dict create rmid $rmid vmid [osib::g [expr {$vddio / 2}]]] $points {}]
    dict set chunk label "[dict get $pad name].[dict get $setup corner name].modes"
    return $chunk
}

# Control levels and OUT bit of each modes point, OUT at 0 and 1 where
# the pad has a driver
proc osib::bench::mode_points {pad} {
    set data [dict get $pad data_pin]
    set result {}
    dict for {name config} [dict get $pad configs] {
        set levels [dict merge [dict get $pad hold] [dict get $config pins]]
        if {$data eq ""} {
            lappend result $levels -
        } else {
            foreach bit {0 1} {
                lappend result [dict merge $levels [dict create $data $bit]] $bit
            }
        }
    }
    return $result
}

proc osib::bench::sweep {setup} {
    osib::measure::column_sweep [dict get $setup shared] [dict get $setup vddio]
}

proc osib::bench::iv_states {setup} {
    concat highz [dict get $setup config drives]
}

proc osib::bench::iv_chunk {setup} {
    set sweep [sweep $setup]
    set points {}
    foreach state [iv_states $setup] {
        lappend points [fine_tolerance [point $setup [levels $setup $state] \
            [format "dc Vsweep %.12g %.12g %.12g" [dict get $sweep start] [dict get $sweep stop] [dict get $sweep step]] \
            {"wrdata iv@.txt i(Vsweep)"} [list dc_point [dict get $sweep count]]]]
    }
    chunk $setup iv iv.sp {} $points {} [dc_continuation]
}

# In the kit's HSPICE mode (ngbehavior=hsa) ngspice runs a whole operating
# point, from the junction guess through gmin and source stepping, at every
# point of a .dc sweep. Once the netlist is read, the mode is set back to
# plain ngspice, which starts each point from the one before and steps only
# where Newton fails. The models and the netlist are parsed before the
# switch, so every device is the same. Sourcing a script is what makes
# ngspice read the mode again.
proc osib::bench::dc_continuation {} {
    list "set ngbehavior=a" "echo *ng_script > compat.ng" "source compat.ng"
}

# Input trip points: PAD ramped slowly from 0 to VDDIO and back, the
# buffer's output observed. An upward DC sweep loses the low state of both
# pads' input stages and reports the falling trip point for both, so the
# ramp is a transient. At 8.25 mV/us it is slow enough that the RC filter
# of xres4v2 lags by about 1 mV.
proc osib::bench::threshold_times {} {
    variable threshold_ramp
    variable threshold_hold
    set rise_start $threshold_hold
    set rise_stop [expr {$rise_start + $threshold_ramp}]
    set fall_start [expr {$rise_stop + $threshold_hold}]
    set fall_stop [expr {$fall_start + $threshold_ramp}]
    dict create rise_start $rise_start rise_stop $rise_stop fall_start $fall_start fall_stop $fall_stop \
        stop [expr {$fall_stop + $threshold_hold}]
}

proc osib::bench::thresholds_chunk {setup} {
    variable threshold_steps
    set pad [dict get $setup pad]
    set node [pin_node $pad [dict get $pad input_pin]]
    set times [threshold_times]
    set stop [dict get $times stop]
    set tmax [expr {$stop / $threshold_steps}]
    set fields [dict create top [osib::g [dict get $setup vddio]]]
    dict for {name value} $times {
        dict set fields $name [osib::g $value]
    }
    set point [fine_tolerance [point $setup [levels $setup keep] [format "tran %.6g %.6g 0 %.6g" $tmax $stop $tmax] \
        [list "wrdata thresholds@.txt v([osib::deck::node [dict get $pad pad_pin]]) v($node)"] [list tran_step [expr {2 * $threshold_steps}] op_point 1]]]
    set point [osib::start::apply $point $pad [osib::start::state 0.0 low [dict get $setup vddio]] [dict get $times rise_start]]
    chunk $setup thresholds thresholds.sp $fields [list $point] {}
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

# CHARGE RUNS
# The charge and swing runs hold their step on the ramps of PAD as the V-T
# fine runs hold it on the edge: a PWL source on a node of its own has a
# corner every ramp over charge_intervals, from the start of each ramp to
# charge_after beyond its end, and each corner is a breakpoint. Outside the
# regions PAD is still. The step check's run (refine 10) has the corners
# and the largest step ten times closer.
proc osib::bench::ramp_grid {regions spacing} {
    set points {0 0}
    set level 0.0
    foreach {start stop} $regions {
        set count [expr {int(round(($stop - $start) / $spacing))}]
        for {set k 0} {$k <= $count} {incr k} {
            set level [expr {$level > 0 ? 0.0 : 0.001}]
            lappend points [format %.12g [expr {$start + $k * $spacing}]] [osib::g $level]
        }
    }
    set lines {}
    for {set k 0} {$k < [llength $points]} {incr k 16} {
        lappend lines [join [lrange $points $k [expr {$k + 15}]]]
    }
    return "pwl([join $lines "\n+ "])"
}

proc osib::bench::ramp_regions {ramps} {
    variable charge_after
    concat {*}[lmap {start stop} $ramps {list $start [expr {$stop + $charge_after}]}]
}

# Counted steps of a charge or swing run: two a breakpoint, as a V-T
# region takes, and two a largest step outside
proc osib::bench::ramp_steps {regions spacing window tmax} {
    set corners 0
    foreach {start stop} $regions {
        incr corners [expr {int(round(($stop - $start) / $spacing)) + 1}]
    }
    expr {2 * $corners + int(ceil(2 * $window / $tmax))}
}

# A full swing costs some three times a 0.2 V step for each counted step,
# and a step check's run about twice either, so each has a rate of its own
proc osib::bench::ramp_unit {kind refine} {
    expr {$refine == 1 ? "${kind}_tran" : "ramp_check"}
}

proc osib::bench::ramp_spacing {rise refine} {
    variable charge_intervals
    expr {$rise / ($charge_intervals * $refine)}
}

proc osib::bench::charge_chunk {setup {refine 1}} {
    variable charge_ramp
    variable charge_step
    variable charge_steps
    lassign $charge_ramp start rise window
    set vddio [dict get $setup vddio]
    set node [osib::deck::node [dict get $setup pad pad_pin]]
    set regions [ramp_regions [list $start [expr {$start + $rise}]]]
    set spacing [ramp_spacing $rise $refine]
    set fields [dict create bias [osib::g [expr {$vddio - $charge_step / 2}]] top [osib::g [expr {$vddio + $charge_step / 2}]] \
        start [osib::g $start] stop [osib::g [expr {$start + $rise}]] grid [ramp_grid $regions $spacing]]
    set tmax [expr {$window / ($charge_steps * $refine)}]
    set point [point $setup [levels $setup highz] [format "tran %.6g %.6g 0 %.6g" $tmax $window $tmax] [list "wrdata charge@.txt v($node) i(Vsweep)"] \
        [list [ramp_unit charge $refine] [ramp_steps $regions $spacing $window $tmax] op_point 1]]
    set level [expr {$vddio - $charge_step / 2}]
    set point [osib::start::apply $point [dict get $setup pad] [osib::start::state $level low $vddio [setup_trips $setup]] $start]
    set chunk [chunk $setup charge charge.sp $fields [list $point] {}]
    if {$refine != 1} {
        dict set chunk label "[dict get $chunk label].step"
    }
    return $chunk
}

# START STATES
# The trip points of a column come from the thresholds run of the pad's
# Input configuration at that column, which the session runs once for
# every configuration that asks for it.
proc osib::bench::trip_setup {setup} {
    configure $setup [osib::pad::input_mode [dict get $setup pad]]
}

proc osib::bench::setup_trips {setup} {
    if {![dict exists $setup trips]} {
        osib::fail "[dict get $setup mode] at [dict get $setup corner name] has no trip points for its start states yet"
    }
    dict get $setup trips
}

proc osib::bench::wave_start {setup name} {
    if {![dict exists $setup starts $name]} {
        osib::fail "[dict get $setup mode] at [dict get $setup corner name] has no start state for the V-T wave $name"
    }
    dict get $setup starts $name
}

# The setup with its trip points and the start of each V-T wave. Before a
# rising edge the driver sat low, which it reached from high, and before a
# falling edge it sat high, reached from low. The start level is the one
# that the I-V tables and the fixture give.
proc osib::bench::with_starts {setup entries} {
    set role [expr {[dict exists $entries thresholds] ? "thresholds" : "trips"}]
    set result [thresholds_result [trip_setup $setup] [dict get $entries $role]]
    set levels [dict create]
    if {[model_type $setup] in {3-state Open_drain}} {
        lassign [iv_result $setup [dict get $entries iv]] axis sweeps
        set tables [osib::measure::ibis_tables [dict get $setup shared] [sweep $setup] $axis $sweeps [dict get $setup vddio]]
        foreach wave [vt_waves $setup] {
            dict set levels [dict get $wave name] [lindex [steady_levels $setup $tables $wave] 0]
        }
    }
    starts_from $setup [dict create rising [dict get $result rising] falling [dict get $result falling]] $levels
}

# The setup with trip points and the start of each V-T wave from its level
proc osib::bench::starts_from {setup trips levels} {
    set vddio [dict get $setup vddio]
    set starts [dict create]
    if {[model_type $setup] in {3-state Open_drain}} {
        foreach wave [vt_waves $setup] {
            set level [dict get $levels [dict get $wave name]]
            set approach [expr {[dict get $wave sense] eq "rise" ? "high" : "low"}]
            dict set starts [dict get $wave name] [dict create level $level approach $approach \
                state [osib::start::state $level $approach $vddio $trips] \
                margin [osib::start::margin $level $approach $vddio $trips] \
                inside [expr {$level > [dict get $trips falling] && $level < [dict get $trips rising]}]]
        }
    }
    dict merge $setup [dict create trips $trips starts $starts]
}

# V-T WAVEFORMS
# A push-pull driver is taken into 50 ohm to GND and to VDDIO. An
# open-drain driver holds PAD at 0 V in both states into a fixture to
# GND, so both of its pairs use a fixture to VDDIO, at 50 ohm and at the
# second resistance.
proc osib::bench::vt_waves {setup} {
    variable rfixture
    variable opendrain_rfixture
    switch [model_type $setup] {
        3-state {
            set pairs [list gnd $rfixture vdd $rfixture]
        }
        Open_drain {
            set pairs [list vdd $rfixture vdd $opendrain_rfixture]
        }
        default {
            osib::fail "[dict get $setup mode] has no driver, so it has no V-T waveforms"
        }
    }
    set waves {}
    foreach sense {rise fall} {
        foreach {fixture resistance} $pairs {
            set name ${sense}_$fixture
            if {$resistance != $rfixture} {
                append name _[format %g $resistance]
            }
            lappend waves [dict create name $name sense $sense fixture $fixture rfixture $resistance]
        }
    }
    return $waves
}

# Window of a V-T point: input edge, its start, expected delay and five
# settling constants. The seeds size the run only.
proc osib::bench::vt_window {setup scale} {
    variable edge
    variable edge_delay
    set seed [dict get $setup pad vt_seed [dict get $setup mode]]
    expr {$scale * ($edge + $edge_delay + [dict get $seed delay] + 5 * [dict get $seed settle])}
}

# TIME STEP
# Each wave runs first at a coarse step to find its edge (locate), then
# again with a fine region on the edge found (fine), and the second run
# is written. ngspice's truncation control alone left the 20 to 80% time
# of a 0.3 ns edge 3% long at a step of the window over 500.
#
# A pulse train on a node of its own holds the step in the region. Every
# pulse corner is a breakpoint, and ngspice cuts its first step after a
# breakpoint to a tenth of the interval, so the step stays under half the
# spacing. NP, the pulse count, ends the train after the region. Without a
# region the train starts at 1 s, after any window.
proc osib::bench::grid_count {region} {
    if {![dict size $region]} {
        return 0
    }
    expr {max(1, int(ceil(([dict get $region grid_stop] - [dict get $region start]) / (4 * [dict get $region spacing]))))}
}

proc osib::bench::grid_alter {region} {
    if {![dict size $region]} {
        return "@Vgrid\[pulse\] = \[ 0 0.001 1 1e-09 1e-09 1e-09 4e-09 1 \]"
    }
    set spacing [format %.12g [dict get $region spacing]]
    format "@Vgrid\[pulse\] = \[ 0 0.001 %.12g %s %s %s %.12g %d \]" [dict get $region start] $spacing $spacing $spacing \
        [expr {4 * [dict get $region spacing]}] [grid_count $region]
}

# The grid starts with the input edge, and its spacing divides the edge's
# rise time or is a whole count of it. A grid corner 39 fs from the end of
# the input ramp stopped ngspice with "timestep too small". The counts are
# rounded within a billionth, so that a spacing taken twice stays as it is.
proc osib::bench::grid_spacing {spacing} {
    variable edge
    if {$spacing < $edge} {
        return [expr {$edge / ceil($edge / $spacing - 1e-9)}]
    }
    expr {$edge * floor($spacing / $edge + 1e-9)}
}

# A run of one edge: kind (locate, fine, reference, history, or other for
# a fine run in the other start state), the wave, the window scale, the
# fine region (empty for locate), for a reference the time it stops at, and
# whether it starts in the other state.
proc osib::bench::edge_run {kind wave scale {region {}} {stop ""} {flip 0}} {
    dict create kind $kind wave $wave scale $scale region $region stop $stop flip $flip
}

# A locate run costs about four counted steps per step of its window,
# because the edges hold ngspice's step under the largest (run STEP of the
# Measurement method notes: 657 to 809 Newton iterations against 1,835 at
# 500 steps). Each breakpoint costs about six.
proc osib::bench::edge_run_point {setup run} {
    variable steps_per_window
    variable locate_steps
    variable step_refinement
    variable edge
    set node [osib::deck::node [dict get $setup pad pad_pin]]
    set wave [dict get $run wave]
    set window [vt_window $setup [dict get $run scale]]
    set region [dict get $run region]
    set sense [dict get $wave sense]
    set shape [expr {$sense eq "rise" ? "0 1 1 2" : "1 0 1 2"}]
    set stop $window
    switch [dict get $run kind] {
        locate {
            set tmax [expr {$window / $locate_steps}]
            set steps [expr {4 * $locate_steps}]
        }
        fine - other {
            set tmax [expr {$window / $steps_per_window}]
            set steps [expr {2 * $steps_per_window}]
        }
        reference {
            set tmax [expr {min($window / ($steps_per_window * $step_refinement), [dict get $region spacing] / (2 * $step_refinement))}]
            set region {}
            set stop [dict get $run stop]
            set steps [expr {int(ceil(2 * $stop / $tmax))}]
        }
        history {
            set tmax [expr {$window / $steps_per_window}]
            set shape [list 0 1 [expr {$window - $edge}] 1]
            set stop [expr {2 * $window}]
            set steps [expr {4 * $steps_per_window}]
        }
        default {
            osib::fail "unknown edge run [dict get $run kind]"
        }
    }
    # the written run carries the .meas check of its ramp
    if {[dict get $run kind] ni {fine other}} {
        set post [list "wrdata vt@.txt v($node)"]
    } else {
        set meas [expr {$sense eq "rise" ? "rise=1" : "fall=1"}]
        set post [list \
            "wrdata vt@.txt v($node)" \
            "meas tran osib_p@_vstart find v($node) at=0" \
            "meas tran osib_p@_vend find v($node) at=[osib::g $stop]" \
            "let osib_low@ = osib_p@_vstart + 0.2 * (osib_p@_vend - osib_p@_vstart)" \
            "let osib_high@ = osib_p@_vstart + 0.8 * (osib_p@_vend - osib_p@_vstart)" \
            "meas tran osib_p@_t20 when v($node)=\$&osib_low@ $meas" \
            "meas tran osib_p@_t80 when v($node)=\$&osib_high@ $meas"]
    }

    set steps [expr {$steps + 6 * 4 * [grid_count $region]}]
    set point [edge_point $setup $wave $shape [format "tran %.6g %.6g 0 %.6g" $tmax $stop $tmax] $post [list vt_step $steps op_point 1] [dict get $run flip]]
    dict lappend point alters [grid_alter $region]
    return $point
}

# A chunk of edge runs of one configuration
proc osib::bench::runs_chunk {setup role runs {scale 1}} {
    set chunk [edge_chunk $setup $role [lmap run $runs {edge_run_point $setup $run}]]
    if {$scale != 1} {
        dict set chunk label "[dict get $chunk label].x$scale"
    }
    return $chunk
}

proc osib::bench::locate_chunk {setup waves scale} {
    runs_chunk $setup locate [lmap wave $waves {edge_run locate $wave $scale}] $scale
}

# HISTORY EFFECT
# Every V-T run starts from the converged operating point, the steady state
# that a V-T table assumes. A pad that switched one window earlier still
# holds charge on its inner nodes, so its next edge can cross at other
# times. One point shows by how much: the fall into 50 ohm to VDDIO, one
# window after a rise. It is reported and never written. Its fine region
# is the converged edge's, one window later.
proc osib::bench::history_wave {setup} {
    foreach wave [vt_waves $setup] {
        if {[dict get $wave sense] eq "fall" && [dict get $wave fixture] eq "vdd"} {
            return $wave
        }
    }
    osib::fail "[dict get $setup mode] has no fall into a fixture to VDDIO for the history point"
}

# The history run's second edge, from the level at the end of the first
# window to the run's end
proc osib::bench::second_edge {setup ts vs scale} {
    set window [vt_window $setup $scale]
    set edge_ts [list $window]
    set edge_vs [list [osib::measure::interp $window $ts $vs]]
    foreach t $ts v $vs {
        if {$t > $window} {
            lappend edge_ts $t
            lappend edge_vs $v
        }
    }
    list $edge_ts $edge_vs
}

# A point of the V-T deck: the pulse on OUT and the fixture of the wave.
# shape holds the pulse's two levels as shares of VCCD, then its width and
# period in seconds. The point starts as the wave of its first edge into
# the same fixture starts, or in the other state where flip is set.
proc osib::bench::edge_point {setup wave shape analysis post cost {flip 0}} {
    variable edge
    variable edge_delay
    set pad [dict get $setup pad]
    set vccd [dict get $setup vccd]
    lassign $shape first second width period
    set point [point $setup [dict remove [levels $setup keep] [dict get $pad data_pin]] $analysis $post $cost]
    set start [wave_start $setup [expr {$first ? "fall" : "rise"}][string range [dict get $wave name] [string first _ [dict get $wave name]] end]]
    set state [dict get $start state]
    if {$flip} {
        set state [expr {$state eq "high" ? "low" : "high"}]
    }
    set point [osib::start::apply $point $pad $state $edge_delay]
    set vfixture [expr {[dict get $wave fixture] eq "gnd" ? 0.0 : [dict get $setup vddio]}]
    dict lappend point alters "Vfixture dc=[osib::g $vfixture]" "Rfixture resistance=[osib::g [dict get $wave rfixture]]" \
        "@Vedge\[pulse\] = \[ [osib::g [expr {$first * $vccd}]] [osib::g [expr {$second * $vccd}]] [osib::g $edge_delay] [osib::g $edge] [osib::g $edge] [osib::g $width] [osib::g $period] \]"
    return $point
}

# A chunk of the V-T deck, whose points drive OUT and set the fixture
proc osib::bench::edge_chunk {setup role points} {
    variable rfixture
    set data [dict get $setup pad data_pin]
    chunk $setup $role vt.sp [dict create rfixture [osib::g $rfixture] data [osib::deck::node $data] vccd [osib::g [dict get $setup vccd]]] $points [list $data]
}

# Chunks of one configuration by role. The first round finds the trip
# points and the I-V tables that the start states need, and runs the
# benches that start at a rail. The second round (charge and the V-T
# locate runs) needs the setup's start states.
proc osib::bench::first_chunks {setup} {
    set chunks [dict create modes [modes_chunk $setup] iv [iv_chunk $setup] ac [ac_chunk $setup] swing [swing_chunk $setup]]
    if {[charge_check $setup]} {
        dict set chunks swing_step [swing_chunk $setup 10]
    }
    switch [model_type $setup] {
        3-state - Open_drain {
            dict set chunks trips [thresholds_chunk [trip_setup $setup]]
        }
        Input {
            dict set chunks thresholds [thresholds_chunk $setup]
        }
        default {
            osib::fail "no benches for Model_type [model_type $setup]"
        }
    }
    return $chunks
}

proc osib::bench::second_chunks {setup} {
    set chunks [dict create charge [charge_chunk $setup]]
    if {[charge_check $setup]} {
        dict set chunks charge_step [charge_chunk $setup 10]
    }
    if {[model_type $setup] in {3-state Open_drain}} {
        dict set chunks vt [locate_chunk $setup [vt_waves $setup] 1]
    }
    return $chunks
}

# The charges of one model and column are held against a run at a step
# ten times smaller. osib ibis marks the first configuration at typ, and
# osib bench its one.
proc osib::bench::charge_check {setup} {
    expr {[dict exists $setup charge_check] && [dict get $setup charge_check]}
}

proc osib::bench::chunks {setup} {
    dict merge [first_chunks $setup] [second_chunks $setup]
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
    set names [dict keys [dict get $pad configs]]
    foreach {levels bit} [mode_points $pad] {
        set name [lindex $names [expr {[dict get $pad data_pin] eq "" ? $index : $index / 2}]]
        set config [dict get $pad configs $name]
        set v [dict get $figures osib_mode$index]
        set want [expr {$bit eq "-" ? "float" : $bit ? "high" : "low"}]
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
    list $rows [lsort -unique $wrong]
}

proc osib::bench::iv_result {setup entry} {
    set sweep [sweep $setup]
    set sweeps [dict create]
    set index 0
    foreach state [iv_states $setup] {
        lassign [osib::ngspice::read_columns [file_in $entry iv$index.txt] 2] vs currents
        if {$index == 0} {
            set axis $vs
            # each voltage is held to its swept point where the tables
            # read it, and the pad and rail rows together read them all
            if {[llength $vs] != [dict get $sweep count]} {
                osib::fail "the $state sweep has [llength $vs] points where [dict get $sweep count] were asked (file [file_in $entry iv$index.txt])"
            }
        } elseif {$vs ne $axis} {
            osib::fail "the $state sweep has other voltages than the high-Z sweep"
        }
        # i(Vsweep) flows out of the pad; IBIS counts current into the pin
        dict set sweeps $state [lmap i $currents {expr {-$i}}]
        incr index
    }
    list $axis $sweeps
}

# PAD and the output on the way up and on the way down, as four columns
proc osib::bench::threshold_halves {ts pads outs} {
    set times [threshold_times]
    set halves [dict create up {} down {}]
    foreach t $ts v $pads out $outs {
        if {$t > [dict get $times rise_start] && $t < [dict get $times rise_stop]} {
            dict lappend halves up $v $out
        } elseif {$t > [dict get $times fall_start] && $t < [dict get $times fall_stop]} {
            dict lappend halves down $v $out
        }
    }
    set columns {}
    foreach half {up down} {
        set vs {}
        set values {}
        foreach {v out} [dict get $halves $half] {
            lappend vs $v
            lappend values $out
        }
        lappend columns $vs $values
    }
    return $columns
}

proc osib::bench::thresholds_result {setup entry} {
    set pad [dict get $setup pad]
    set pin [dict get $pad input_pin]
    set level [expr {[osib::pad::level $pad $pin 1 [osib::deck::supplies $setup]] / 2}]
    lassign [osib::ngspice::read_columns [file_in $entry thresholds0.txt] 4] ts pads times outs
    if {$times ne $ts} {
        osib::fail "thresholds0.txt has two time columns that differ"
    }
    set columns [threshold_halves $ts $pads $outs]
    set trips [osib::measure::trip_points {*}$columns $level]

    # widest step of PAD between samples, the worst resolution of a trip
    set step 0.0
    foreach vs [list [lindex $columns 0] [lindex $columns 2]] {
        for {set k 1} {$k < [llength $vs]} {incr k} {
            set step [expr {max($step, abs([lindex $vs $k] - [lindex $vs $k-1]))}]
        }
    }
    dict merge $trips [osib::measure::input_thresholds [list $trips]] [dict create level $level pin $pin step $step]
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

# Full swing with the driver off: PAD from 0 to VDDIO and back, each edge
# followed by the same settling time as the small step. This is the
# charge that an edge of the pad moves.
proc osib::bench::swing_times {} {
    variable charge_ramp
    lassign $charge_ramp start rise window
    dict create rise_start $start rise_stop [expr {$start + $rise}] \
        fall_start $window fall_stop [expr {$window + $rise}] stop [expr {2 * $window}]
}

proc osib::bench::swing_chunk {setup {refine 1}} {
    variable charge_ramp
    variable charge_steps
    set node [osib::deck::node [dict get $setup pad pad_pin]]
    set times [swing_times]
    set rise [lindex $charge_ramp 1]
    set regions [ramp_regions [list [dict get $times rise_start] [dict get $times rise_stop] [dict get $times fall_start] [dict get $times fall_stop]]]
    set spacing [ramp_spacing $rise $refine]
    set fields [dict create top [osib::g [dict get $setup vddio]] grid [ramp_grid $regions $spacing]]
    dict for {name value} $times {
        dict set fields $name [osib::g $value]
    }
    set stop [dict get $times stop]
    set tmax [expr {$stop / ($charge_steps * $refine)}]
    set point [point $setup [levels $setup highz] [format "tran %.6g %.6g 0 %.6g" $tmax $stop $tmax] \
        [list "wrdata swing@.txt v($node) i(Vsweep)"] [list [ramp_unit swing $refine] [ramp_steps $regions $spacing $stop $tmax] op_point 1]]
    set point [osib::start::apply $point [dict get $setup pad] [osib::start::state 0.0 low [dict get $setup vddio]] [dict get $times rise_start]]
    set chunk [chunk $setup swing swing.sp $fields [list $point] {}]
    if {$refine != 1} {
        dict set chunk label "[dict get $chunk label].step"
    }
    return $chunk
}

# Charge capacitance of the rising and the falling edge of the swing
proc osib::bench::swing_result {entry} {
    lassign [osib::ngspice::read_columns [file_in $entry swing0.txt] 4] ts vs times currents
    if {$times ne $ts} {
        osib::fail "swing0.txt has two time columns that differ"
    }
    osib::measure::swing_capacitance $ts $vs [lmap i $currents {expr {-$i}}] [dict get [swing_times] fall_start]
}

proc osib::bench::charge_result {entry} {
    lassign [osib::ngspice::read_columns [file_in $entry charge0.txt] 4] ts vs times currents
    if {$times ne $ts} {
        osib::fail "charge0.txt has two time columns that differ"
    }
    osib::measure::charge_capacitance $ts $vs [lmap i $currents {expr {-$i}}]
}

# Waveform and .meas figures of each run of a chunk, in order
proc osib::bench::runs_result {entry runs} {
    set index 0
    lmap run $runs {
        set columns [osib::ngspice::read_columns [file_in $entry vt$index.txt] 2]
        set wave [list {*}$columns [dict filter [dict get $entry figures] key osib_p${index}_*]]
        incr index
        set wave
    }
}

# Shift of the 20, 50 and 80% crossings of the history point against the
# same edge from the converged operating point, each edge between its own
# first and last level
proc osib::bench::history_result {setup history waves scale} {
    set wave [history_wave $setup]
    lassign [dict get $waves [dict get $wave name]] ts vs
    lassign $history history_ts history_vs
    set window [vt_window $setup $scale]
    set before [osib::measure::interp $window $history_ts $history_vs]
    set after [lindex $history_vs end]
    if {abs($before - $after) < 1e-3} {
        osib::fail "the history point of [dict get $setup mode] does not fall after its second edge"
    }
    set shifts [dict create]
    foreach share {0.2 0.5 0.8} {
        set converged [osib::measure::crossing $ts $vs [expr {[lindex $vs 0] + $share * ([lindex $vs end] - [lindex $vs 0])}] fall]
        set level [expr {$before + $share * ($after - $before)}]
        if {[catch {osib::measure::crossing $history_ts $history_vs $level fall $window} repeated]} {
            osib::fail "the history point of [dict get $setup mode] does not cross [osib::g $level] V after its second edge"
        }
        dict set shifts [expr {round(100 * $share)}] [expr {$repeated - $window - $converged}]
    }
    dict create wave [dict get $wave name] shifts $shifts start [lindex $vs 0] start_before_edge $before \
        dt_change [expr {[dict get $shifts 80] - [dict get $shifts 20]}]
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

# Start and end levels of a V-T waveform from the I-V tables and the
# fixture. The driver's high state is its pullup, or high-Z for an open
# drain.
proc osib::bench::steady_levels {setup tables wave} {
    set vddio [dict get $setup vddio]
    set high_state [expr {"high" in [dict get $setup config drives] ? "high" : "highz"}]
    set vfixture [expr {[dict get $wave fixture] eq "gnd" ? 0.0 : $vddio}]
    set low [osib::measure::steady_level $tables low $vddio $vfixture [dict get $wave rfixture]]
    set high [osib::measure::steady_level $tables $high_state $vddio $vfixture [dict get $wave rfixture]]
    expr {[dict get $wave sense] eq "rise" ? [list $low $high] : [list $high $low]}
}

# Waveforms that [Ramp] takes: the rising edge into the fixture to GND and
# the falling edge into the fixture to VDDIO, both at 50 ohm. An
# open-drain driver has only fixtures to VDDIO.
proc osib::bench::ramp_waves {setup} {
    switch [model_type $setup] {
        3-state {return {r rise_gnd f fall_vdd}}
        Open_drain {return {r rise_vdd f fall_vdd}}
        default {return {}}
    }
}

# RUN
proc osib::bench::run {setup} {
    lindex [run_all [list $setup] [dict get $setup jobs]] 0
}

# Runs the chunks of several configurations together, so that the workers
# stay busy across them, then measures each configuration. The first round
# gives the trip points and I-V tables that the start states need. The V-T
# waves then take three rounds: locate, locate again at twice the window
# where a wave is short, and the fine runs with the step check.
proc osib::bench::run_all {setups jobs} {
    variable steps_per_window
    set started [clock milliseconds]

    # TRIP POINTS AND I-V
    lassign [run_round $setups [lmap setup $setups {first_chunks $setup}] $jobs] by_setup cost sessions

    # START STATES, CHARGE AND V-T LOCATE
    set setups [lmap setup $setups mine $by_setup {with_starts $setup $mine}]
    lassign [run_round $setups [lmap setup $setups {second_chunks $setup}] $jobs] second second_cost second_sessions
    set cost [expr {$cost + $second_cost}]
    lappend sessions {*}$second_sessions
    set by_setup [lmap mine $by_setup more $second {dict merge $mine $more}]

    # V-T WINDOWS
    # A wave short in its first window is located once more at twice the
    # window. The columns of one configuration share a table's time axis,
    # so a wave short in any column runs again in every column.
    set located {}
    set short_names [dict create]
    foreach setup $setups mine $by_setup {
        set found [dict create]
        if {[dict exists $mine vt]} {
            set waves [vt_waves $setup]
            foreach wave $waves data [runs_result [dict get $mine vt] [lmap wave $waves {edge_run locate $wave 1}]] {
                dict set found [dict get $wave name] $data
                if {![vt_complete $data]} {
                    dict lappend short_names [dict get $setup mode] [dict get $wave name]
                }
            }
        }
        lappend located $found
    }
    set retries {}
    set shorts {}
    foreach setup $setups {
        set short {}
        if {[dict exists $short_names [dict get $setup mode]] && [model_type $setup] in {3-state Open_drain}} {
            set names [dict get $short_names [dict get $setup mode]]
            set short [lmap wave [vt_waves $setup] {expr {[dict get $wave name] in $names ? $wave : [continue]}}]
            lappend retries [locate_chunk $setup $short 2]
        }
        lappend shorts $short
    }
    if {[llength $retries]} {
        set cost [expr {$cost + [osib::session::total_cost $retries]}]
        set retry_entries [osib::session::run $retries $jobs]
        lappend sessions {*}$retry_entries
    }
    set scales {}
    set next 0
    set updated {}
    foreach setup $setups found $located short $shorts {
        set scale [dict create]
        foreach wave [expr {[dict size $found] ? [vt_waves $setup] : {}}] {
            dict set scale [dict get $wave name] 1
        }
        if {[llength $short]} {
            set entry [lindex $retry_entries $next]
            incr next
            foreach wave $short data [runs_result $entry [lmap wave $short {edge_run locate $wave 2}]] {
                set name [dict get $wave name]
                if {![vt_complete $data]} {
                    osib::fail "V-T $name of [dict get $setup mode] at [dict get $setup corner name] did not cross 20, 50 and 80% and settle within twice its window (deck [file join [dict get $entry folder] deck.sp])"
                }
                dict set found $name $data
                dict set scale $name 2
            }
        }
        lappend updated $found
        lappend scales $scale
    }
    set located $updated

    # FINE RUNS
    # Each wave runs again with a fine region on the edge that its locate
    # run found. The fastest edge of each configuration runs once more at a
    # step ten times smaller, for the step check, the history point takes
    # the fine region of its wave one window later, and the other-state
    # point the region of its wave.
    set plans [lmap setup $setups found $located scale $scales {
        expr {[dict size $found] ? [fine_plan $setup $found $scale] : {}}
    }]
    lassign [run_plans $setups $plans $jobs] plan_data plan_entries plan_cost
    set cost [expr {$cost + $plan_cost}]
    lappend sessions {*}$plan_entries

    # FINE REGIONS
    set moved_plans [lmap setup $setups plan $plans data $plan_data {region_retries $setup $plan $data}]
    set region_retries [lmap moved $moved_plans {
        concat [lmap run [dict get $moved fine] {dict get $run wave name}] [expr {[llength [dict get $moved history]] ? "history" : ""}] \
            [expr {[llength [dict get $moved other]] ? "other" : ""}]
    }]
    if {[llength [concat {*}$region_retries]]} {
        lassign [run_plans $setups $moved_plans $jobs] moved_data moved_entries moved_cost
        set cost [expr {$cost + $moved_cost}]
        lappend sessions {*}$moved_entries
        set merged [lmap setup $setups plan $plans data $plan_data moved $moved_plans again $moved_data {
            merge_retries $setup $plan $data $moved $again
        }]
        set plans [lmap pair $merged {lindex $pair 0}]
        set plan_data [lmap pair $merged {lindex $pair 1}]
    }

    # MEASURE
    set results {}
    foreach setup $setups mine $by_setup plan $plans data $plan_data scale $scales moved $region_retries {
        set edges [dict create]
        if {[dict size $plan]} {
            set waves [dict create]
            foreach run [dict get $plan fine] wave [dict get $data fine] {
                dict set waves [dict get $run wave name] $wave
            }
            set retried [dict keys [dict filter $scale value 2]]
            dict set edges waves $waves
            dict set edges retried $retried
            dict set edges region_retried $moved
            dict set edges regions [lmap run [dict get $plan fine] {
                list [dict get $run wave name] [dict get $run region] [expr {[vt_window $setup [dict get $run scale]] / $steps_per_window}]
            }]
            set reference [lindex [dict get $plan reference] 0]
            dict set edges reference [dict create name [dict get $reference wave name] stop [dict get $reference stop] \
                wave [lrange [lindex [dict get $data reference] 0] 0 1]]
            if {[llength [dict get $plan history]]} {
                set run [lindex [dict get $plan history] 0]
                dict set edges history [dict create scale [dict get $run scale] wave [lrange [lindex [dict get $data history] 0] 0 1]]
            }
            if {[llength [dict get $plan other]]} {
                set run [lindex [dict get $plan other] 0]
                dict set edges other [dict create name [dict get $run wave name] wave [lrange [lindex [dict get $data other] 0] 0 1]]
            }
        }
        lappend results [measure $setup $mine $edges]
    }

    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    set hits 0
    foreach entry $sessions {
        incr hits [dict get $entry hit]
    }
    set runs [lmap entry $sessions {dict filter $entry key label hit status}]
    lmap result $results {
        dict merge $result [dict create cost $cost seconds $seconds sessions [llength $sessions] hits $hits runs $runs]
    }
}

# Runs the chunks of several configurations, one dict of chunks by role
# for each, and returns the entries by role for each, the cost and the
# entries in order
proc osib::bench::run_round {setups chunk_dicts jobs} {
    set all {}
    foreach chunks $chunk_dicts {
        lappend all {*}[dict values $chunks]
    }
    set entries [osib::session::run $all $jobs]
    set by_setup {}
    set offset 0
    foreach chunks $chunk_dicts {
        set mine [dict create]
        foreach name [dict keys $chunks] {
            dict set mine $name [lindex $entries $offset]
            incr offset
        }
        lappend by_setup $mine
    }
    list $by_setup [osib::session::total_cost $all] $entries
}

# Fine, reference, history and other-state runs of one configuration from
# the waves that its locate runs found, and the window scale of each wave.
# The history and other-state points come together, at one configuration
# of a file with all three columns.
proc osib::bench::fine_plan {setup found scale} {
    set plan [dict create fine {} reference {} history {} other {}]
    foreach wave [vt_waves $setup] {
        set name [dict get $wave name]
        dict lappend plan fine [edge_run fine $wave [dict get $scale $name] [edge_region [dict get $found $name] [fine_step $setup [dict get $scale $name]]]]
    }
    set fastest [fastest_wave $setup $found]
    set run [lindex [dict get $plan fine] [lsearch -exact [lmap wave [vt_waves $setup] {dict get $wave name}] $fastest]]
    dict set plan reference [list [reference_run $setup $run [dict get $found $fastest]]]
    if {[dict exists $setup history] && [dict get $setup history]} {
        set wave [history_wave $setup]
        set name [dict get $wave name]
        set window [vt_window $setup [dict get $scale $name]]
        set region [edge_region [dict get $found $name] [fine_step $setup [dict get $scale $name]]]
        dict set plan history [list [edge_run history $wave [dict get $scale $name] [dict create \
            start [expr {[dict get $region start] + $window}] stop [expr {min(2 * $window, [dict get $region stop] + $window)}] \
            grid_stop [expr {min(2 * $window, [dict get $region grid_stop] + $window)}] spacing [dict get $region spacing]]]]
        set inside [other_wave $setup]
        if {$inside ne ""} {
            set run [lindex [dict get $plan fine] [lsearch -exact [lmap wave [vt_waves $setup] {dict get $wave name}] $inside]]
            dict set plan other [list [dict merge $run [dict create kind other flip 1]]]
        }
    }
    return $plan
}

# OTHER START STATE
# Inside the hysteresis the operating point holds either state, and the
# history decides. One point shows how far the other state moves the
# wave: the first wave whose start level lies inside, run in the other
# state. It is reported and never written.
proc osib::bench::other_wave {setup} {
    foreach wave [vt_waves $setup] {
        if {[dict get [wave_start $setup [dict get $wave name]] inside]} {
            return [dict get $wave name]
        }
    }
    return ""
}

# Shift of the 20, 50 and 80% crossings of the other-state run against the
# written wave, each between its own first and last level
proc osib::bench::other_result {setup other waves} {
    set name [dict get $other name]
    lassign [dict get $waves $name] ts vs
    lassign [dict get $other wave] other_ts other_vs
    set dt [osib::measure::edge_dt $ts $vs]
    set shifts [dict create]
    foreach share {0.2 0.5 0.8} {
        set sense [expr {[lindex $vs end] > [lindex $vs 0] ? "rise" : "fall"}]
        set written [osib::measure::crossing $ts $vs [expr {[lindex $vs 0] + $share * ([lindex $vs end] - [lindex $vs 0])}] $sense]
        set moved [osib::measure::crossing $other_ts $other_vs [expr {[lindex $other_vs 0] + $share * ([lindex $other_vs end] - [lindex $other_vs 0])}] $sense]
        dict set shifts [expr {round(100 * $share)}] [expr {$moved - $written}]
    }
    set start [wave_start $setup $name]
    dict create wave $name state [expr {[dict get $start state] eq "high" ? "low" : "high"}] level [dict get $start level] \
        shifts $shifts dt $dt start_change [expr {[lindex $other_vs 0] - [lindex $vs 0]}]
}

# FINE REGION RETRIES
# An edge whose 20% or 80% crossing falls outside its fine region runs once
# more with the region on the edge found, as a counted retry, and the step
# check's run follows its wave. Returns those runs by kind.
proc osib::bench::region_retries {setup plan data} {
    set moved [dict create fine {} reference {} history {} other {}]
    if {![dict size $plan]} {
        return $moved
    }
    set names [lmap run [dict get $plan fine] {dict get $run wave name}]
    foreach run [dict get $plan fine] wave [dict get $data fine] {
        if {![vt_complete $wave]} {
            osib::fail "V-T [dict get $run wave name] of [dict get $setup mode] at [dict get $setup corner name] settled in its locate run and not in its fine run"
        }
        if {![osib::measure::in_region {*}[lrange $wave 0 1] [dict get $run region]]} {
            dict lappend moved fine [dict set run region [edge_region $wave [fine_step $setup [dict get $run scale]]]]
        }
    }
    foreach old [dict get $plan reference] {
        foreach run [dict get $moved fine] {
            if {[dict get $run wave name] eq [dict get $old wave name]} {
                set wave [lindex [dict get $data fine] [lsearch -exact $names [dict get $run wave name]]]
                dict lappend moved reference [reference_run $setup $run $wave]
            }
        }
    }
    foreach run [dict get $plan history] wave [dict get $data history] {
        set window [vt_window $setup [dict get $run scale]]
        set edge [second_edge $setup {*}[lrange $wave 0 1] [dict get $run scale]]
        if {![osib::measure::in_region {*}$edge [dict get $run region]]} {
            dict lappend moved history [dict set run region [edge_region $edge [fine_step $setup [dict get $run scale]] $window]]
        }
    }
    foreach run [dict get $plan other] wave [dict get $data other] {
        if {![osib::measure::in_region {*}[lrange $wave 0 1] [dict get $run region]]} {
            dict lappend moved other [dict set run region [edge_region $wave [fine_step $setup [dict get $run scale]]]]
        }
    }
    return $moved
}

# The retried runs in place of the first ones, as {plan data}. A second
# miss stops.
proc osib::bench::merge_retries {setup plan data moved again} {
    foreach kind {fine reference history other} {
        foreach run [dict get $moved $kind] wave [dict get $again $kind] {
            if {$kind ne "reference"} {
                set edge [lrange $wave 0 1]
                if {$kind eq "history"} {
                    set edge [second_edge $setup {*}$edge [dict get $run scale]]
                }
                if {![osib::measure::in_region {*}$edge [dict get $run region]]} {
                    osib::fail "V-T [dict get $run wave name] ($kind run) of [dict get $setup mode] at [dict get $setup corner name] fell outside its fine region twice"
                }
            }
            set runs [dict get $plan $kind]
            set index [lsearch -exact [lmap old $runs {dict get $old wave name}] [dict get $run wave name]]
            dict set plan $kind [lreplace $runs $index $index $run]
            dict set data $kind [lreplace [dict get $data $kind] $index $index $wave]
        }
    }
    list $plan $data
}

# Fine region of an edge found, from the input edge that starts at offset.
# Its breakpoints lie no further apart than the window's step, so that
# they hold the step of a slow edge to half of it too, and there are at
# most grid_limit of them, so that a slow edge with a steep foot (strong
# with SLOW at 1, some 100 ns) stays one point under the chunk cap.
proc osib::bench::edge_region {wave tmax {offset 0.0}} {
    variable region_intervals
    variable region_after
    variable edge_delay
    variable grid_limit
    set region [osib::measure::fine_region {*}[lrange $wave 0 1] $region_intervals [expr {$offset + $edge_delay}] $region_after]
    set least [expr {([dict get $region grid_stop] - [dict get $region start]) / $grid_limit}]
    dict set region spacing [grid_spacing [expr {min(max([dict get $region spacing], $least), $tmax)}]]
}

# Largest step of a fine run outside its region
proc osib::bench::fine_step {setup scale} {
    variable steps_per_window
    expr {[vt_window $setup $scale] / $steps_per_window}
}

# Name of the wave whose located edge has the least 20 to 80% time
proc osib::bench::fastest_wave {setup found} {
    set best ""
    foreach wave [vt_waves $setup] {
        set name [dict get $wave name]
        set dt [osib::measure::edge_dt {*}[lrange [dict get $found $name] 0 1]]
        if {$best eq "" || $dt < $least} {
            set best $name
            set least $dt
        }
    }
    return $best
}

# The step check's run of a fine run: a step of a tenth of the largest
# that the fine run takes in its region (half the spacing), from 0 s to
# one 20 to 80% time after the edge found has settled within 1% of its
# end level, or the window
proc osib::bench::reference_run {setup run found} {
    variable settle_share
    lassign $found ts vs
    set settled [osib::measure::settling_time $ts $vs $settle_share]
    set dt [osib::measure::edge_dt $ts $vs]
    set window [vt_window $setup [dict get $run scale]]
    set stop [expr {min($window, max($settled, [dict get $run region stop]) + $dt)}]
    edge_run reference [dict get $run wave] [dict get $run scale] [dict get $run region] $stop
}

# Chunks of a plan, one a run, so that the waves of one configuration run
# side by side and a long one stays under the chunk cap, as {kind chunk}
proc osib::bench::plan_chunks {setup plan} {
    set chunks {}
    foreach {kind role} {fine vt reference step history history other other} {
        foreach run [dict get $plan $kind] {
            set chunk [runs_chunk $setup $role [list $run]]
            dict set chunk label "[dict get $chunk label].[dict get $run wave name]"
            lappend chunks $kind $chunk
        }
    }
    return $chunks
}

# Runs the fine, reference and history runs of every configuration and
# returns their waves by kind, the entries and the cost
proc osib::bench::run_plans {setups plans jobs} {
    set chunks {}
    set kinds {}
    foreach setup $setups plan $plans {
        set mine {}
        if {[dict size $plan]} {
            foreach {kind chunk} [plan_chunks $setup $plan] {
                lappend chunks $chunk
                lappend mine $kind
            }
        }
        lappend kinds $mine
    }
    set entries [expr {[llength $chunks] ? [osib::session::run $chunks $jobs] : {}}]
    set data {}
    set index 0
    foreach plan $plans mine $kinds {
        set waves [dict create fine {} reference {} history {} other {}]
        set taken [dict create fine 0 reference 0 history 0 other 0]
        foreach kind $mine {
            set run [lindex [dict get $plan $kind] [dict get $taken $kind]]
            dict incr taken $kind
            dict lappend waves $kind [lindex [runs_result [lindex $entries $index] [list $run]] 0]
            incr index
        }
        lappend data $waves
    }
    list $data $entries [osib::session::total_cost $chunks]
}

# Figures of one configuration from its entries
proc osib::bench::measure {setup entries edges} {
    set retried [expr {[dict exists $edges retried] ? [dict get $edges retried] : {}}]
    set result [dict create setup $setup retried $retried]

    # MODES
    lassign [modes_result $setup [dict get $entries modes]] mode_rows wrong
    if {[dict get $setup mode] in $wrong} {
        osib::fail "the modes bench does not confirm the pins of [dict get $setup mode]"
    }
    dict set result mode_rows $mode_rows
    dict set result wrong $wrong

    # I-V
    set vddio [dict get $setup vddio]
    lassign [iv_result $setup [dict get $entries iv]] axis sweeps
    set tables [osib::measure::ibis_tables [dict get $setup shared] [sweep $setup] $axis $sweeps $vddio]
    lassign [osib::measure::summed_check $tables $axis $sweeps $vddio [list [expr {-$vddio}] 0.0 $vddio [expr {2 * $vddio}]]] sum_worst sum_rows
    dict set result axis $axis
    dict set result sweeps $sweeps
    dict set result tables $tables
    dict set result sum_worst $sum_worst
    dict set result sum_rows $sum_rows

    # C_COMP
    set ccomp [ccomp_result $setup [dict get $entries ac]]
    set charge [charge_result [dict get $entries charge]]
    lassign [swing_result [dict get $entries swing]] rise fall
    dict set result ccomp $ccomp
    dict set result charge $charge
    dict set result swing [dict create rise $rise fall $fall]
    set written [dict get $ccomp value]
    dict set result ccomp_error [expr {100.0 * abs($written - $charge) / $charge}]
    dict set result ccomp_rise_error [expr {100.0 * abs($written - $rise) / $rise}]
    dict set result ccomp_fall_error [expr {100.0 * abs($written - $fall) / $fall}]
    if {[dict exists $entries charge_step]} {
        set finer_charge [charge_result [dict get $entries charge_step]]
        lassign [swing_result [dict get $entries swing_step]] finer_rise finer_fall
        dict set result charge_step [osib::measure::charge_step_errors \
            [dict create charge $charge rise $rise fall $fall] [dict create charge $finer_charge rise $finer_rise fall $finer_fall]]
    }

    # INPUT THRESHOLDS
    if {[dict exists $entries thresholds]} {
        dict set result thresholds [thresholds_result $setup [dict get $entries thresholds]]
    }
    if {![dict size $edges]} {
        return $result
    }
    set waves [dict get $edges waves]
    dict set result region_retried [dict get $edges region_retried]
    dict set result regions [dict get $edges regions]

    # V-T LEVELS
    set level_rows {}
    set level_shares {}
    foreach wave [vt_waves $setup] {
        set name [dict get $wave name]
        lassign [steady_levels $setup $tables $wave] want_start want_end
        lassign [dict get $waves $name] ts vs
        set bound [osib::measure::level_bound [expr {$want_end - $want_start}]]
        set start_error [expr {[lindex $vs 0] - $want_start}]
        set end_error [expr {[lindex $vs end] - $want_end}]
        lappend level_shares [expr {abs($start_error) / $bound}] [expr {abs($end_error) / $bound}]
        lappend level_rows [list $name [lindex $vs 0] $want_start [lindex $vs end] $want_end $bound]
    }
    dict set result waves $waves
    dict set result level_rows $level_rows
    dict set result level_worst [osib::measure::worst $level_shares]

    # HISTORY
    if {[dict exists $edges other]} {
        dict set result other [other_result $setup [dict get $edges other] $waves]
    }
    if {[dict exists $edges history]} {
        dict set result history [history_result $setup [dict get $edges history wave] $waves [dict get $edges history scale]]
    }

    # RAMP
    set ramps [dict create]
    foreach wave [vt_waves $setup] {
        set name [dict get $wave name]
        dict set ramps $name [ramp_check [dict get $waves $name]]
    }
    dict set result ramps $ramps
    dict set result tails [dict map {name wave} $waves {osib::measure::edge_tail {*}[lrange $wave 0 1]}]
    dict set result ramp_worst [osib::measure::worst [concat {*}[lmap {name ramp} $ramps {list [dict get $ramp dv_error] [dict get $ramp dt_error]}]]]
    dict set result ramp_waves [ramp_waves $setup]

    # TIME STEP
    # The fastest edge against its run at a step ten times smaller: the
    # ramp's dt, and the fine run's samples as a table
    set reference [dict get $edges reference]
    set name [dict get $reference name]
    lassign [dict get $waves $name] ts vs
    set errors [osib::measure::step_errors $ts $vs $ts $vs {*}[dict get $reference wave]]
    dict set result step [dict create wave $name stop [dict get $reference stop] reference [dict get $reference wave] \
        ramp [dict get $errors ramp] run [dict get $errors wave]]
    return $result
}
