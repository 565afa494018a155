namespace eval osib::ibis {
    variable version 3.2
    variable file_rev 0.1
    variable resample_bound 0.01    ;# written V-T table against the simulated edge, share of swing
    variable cref 15e-12
    variable text_column 16
    variable line_limit 80

    # Bounds of the checks that each column must meet, by figure
    variable gates {
        iv_sum_worst_share 1
        ccomp_charge_error_pct 5
        ccomp_rise_error_pct 5
        ccomp_fall_error_pct 5
        vt_level_worst_share 1
        ramp_meas_worst_pct 1
        vt_step_ramp_pct 0.5
        vt_step_run_pct 0.5
        charge_step_worst_pct 0.5
    }
}

# NUMBERS
proc osib::ibis::value {text} {
    set value [osib::ibischeck::number $text]
    if {$value eq ""} {
        osib::fail "'$text' is not an IBIS number"
    }
    return $value
}

proc osib::ibis::fixed {value digits {suffix ""}} {
    if {$value eq "NA"} {
        return NA
    }
    format "%.${digits}f%s" $value $suffix
}

proc osib::ibis::sci {value} {
    if {$value eq "NA"} {
        return NA
    }
    format %.5e $value
}

# PACKAGE
proc osib::ibis::package_load {name {folder ""}} {
    if {$folder eq ""} {
        set folder [osib::path packages]
    }
    set file [file join $folder $name.tcl]
    if {![regexp {^[a-z0-9_]+$} $name] || ![file exists $file]} {
        set known [lmap f [glob -nocomplain -tails -directory $folder *.tcl] {file rootname $f}]
        osib::fail "unknown package '$name' (known: [join [lsort $known] {, }])"
    }
    set shown [osib::shown_path $file]
    set values [osib::data::read $file $shown]
    foreach key [dict keys $values] {
        if {$key ni {source R_pkg L_pkg C_pkg}} {
            osib::fail "$shown: unknown key $key (known: source, R_pkg, L_pkg, C_pkg)"
        }
    }
    set result [dict create name $name]
    foreach key {R_pkg L_pkg C_pkg} {
        set values_of [osib::data::dict_of [osib::data::get $values $shown $key] $shown $key]
        foreach column {typ min max} {
            if {![dict exists $values_of $column]} {
                osib::fail "$shown: $key gives no $column value"
            }
            set value [osib::number [dict get $values_of $column] "$shown: $key $column"]
            if {$value < 0} {
                osib::fail "$shown: $key $column is negative ([osib::g $value])"
            }
            dict set result $key $column [expr {$value + 0.0}]   ;# -0 reads as 0
        }
    }
    if {![dict exists $values source] || [string trim [dict get $values source]] eq ""} {
        osib::fail "$shown: source is not set (where the values were measured)"
    }
    dict set result source [dict get $values source]
    return $result
}

# MODELS
# One [Model] from the figures of one configuration at each column, typ
# first. The I-V, ramp and waveform columns hold the typ, slow-weak and
# fast-strong corners. C_comp's min and max hold its least and greatest
# values over the columns (IBIS 3.2 specification, section 6, C_comp).
proc osib::ibis::model {results} {
    variable cref
    set columns [column_results $results]

    # A min or max column that misses a check is left out (NA) and listed.
    # The typ column is always written, and its checks fail the run.
    set left_out [dict create]
    foreach column {min max} {
        if {[dict exists $columns $column]} {
            set misses [column_misses [dict get $columns $column]]
            if {[llength $misses]} {
                dict set left_out $column $misses
                dict unset columns $column
            }
        }
    }
    set typ [dict get $columns typ]
    set setup [dict get $typ setup]
    set type [dict get $setup config model_type]
    set vddio [dict get $setup vddio]
    set model [dict create name [dict get $setup mode] type $type \
        temperature [column_values $columns {apply {{result} {dict get $result setup temp}}}] \
        voltage [column_values $columns {apply {{result} {dict get $result setup vddio}}}] \
        c_comp [ccomp_values $columns] left_out $left_out]

    if {$type in {3-state Open_drain}} {
        dict set model polarity Non-Inverting
        dict set model vmeas [expr {$vddio / 2}]
        dict set model cref $cref
        if {$type eq "3-state"} {
            dict set model enable Active-Low
            dict set model rref 1e6
            dict set model vref 0.0
        } else {
            dict set model rref $osib::bench::opendrain_rfixture
            dict set model vref $vddio
        }
    }
    if {[dict exists $typ thresholds]} {
        set trips [lmap result [dict values $columns] {dict get $result thresholds}]
        set limits [osib::measure::input_thresholds $trips]
        dict set model vinl [dict get $limits vinl]
        dict set model vinh [dict get $limits vinh]
    }

    # I-V TABLES
    set iv {}
    foreach {key keyword} {pulldown Pulldown pullup Pullup gnd_clamp {GND Clamp} power_clamp {POWER Clamp}} {
        if {[dict exists $typ tables $key]} {
            set table [dict create key $key keyword $keyword axis [lindex [dict get $typ tables $key] 0]]
            foreach column {typ min max} {
                if {[dict exists $columns $column]} {
                    lassign [dict get $columns $column tables $key] axis currents
                    if {$axis ne [dict get $table axis]} {
                        osib::fail "the $column column of $keyword has another axis than typ"
                    }
                    dict set table $column $currents
                } else {
                    dict set table $column NA
                }
            }
            lappend iv $table
        }
    }
    dict set model iv $iv

    # RAMP AND WAVEFORMS
    if {[dict exists $typ ramps]} {
        set ramp [dict create r_load $osib::bench::rfixture]
        foreach {edge name} [dict get $typ ramp_waves] {
            foreach column {typ min max} {
                if {[dict exists $columns $column]} {
                    set figures [dict get $columns $column ramps $name]
                    dict set ramp $edge $column [list [dict get $figures dv] [dict get $figures dt]]
                } else {
                    dict set ramp $edge $column NA
                }
            }
        }
        dict set model ramp $ramp
        if {$type eq "3-state"} {
            set rise [dict get $typ ramp_waves r]
            dict set model tails [dict create rise $rise {*}[concat {*}[lmap column {typ min max} {
                list $column [expr {[dict exists $columns $column] ? [dict get $columns $column tails $rise] : "NA"}]
            }]]]
        }
        dict set model waves [waveform_tables $columns]
    }
    return $model
}

# Checks of one column that miss their bound, as {figure value bound}
proc osib::ibis::column_misses {result} {
    variable gates
    set values [dict create iv_sum_worst_share [dict get $result sum_worst] \
        ccomp_charge_error_pct [dict get $result ccomp_error] \
        ccomp_rise_error_pct [dict get $result ccomp_rise_error] \
        ccomp_fall_error_pct [dict get $result ccomp_fall_error]]
    if {[dict exists $result level_worst]} {
        dict set values vt_level_worst_share [dict get $result level_worst]
    }
    if {[dict exists $result ramp_worst]} {
        dict set values ramp_meas_worst_pct [expr {100 * [dict get $result ramp_worst]}]
    }
    if {[dict exists $result step]} {
        dict set values vt_step_ramp_pct [expr {100 * [dict get $result step ramp]}]
        dict set values vt_step_run_pct [expr {100 * [dict get $result step run]}]
    }
    if {[dict exists $result charge_step]} {
        dict set values charge_step_worst_pct [expr {100 * [dict get $result charge_step worst]}]
    }
    set misses {}
    dict for {figure value} $values {
        if {$value > [dict get $gates $figure]} {
            lappend misses [list $figure $value [dict get $gates $figure]]
        }
    }
    return $misses
}

# Results by column name
proc osib::ibis::column_results {results} {
    set columns [dict create]
    foreach result $results {
        set column [dict get $result setup column]
        if {[dict exists $columns $column]} {
            osib::fail "two results of the $column column"
        }
        dict set columns $column $result
    }
    if {![dict exists $columns typ]} {
        osib::fail "no typ column among the results"
    }
    return $columns
}

proc osib::ibis::column_values {columns command} {
    lmap column {typ min max} {
        if {[dict exists $columns $column]} {{*}$command [dict get $columns $column]} else {string cat NA}
    }
}

# typ at the typ column, min and max the least and greatest over all
proc osib::ibis::ccomp_values {columns} {
    set values [lmap result [dict values $columns] {dict get $result ccomp value}]
    set typ [dict get $columns typ ccomp value]
    if {[llength $values] == 1} {
        return [list $typ NA NA]
    }
    list $typ [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values]
}

# One table per wave, its columns resampled onto one time axis
proc osib::ibis::waveform_tables {columns} {
    variable version
    variable resample_bound
    set setup [dict get $columns typ setup]
    set limit [osib::measure::waveform_row_limit $version]
    set waves {}
    foreach wave [osib::bench::vt_waves $setup] {
        set name [dict get $wave name]
        set present [lmap column {typ min max} {expr {[dict exists $columns $column] ? $column : [continue]}}]
        set simulated [lmap column $present {lrange [dict get $columns $column waves $name] 0 1}]
        lassign [osib::measure::resample_columns $simulated $limit $version] table_ts table_columns
        set table [dict create name $name \
            keyword [expr {[dict get $wave sense] eq "rise" ? "Rising Waveform" : "Falling Waveform"}] \
            r_fixture [dict get $wave rfixture] axis $table_ts bound $resample_bound \
            typ NA min NA max NA samples [dict create] errors [dict create] step_errors [dict create]]
        foreach column $present vs $table_columns pair $simulated {
            table_ends $name $column $vs [lindex $pair 1]
            dict set table $column $vs
            dict set table samples $column [llength [lindex $pair 0]]
            dict set table errors $column [osib::measure::resample_error {*}$pair $table_ts $vs]
            set step [dict get $columns $column step]
            if {[dict get $step wave] eq $name} {
                dict set table step_errors $column [dict get [osib::measure::step_errors {*}$pair $table_ts $vs {*}[dict get $step reference]] wave]
            }
            set vfixture [expr {[dict get $wave fixture] eq "gnd" ? 0.0 : [dict get $columns $column setup vddio]}]
            dict set table [dict get {typ v_fixture min v_fixture_min max v_fixture_max} $column] $vfixture
        }
        dict set table error [osib::measure::worst [dict values [dict get $table errors]]]
        lappend waves $table
    }
    return $waves
}

# The level check holds the first and last samples of a wave, so a written
# column must start and end on them
proc osib::ibis::table_ends {name column table_vs samples} {
    foreach end {0 end} {
        if {abs([lindex $table_vs $end] - [lindex $samples $end]) > 1e-9} {
            osib::fail "the $column column of the $name table ends at [osib::g [lindex $table_vs $end]] V, not at its sample of [osib::g [lindex $samples $end]] V"
        }
    }
}

# TEXT
proc osib::ibis::wrap {keyword text} {
    variable text_column
    variable line_limit
    set width [expr {$line_limit - $text_column}]
    set lines {}
    set line ""
    foreach word [split $text " "] {
        if {$line ne "" && [string length "$line $word"] > $width} {
            lappend lines $line
            set line $word
        } elseif {$line eq ""} {
            set line $word
        } else {
            append line " $word"
        }
    }
    lappend lines $line
    set out [format "%-*s%s" $text_column $keyword [lindex $lines 0]]
    foreach line [lrange $lines 1 end] {
        append out \n[string repeat " " $text_column]$line
    }
    return $out
}

# Columns of 14 characters, and always a space between two words
proc osib::ibis::row {args} {
    set line ""
    foreach word $args {
        append line [format "%-13s " $word]
    }
    string trimright $line
}

# Writes the file text and the summary of what it says, taken from the
# printed numbers, for the peer comparison.
proc osib::ibis::text {file_name component pad models notes source package} {
    variable version
    variable file_rev
    set lines {}
    lappend lines [format "%-16s%s" {[IBIS Ver]} $version]
    lappend lines [format "%-16s%s" {[File Name]} $file_name]
    lappend lines [format "%-16s%s" {[File Rev]} $file_rev]
    lappend lines [wrap {[Source]} $source]
    set first 1
    foreach note $notes {
        lappend lines [wrap [expr {$first ? {[Notes]} : ""}] $note]
        set first 0
    }
    lappend lines |
    lappend lines [format "%-16s%s" {[Component]} $component]
    lappend lines [format "%-16s%s" {[Manufacturer]} "The SkyWater PDK Authors (sky130_fd_io)"]
    lappend lines {[Package]}
    lappend lines [row | variable typ min max]
    set summary [dict create component $component pins {} models {}]
    foreach {key unit digits} {R_pkg "" 4 L_pkg nH 4 C_pkg pF 4} {
        set scale [dict get {R_pkg 1.0 L_pkg 1e9 C_pkg 1e12} $key]
        set words {}
        foreach column {typ min max} {
            set value [dict get $package $key $column]
            lappend words [fixed [expr {$value * $scale}] $digits $unit]
        }
        lappend lines [row $key {*}$words]
    }
    lappend lines |

    # PINS
    lappend lines [row {[Pin]} signal_name model_name]
    set number 1
    set first_model [dict get [lindex $models 0] name]
    lappend lines [row $number [dict get $pad pad_pin] $first_model]
    dict set summary pins [dict get $pad pad_pin] $first_model
    dict for {port rail} [dict get $pad rails] {
        incr number
        set kind [expr {$rail eq "ground" ? "GND" : "POWER"}]
        lappend lines [row $number $port $kind]
        dict set summary pins $port $kind
    }

    foreach model $models {
        lassign [model_text $model] model_lines model_summary
        lappend lines | {*}$model_lines
        dict set summary models [dict get $model name] $model_summary
    }
    lappend lines | {[End]}
    list "[join $lines \n]\n" $summary
}

proc osib::ibis::triple {values format_command} {
    lmap value $values {{*}$format_command $value}
}

proc osib::ibis::model_text {model} {
    set lines {}
    set summary [dict create type [dict get $model type]]
    lappend lines [format "%-16s%s" {[Model]} [dict get $model name]]
    lappend lines [format "%-16s%s" Model_type [dict get $model type]]
    foreach {key name} {polarity Polarity enable Enable} {
        if {[dict exists $model $key]} {
            lappend lines [format "%-16s%s" $name [dict get $model $key]]
        }
    }
    foreach {key name unit digits} {vinl Vinl V 4 vinh Vinh V 4 vmeas Vmeas V 4} {
        if {[dict exists $model $key]} {
            lappend lines "$name = [fixed [dict get $model $key] $digits $unit]"
        }
    }
    if {[dict exists $model cref]} {
        lappend lines "Cref = [fixed [expr {[dict get $model cref] * 1e12}] 1 pF]"
        lappend lines "Rref = [format %.4g [dict get $model rref]]"
        lappend lines "Vref = [fixed [dict get $model vref] 4 V]"
    }
    lappend lines [row | variable typ min max]
    set words [lmap value [dict get $model c_comp] {
        if {$value eq "NA"} {string cat NA} else {fixed [expr {$value * 1e12}] 4 pF}
    }]
    lappend lines [row C_comp {*}$words]
    dict set summary c_comp [lmap word $words {value $word}]
    lappend lines |
    lappend lines [row | variable typ min max]
    lappend lines [row {[Temperature Range]} {*}[lmap value [dict get $model temperature] {fixed $value 1}]]
    lappend lines [row {[Voltage Range]} {*}[lmap value [dict get $model voltage] {fixed $value 4 V}]]

    # I-V
    set tables [dict create]
    foreach table [dict get $model iv] {
        lappend lines | "\[[dict get $table keyword]\]"
        lappend lines [row | voltage I(typ) I(min) I(max)]
        set written {}
        set index 0
        foreach v [dict get $table axis] {
            set words [list [fixed $v 4]]
            foreach column {typ min max} {
                set data [dict get $table $column]
                lappend words [if {$data eq "NA"} {string cat NA} else {sci [lindex $data $index]}]
            }
            lappend lines [row {*}$words]
            lappend written [lmap word $words {value $word}]
            incr index
        }
        dict set tables [dict get $table key] [dict create rows [llength $written] first [lindex $written 0] last [lindex $written end]]
    }

    # RAMP
    if {[dict exists $model ramp]} {
        set ramp [dict get $model ramp]
        lappend lines | {[Ramp]} [row | variable typ min max]
        set ramp_summary [dict create r_load [dict get $ramp r_load]]
        foreach edge {r f} {
            set words {}
            dict set ramp_summary $edge [dict create]
            foreach column {typ min max} {
                set pair [dict get $ramp $edge $column]
                if {$pair eq "NA"} {
                    lappend words NA
                    dict set ramp_summary $edge $column NA
                } else {
                    lassign $pair dv dt
                    set dv_text [fixed $dv 4]
                    set dt_text [fixed [expr {$dt * 1e9}] 4 n]
                    lappend words $dv_text/$dt_text
                    dict set ramp_summary $edge $column [list [value $dv_text] [value $dt_text]]
                }
            }
            lappend lines [row dV/dt_$edge {*}$words]
        }
        lappend lines "R_load = [format %g [dict get $ramp r_load]]"
        dict set summary ramp $ramp_summary
    }

    # WAVEFORMS
    set counts [dict create]
    foreach wave [expr {[dict exists $model waves] ? [dict get $model waves] : {}}] {
        set keyword [dict get $wave keyword]
        dict incr counts $keyword
        lappend lines | "\[$keyword\]"
        lappend lines "R_fixture = [format %g [dict get $wave r_fixture]]"
        lappend lines "V_fixture = [fixed [dict get $wave v_fixture] 4]"

        # written with the min and max columns, which this release leaves NA
        foreach key {v_fixture_min v_fixture_max} name {V_fixture_min V_fixture_max} {
            if {[dict exists $wave $key]} {
                lappend lines "$name = [fixed [dict get $wave $key] 4]"
            }
        }
        lappend lines [row | time V(typ) V(min) V(max)]
        set written {}
        set index 0
        foreach t [dict get $wave axis] {
            set words [list [format %.5e $t]]
            foreach column {typ min max} {
                set data [dict get $wave $column]
                lappend words [if {$data eq "NA"} {string cat NA} else {fixed [lindex $data $index] 5}]
            }
            lappend lines [row {*}$words]
            lappend written [lmap word $words {value $word}]
            incr index
        }
        set key "[string map {{ } _} [string tolower $keyword]]_[dict get $counts $keyword]"
        dict set tables $key [dict create rows [llength $written] first [lindex $written 0] last [lindex $written end] \
            r_fixture [value [format %g [dict get $wave r_fixture]]] v_fixture [value [fixed [dict get $wave v_fixture] 4]]]
    }
    dict set summary tables $tables
    list $lines $summary
}

# COMMAND
proc osib::ibis::options {} {
    dict merge [osib::bench::common_options] {modes "" out gen/ibis package "" columns typ,min,max}
}

proc osib::ibis::no_package {} {
    set result [dict create name ""]
    foreach key {R_pkg L_pkg C_pkg} {
        dict set result $key [dict create typ 0.0 min 0.0 max 0.0]
    }
    return $result
}

proc osib::ibis::run {pad_name argv} {
    set options [osib::options $argv [options]]
    set checked [osib::bench::checked $pad_name $options]
    set pad [dict get $checked pad]
    osib::bench::column_names [split [dict get $options columns] ,] $checked
    set modes [split [dict get $options modes] ,]
    if {![llength $modes]} {
        set modes [dict keys [dict get $pad configs]]
    }
    foreach mode $modes {
        osib::pad::config $pad $mode
        if {[llength [lsearch -all -exact $modes $mode]] > 1} {
            osib::fail "-modes names $mode twice"
        }
    }
    if {[dict get $options package] eq ""} {
        set package [no_package]
    } else {
        set package [package_load [dict get $options package]]
    }
    osib::writable_folder [dict get $options out] -out
    osib::peers::setup

    # the extracted netlist may run signoff extract, so it comes last
    set base [osib::bench::base $pad_name $options $checked]
    set column_bases [osib::bench::columns $base [split [dict get $options columns] ,]]
    set setups {}
    foreach mode $modes {
        foreach column_base $column_bases {
            lappend setups [osib::bench::configure $column_base $mode]
        }
    }

    set setups [with_charge_check [with_history $setups]]
    set results [osib::bench::run_all $setups [dict get $base jobs]]
    set by_mode [dict create]
    foreach result $results {
        dict lappend by_mode [dict get $result setup mode] $result
    }
    set models [lmap mode $modes {model [dict get $by_mode $mode]}]

    # FILE
    set file_name [string tolower $pad_name].ibs
    set file [file join [dict get $options out] $file_name]
    lassign [text $file_name [dict get $pad subckt] $pad $models [notes $base $column_bases $models $package] [source_text $base $column_bases] $package] content summary
    osib::write_file $file $content

    # CHECKS
    set problems [osib::ibischeck::check $file]
    set peers [osib::peers::check $file $summary]
    set report [osib::report::ibis $base $column_bases [lmap mode $modes {dict get $by_mode $mode}] $models $package $file $problems $peers]
    osib::write_file [file join [dict get $options out] [string tolower $pad_name].ibis_report.md] [dict get $report text]
    if {[llength $problems]} {
        osib::fail "$file breaks [llength $problems] syntax rules, the first: [dict get [lindex $problems 0] message] (line [dict get [lindex $problems 0] line])"
    }
    dict set report netlist_name [dict get $base netlist_name]
    return $report
}

# The charge step check at one model and column: the first configuration
# at typ. The charge and swing runs of every configuration and column share
# the same breakpoints on the same ramps.
proc osib::ibis::with_charge_check {setups} {
    set index [lsearch -exact [lmap setup $setups {dict get $setup column}] typ]
    if {$index >= 0} {
        lset setups $index [dict merge [lindex $setups $index] [dict create charge_check 1]]
    }
    return $setups
}

# One history point, for the first 3-state model at typ, where the file
# holds all three columns. CI's sample, typ alone, leaves it out to stay
# within its core budget.
proc osib::ibis::with_history {setups} {
    set columns [lsort -unique [lmap setup $setups {dict get $setup column}]]
    if {$columns ne {max min typ}} {
        return $setups
    }
    set index [lsearch -exact [lmap setup $setups {expr {[osib::bench::model_type $setup] eq "3-state" && [dict get $setup column] eq "typ"}}] 1]
    if {$index >= 0} {
        set setup [lindex $setups $index]
        dict set setup history 1
        lset setups $index $setup
    }
    return $setups
}

proc osib::ibis::source_text {base column_bases} {
    set text "osib with [osib::ngspice_version]."
    if {[dict get $base header] ne ""} {
        append text " Models from the header [file tail [dict get $base header]]"
    } else {
        append text " Models from [file tail [dict get $base models]] section [dict get $base corner process]"
    }
    append text " at [dict get $base corner name]"
    set others [lrange $column_bases 1 end]
    if {[llength $others]} {
        append text ", and from [file tail [dict get $base models]] sections [join [lmap other $others {dict get $other corner process}] { and }] for the [join [lmap other $others {dict get $other column}] { and }] columns"
    }
    append text ". Netlist [dict get $base netlist_name] ([file tail [osib::kit::netlist_file [dict get $base netlist]]]), [osib::kit::netlist_words [dict get $base netlist_name]]"
    set count [llength [dict get $base substitutions]]
    if {$count} {
        append text ". Stand-in[expr {$count > 1 ? "s" : ""}] ($count): "
        append text [join [lmap line [dict get $base substitutions] {string map {" -> " " by "} $line}] "; "]
    }
    append text .
}

proc osib::ibis::column_words {column_base} {
    format "%s at %s C, VCCD %s V and VDDIO %s V" [dict get $column_base corner process] [osib::g [dict get $column_base temp]] \
        [format %.2f [dict get $column_base vccd]] [format %.2f [dict get $column_base vddio]]
}

proc osib::ibis::columns_note {column_bases} {
    set typ [lindex $column_bases 0]
    set text "The typ column is [column_words $typ]."
    if {[llength $column_bases] == 1} {
        return "$text Only the typ column is measured in this file. The min and max columns are NA."
    }
    foreach column_base [lrange $column_bases 1 end] {
        append text " The [dict get $column_base column] column is [column_words $column_base]."
    }
    set step [dict get $typ shared step]
    append text " The I-V, Ramp and waveform columns hold these corners, and C_comp's min and max are its least and greatest value over them. The I-V columns share one axis on a [format %.3f $step] V step, so that every row of every column, the pullup and POWER Clamp rows at the column's own VDDIO less the axis, is a swept point of its own corner."
    return $text
}

proc osib::ibis::notes {base column_bases models package} {
    set notes {}
    if {[dict get $base netlist_name] eq "schematic"} {
        lappend notes "Every table comes from ngspice runs of the kit's schematic netlist, which has no layout parasitics, so C_comp and the edges are those of the transistors alone."
    } else {
        lappend notes "Every table comes from ngspice runs of [osib::kit::netlist_words [dict get $base netlist_name]]."
    }
    lappend notes [columns_note $column_bases]
    foreach model $models {
        dict for {column misses} [dict get $model left_out] {
            lappend notes "The $column column of [dict get $model name] is left out (NA), because [join [lmap miss $misses {lassign $miss figure value bound; format "%s is %.3g against %g" $figure $value $bound}] {, }]."
        }
    }
    lappend notes "No golden ibischk is installed. osib checks this file with its own IBIS 3.2 syntax rules and reads it back with two peer parsers, pyibis-ami and eda-ibis-parser."
    if {[dict get $package name] eq ""} {
        lappend notes "No package was given, so the Package keyword holds zeros."
    } else {
        lappend notes "The Package keyword holds the values of package [dict get $package name] ([dict get $package source])."
    }
    set names [lmap model $models {dict get $model name}]
    if {[llength $names] > 1} {
        lappend notes "The pad pin uses the first model ([lindex $names 0]). The other models ([join [lrange $names 1 end] {, }]) are the pad's other configurations, set by its drive-mode and enable pins. No Model Selector keyword is written in this release."
    }
    set types [lmap model $models {dict get $model type}]
    if {"3-state" in $types || "Open_drain" in $types} {
        lappend notes "Vmeas is half of VDDIO. The timing load is Cref of 15 pF, the capacitive load of the replay, and a 3-state model's Rref of 1 Mohm to 0 V stands for no resistive load."
        lappend notes "Each waveform table holds at most 100 rows, the IBIS 3.2 limit, placed where the voltage moves."
    }
    foreach model $models {
        if {[dict exists $base pad model_notes [dict get $model name]]} {
            lappend notes "[dict get $model name]: [dict get $base pad model_notes [dict get $model name]]"
        }
        if {[dict exists $model tails]} {
            lappend notes [tail_note $model]
        }
    }
    if {"Open_drain" in $types} {
        lappend notes "Open_drain waveforms use a fixture to VDDIO at 50 and at [format %g $osib::bench::opendrain_rfixture] ohm, because a fixture to GND holds the pad at 0 V in both states. The Ramp keyword comes from the 50 ohm pair, and Rref is the [format %g $osib::bench::opendrain_rfixture] ohm pull-up to VDDIO."
    }
    return $notes
}

# Tail of the rising [Ramp] waveform in each column, and where [Ramp]
# reads the fast-strong column as slower than typ
proc osib::ibis::tail_note {model} {
    set name [dict get $model name]
    set tails [dict get $model tails]
    set words [lmap column {typ min max} {
        set tau [dict get $tails $column]
        if {$tau eq "NA"} continue
        expr {$tau eq "" ? "no usable span at $column" : "[format %.1f [expr {1e9 * $tau}]] ns at $column"}
    }]
    set text "$name: the time constant of the rising waveform into [format %g $osib::bench::rfixture] ohm to GND, [osib::measure::tail_span_words], is [join $words {, }]."
    append text " \[Ramp\] is dV/dt between 20% and 80% of each waveform's own swing (IBIS 3.2 specification, section 6)."
    set typ [dict get $model ramp r typ]
    set max [dict get $model ramp r max]
    if {$max ne "NA" && [lindex $max 1] > [lindex $typ 1]} {
        append text [format " The max column's rising dt of %.3f ns is longer than typ's %.3f ns although max is the fast-strong corner, so a tool that ranks the columns by \[Ramp\] would take max for the slowest." \
            [expr {1e9 * [lindex $max 1]}] [expr {1e9 * [lindex $typ 1]}]]
    }
    return $text
}
