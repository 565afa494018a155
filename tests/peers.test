source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set small [file join $tests_dir cases ibis small.ibs]
set garbled [file join $tests_dir cases peers garbled.ibs]

# WRITTEN SUMMARY OF SMALL.IBS
# The numbers as printed in the file, with the scale letters applied by hand
proc small_written {} {
    set strong [dict create type 3-state c_comp {0.6056e-12 NA NA}]
    dict set strong tables pulldown {rows 5 first {-3.30 -3.370e+00 NA NA} last {6.60 9.000e-02 NA NA}}
    dict set strong tables pullup {rows 5 first {-3.30 -4.000e-02 NA NA} last {6.60 -3.900e-02 NA NA}}
    dict set strong tables gnd_clamp {rows 5 first {-3.30 -3.290e+00 NA NA} last {6.60 0.000e+00 NA NA}}
    dict set strong tables power_clamp {rows 5 first {-3.30 1.830e+00 NA NA} last {6.60 0.000e+00 NA NA}}
    dict set strong tables rising_waveform_1 \
        {rows 5 first {0.0e-9 0.0000 NA NA} last {130.0e-9 1.5182 NA NA} r_fixture 50 v_fixture 0.0}
    dict set strong tables rising_waveform_2 \
        {rows 4 first {0.0e-9 0.7269 NA NA} last {130.0e-9 3.3000 NA NA} r_fixture 50 v_fixture 3.3}
    dict set strong tables falling_waveform_1 \
        {rows 4 first {0.0e-9 1.5189 NA NA} last {130.0e-9 0.0000 NA NA} r_fixture 50 v_fixture 0.0}
    dict set strong tables falling_waveform_2 \
        {rows 5 first {0.0e-9 3.3000 NA NA} last {130.0e-9 0.7331 NA NA} r_fixture 50 v_fixture 3.3}
    dict set strong ramp {r {typ {0.9109 1.6095e-9} min NA max NA} f {typ {1.5401 5.6231e-9} min NA max NA} r_load 50}

    set input [dict create type Input c_comp {0.6000e-12 NA NA}]
    dict set input tables gnd_clamp {rows 4 first {-3.30 -3.290e+00 NA NA} last {6.60 0.000e+00 NA NA}}
    dict set input tables power_clamp {rows 3 first {-3.30 1.830e+00 NA NA} last {3.30 0.000e+00 NA NA}}

    dict create component sky130_fd_io__top_gpiov2 \
        pins {PAD strong VDDIO POWER VSSIO GND} \
        models [dict create strong $strong input $input]
}

# REAL PEERS
# Every read starts the peer's Python in build/peers/venv, which .ci/run
# installs: about 0.3 s for eda-ibis-parser and 0.8 s for pyibis-ami. The
# reads of small.ibs are kept, and the whole file runs in about 7 s.
array set small_reads {}
proc small_read {peer} {
    global small small_reads
    if {![info exists small_reads($peer)]} {
        set small_reads($peer) [osib::peers::read $peer $small]
    }
    return $small_reads($peer)
}

proc compare_small {peer written} {
    osib::peers::compare $written [small_read $peer]
}

proc mismatches {result} {
    dict get $result mismatches
}

# A variant of small.ibs with one edit, in the scratch folder of the test
proc small_variant {name from to} {
    global small
    set text [osib::read_file $small]
    if {[string first $from $text] < 0} {
        error "small.ibs holds no '$from'"
    }
    set file [file join [pwd] $name]
    osib::write_file $file [string map [list $from $to] $text]
    return $file
}

test peers-1 {eda-ibis-parser reads small.ibs as written, with every part compared} -body {
    set result [compare_small eda-ibis-parser [small_written]]
    set coverage [dict get [small_read eda-ibis-parser] coverage]
    list [mismatches $result] [dict get $result skipped] [llength [dict get $result compared]] \
        [lsort [dict get $coverage read]] [dict get $coverage not_read]
} -result [list {} {} 119 [lsort $osib::peers::kinds] {}]

test peers-2 {pyibis-ami reads small.ibs as written, waveforms, dV/dt and rail pins skipped} -body {
    set result [compare_small pyibis-ami [small_written]]
    set coverage [dict get [small_read pyibis-ami] coverage]
    list [mismatches $result] [lsort [dict keys [dict get $result skipped]]] [llength [dict get $result compared]] \
        [lsort [dict get $coverage read]] [lsort [dict keys [dict get $coverage not_read]]]
} -result {{} {models/strong/ramp/f models/strong/ramp/r models/strong/tables/falling_waveform_1 models/strong/tables/falling_waveform_2 models/strong/tables/rising_waveform_1 models/strong/tables/rising_waveform_2 pins/VDDIO pins/VSSIO} 65 {c_comp component gnd_clamp model_type models pins power_clamp pulldown pullup r_load} {falling_waveform rail_pins ramp rising_waveform}}

test peers-3 {pyibis-ami skips the waveforms for the reason it gives} -body {
    dict get [compare_small pyibis-ami [small_written]] skipped models/strong/tables/rising_waveform_1
} -match glob -result {*skips \[Rising Waveform\] (marked not implemented)}

test peers-4 {check runs both peers on small.ibs} -body {
    set report [osib::peers::check $small [small_written]]
    lmap peer $osib::peers::peers {
        list $peer [dict get $report $peer status] [dict get $report $peer compare mismatches]
    }
} -result {{pyibis-ami read {}} {eda-ibis-parser read {}}}

# INPUT MODEL, NA MIN AND MAX (design review R13)
test peers-5 {the Input model reads back with NA min and max in both peers} -body {
    lmap peer $osib::peers::peers {
        set result [compare_small $peer [small_written]]
        set input [dict get [small_read $peer] models input]
        list [dict get $input c_comp] [dict get $input tables gnd_clamp first] [dict get $input tables power_clamp last] \
            [llength [lsearch -all -glob [dict get $result compared] models/input/*]] \
            [lsearch -all -inline -glob [mismatches $result] models/input/*]
    }
} -result {{{6e-13 NA NA} {-3.3 -3.29 NA NA} {3.3 0.0 NA NA} 22 {}} {{6e-13 NA NA} {-3.3 -3.29 NA NA} {3.3 0.0 NA NA} 22 {}}}

test peers-6 {a number written where the Input model says NA is a mismatch in both peers} -body {
    set written [small_written]
    dict set written models input c_comp {0.6000e-12 0.5e-12 NA}
    dict set written models input tables gnd_clamp first {-3.30 -3.290e+00 NA -3.0}
    lmap peer $osib::peers::peers {mismatches [compare_small $peer $written]}
} -result {{{models/input/c_comp/min 0.5e-12 NA} {models/input/tables/gnd_clamp/first/max -3.0 NA}} {{models/input/c_comp/min 0.5e-12 NA} {models/input/tables/gnd_clamp/first/max -3.0 NA}}}

# GARBLED FILES
set shared_garbled [file join $tests_dir cases ibis garbled.ibs]
set peer_cases [file join $tests_dir cases peers]

# Line number of the first line holding the last text, where each text is
# looked for after the line of the one before
proc file_line {file args} {
    set lines [split [osib::read_file $file] \n]
    set index 0
    foreach text $args {
        while {$index < [llength $lines] && [string first $text [lindex $lines $index]] < 0} {
            incr index
        }
        if {$index == [llength $lines]} {
            error "[file tail $file] holds no '$text' where expected"
        }
        incr index
    }
    return $index
}

# The message of a peer that refuses the file, after its "cannot read FILE: "
proc refusal {peer file args} {
    if {![catch {osib::peers::read $peer $file {*}$args} message options]} {
        return "read with no error"
    }
    set prefix "$peer cannot read $file: "
    if {[dict get $options -errorcode] ne "OSIB" || [string first $prefix $message] != 0} {
        return "other error: $message"
    }
    string range $message [string length $prefix] end
}

test peers-7 {both peers refuse a table row with a letter in a number, at its line in the strong model} -body {
    list [file_line $garbled "\[Model\]         strong" "\[Pulldown\]" 6.1l0e-02] \
        [refusal pyibis-ami $garbled] [refusal eda-ibis-parser $garbled]
} -result {39 {model strong, keyword [Pulldown], line 39: expected: ends with [End] at line 39, column 1} {model strong, keyword [Pulldown], line 39: IBISError: Cannot convert '6.1l0e-02' to a number.}}

test peers-8 {check lists both refusals of the garbled file} -body {
    set report [osib::peers::check $garbled [small_written]]
    lmap peer $osib::peers::peers {
        list [dict get $report $peer status] [string match "$peer cannot read *" [dict get $report $peer message]]
    }
} -result {{failed 1} {failed 1}}

test peers-9 {both peers refuse the shared garbled case, a keyword without its closing bracket, within the keyword before it} -body {
    set report [osib::peers::check $shared_garbled [small_written]]
    list [file_line $shared_garbled "\[Model\]         strong" "\[Voltage Range\]" "\[Pulldown"] \
        [dict get $report pyibis-ami status] [dict get $report pyibis-ami message] \
        [dict get $report eda-ibis-parser status] [dict get $report eda-ibis-parser message]
} -match glob -result {40 failed {pyibis-ami cannot read *garbled.ibs: model strong, keyword \[Voltage Range\], line 40: expected: ends with ] at line 40, column 10} failed {eda-ibis-parser cannot read *garbled.ibs: model strong, keyword \[Voltage Range\], line 40: IBISError: Unexpected line '\[Pulldown' in \[Voltage Range\] at line 40*}}

test peers-10 {a misspelt keyword is skipped by pyibis-ami, which the compare catches, and refused by eda-ibis-parser} -body {
    in_scratch {
        set file [small_variant misspelt.ibs "\[Pulldown\]" "\[Pull down\]"]
        set report [osib::peers::check $file [small_written]]
        list [dict get $report pyibis-ami status] [dict get $report pyibis-ami compare mismatches] \
            [dict get $report eda-ibis-parser status] [string match "*Block '\\\[Pull down\\\]' is not supported*" [dict get $report eda-ibis-parser message]]
    }
} -result {read {{models/strong/tables/pulldown present absent}} failed 1}

test peers-11 {eda-ibis-parser drops the k scale letter of R_load and the compare catches it} -body {
    in_scratch {
        set file [small_variant kilo.ibs "R_load = 50" "R_load = 0.05k"]
        set report [osib::peers::check $file [small_written]]
        list [dict get $report pyibis-ami compare mismatches] [dict get $report eda-ibis-parser compare mismatches]
    }
} -result {{} {{models/strong/ramp/r_load 50 0.05}}}

test peers-12 {a waveform row left out is a mismatch of rows in eda-ibis-parser only} -body {
    in_scratch {
        set file [small_variant short.ibs "2.0ns           0.9000      NA          NA\n" ""]
        set report [osib::peers::check $file [small_written]]
        list [dict get $report pyibis-ami compare mismatches] [dict get $report eda-ibis-parser compare mismatches]
    }
} -result {{} {{models/strong/tables/rising_waveform_1/rows 5 4}}}

# WRITTEN SUMMARY AGAINST THE FILE
# Relative tolerance 1e-6: 1.1e-6 apart is a mismatch, 0.9e-6 is not
proc pulldown_last {factor} {
    set written [small_written]
    dict set written models strong tables pulldown last [list 6.60 [expr {9.000e-02 * $factor}] NA NA]
    return $written
}

test peers-13 {a written current just higher and just lower than the file is a mismatch in both peers} -body {
    lmap peer $osib::peers::peers {
        lmap factor {1.0000011 0.9999989} {
            lmap mismatch [mismatches [compare_small $peer [pulldown_last $factor]]] {lindex $mismatch 0}
        }
    }
} -result {{models/strong/tables/pulldown/last/typ models/strong/tables/pulldown/last/typ} {models/strong/tables/pulldown/last/typ models/strong/tables/pulldown/last/typ}}

test peers-14 {a written current just inside the tolerance on each side agrees in both peers} -body {
    lmap peer $osib::peers::peers {
        lmap factor {1.0000009 0.9999991} {mismatches [compare_small $peer [pulldown_last $factor]]}
    }
} -result {{{} {}} {{} {}}}

test peers-15 {a waveform time higher and lower than the file is a mismatch in eda-ibis-parser and skipped in pyibis-ami} -body {
    lmap time {131.0e-9 129.0e-9} {
        set written [small_written]
        dict set written models strong tables falling_waveform_2 last [list $time 0.7331 NA NA]
        list [mismatches [compare_small pyibis-ami $written]] [mismatches [compare_small eda-ibis-parser $written]]
    }
} -result {{{} {{models/strong/tables/falling_waveform_2/last/t 131.0e-9 1.3e-07}}} {{} {{models/strong/tables/falling_waveform_2/last/t 129.0e-9 1.3e-07}}}}

test peers-16 {a renamed model is a mismatch on both sides in both peers} -body {
    set written [small_written]
    dict set written models strang [dict get $written models strong]
    dict unset written models strong
    lmap peer $osib::peers::peers {mismatches [compare_small $peer $written]}
} -result {{{models/strang present absent} {models/strong absent present}} {{models/strang present absent} {models/strong absent present}}}

test peers-17 {a pin on another model name is a mismatch in both peers} -body {
    set written [small_written]
    dict set written pins PAD input
    lmap peer $osib::peers::peers {mismatches [compare_small $peer $written]}
} -result {{{pins/PAD input strong}} {{pins/PAD input strong}}}

test peers-18 {a table missing from the written summary, or extra in it, is a mismatch in both peers} -body {
    set missing [small_written]
    dict unset missing models strong tables power_clamp
    set extra [small_written]
    dict set extra models input tables pulldown [dict get $extra models strong tables pulldown]
    lmap peer $osib::peers::peers {
        list [mismatches [compare_small $peer $missing]] [mismatches [compare_small $peer $extra]]
    }
} -result {{{{models/strong/tables/power_clamp absent present}} {{models/input/tables/pulldown present absent}}} {{{models/strong/tables/power_clamp absent present}} {{models/input/tables/pulldown present absent}}}}

test peers-19 {a missing waveform is a mismatch in eda-ibis-parser and skipped in pyibis-ami} -body {
    set written [small_written]
    dict unset written models strong tables falling_waveform_2
    list [mismatches [compare_small pyibis-ami $written]] [mismatches [compare_small eda-ibis-parser $written]]
} -result {{} {{models/strong/tables/falling_waveform_2 absent present}}}

test peers-20 {a written rail pin that the file lacks is skipped by pyibis-ami and a mismatch in eda-ibis-parser} -body {
    set written [small_written]
    dict set written pins VCCHIB POWER
    list [mismatches [compare_small pyibis-ami $written]] [mismatches [compare_small eda-ibis-parser $written]]
} -result {{} {{pins/VCCHIB present absent}}}

# MISSING VENV AND FILE
test peers-21 {read fails where the venv folder has none} -body {
    in_scratch {
        file mkdir venv
        list [fails_with "no peer parser venv at venv (osib::peers::setup makes it)" {osib::peers::read eda-ibis-parser $small -venv [file join [pwd] venv]}] \
            [fails_with "no peer parser venv at venv*" {osib::peers::check $small [small_written] -venv [file join [pwd] venv]}]
    }
} -result {ok ok}

test peers-22 {a missing file fails in each peer with its own message, at the file level and with no line} -body {
    in_scratch {
        set file [file join [pwd] nofile.ibs]
        list [fails_with "pyibis-ami cannot read $file: no model, no keyword, line unknown: *No such file or directory*" {osib::peers::read pyibis-ami $file}] \
            [fails_with "eda-ibis-parser cannot read $file: no model, no keyword, line unknown: *IBIS file not found*" {osib::peers::read eda-ibis-parser $file}]
    }
} -result {ok ok}

test peers-23 {an unknown peer fails} -body {
    fails_with "unknown peer parser pybis*" {osib::peers::read pybis $small}
} -result ok

# STAND-IN PEERS
# A venv folder whose python is a shell script, to make the failures that
# the real peers do not show on demand
proc stand_in {script} {
    file mkdir [file join [pwd] venv bin]
    set python [file join [pwd] venv bin python]
    osib::write_file $python "#!/bin/sh\n$script\n"
    file attributes $python -permissions 0755
    file join [pwd] venv
}

proc stand_in_summary {coverage} {
    string cat "\{" {"component": "c", "pins": {"P": "m"}, "models": {"m": {"type": "Input"}}, "coverage": } $coverage "\}"
}

set full_coverage [format {{"read": [%s], "not_read": {}}} [join [lmap kind $osib::peers::kinds {string cat \" $kind \"}] ,]]

test peers-24 {a peer that prints no JSON fails with its output} -body {
    in_scratch {
        fails_with "eda-ibis-parser printed no JSON object*(exit 0): Traceback*" {
            osib::peers::read eda-ibis-parser $small -venv [stand_in "echo Traceback"]
        }
    }
} -result ok

test peers-25 {a peer that crashes with a message on stderr fails with that message} -body {
    in_scratch {
        fails_with "pyibis-ami printed no JSON object*(exit 3):*ImportError: no numpy" {
            osib::peers::read pyibis-ami $small -venv [stand_in "echo 'ImportError: no numpy' >&2; exit 3"]
        }
    }
} -result ok

test peers-27 {a peer that exits non-zero with a summary fails} -body {
    in_scratch {
        set summary [stand_in_summary $full_coverage]
        fails_with "pyibis-ami exited with 1 *" {
            osib::peers::read pyibis-ami $small -venv [stand_in "echo '$summary'; exit 1"]
        }
    }
} -result ok

test peers-28 {a stand-in summary with the full coverage reads} -body {
    in_scratch {
        set summary [stand_in_summary $full_coverage]
        dict get [osib::peers::read pyibis-ami $small -venv [stand_in "echo '$summary'"]] models
    }
} -result {m {type Input}}

test peers-29 {coverage that leaves out a kind, names one twice or names an unknown one fails} -body {
    in_scratch {
        set kinds $osib::peers::kinds
        set quoted [lmap kind $kinds {string cat \" $kind \"}]
        set short [format {{"read": [%s], "not_read": {}}} [join [lrange $quoted 1 end] ,]]
        set twice [format {{"read": [%s], "not_read": {"component": "twice"}}} [join $quoted ,]]
        set unknown [format {{"read": [%s], "not_read": {"package": "not in the form"}}} [join $quoted ,]]
        lmap coverage [list $short $twice $unknown] pattern {"*names component 0 times" "*names component 2 times" "*unknown kind of part: package"} {
            set summary [stand_in_summary $coverage]
            fails_with $pattern {osib::peers::read pyibis-ami $small -venv [stand_in "echo '$summary'"]}
        }
    }
} -result {ok ok ok}

test peers-30 {a summary without coverage fails} -body {
    in_scratch {
        fails_with "pyibis-ami printed no coverage*" {
            osib::peers::read pyibis-ami $small -venv [stand_in {echo '{"component": "c", "pins": {}, "models": {}}'}]
        }
    }
} -result ok

# COMPARE ALONE
proc hand_read {not_read} {
    set read [small_written]
    set kinds [lmap kind $osib::peers::kinds {if {[dict exists $not_read $kind]} continue; set kind}]
    dict set read coverage [dict create read $kinds not_read $not_read]
    return $read
}

test peers-31 {NA matches only NA, in both directions} -body {
    set read [hand_read {}]
    set written [small_written]
    dict set written models strong c_comp {0.6056e-12 NA 0.7e-12}
    dict set read models strong c_comp {0.6056e-12 0.5e-12 NA}
    mismatches [osib::peers::compare $written $read]
} -result {{models/strong/c_comp/min NA 0.5e-12} {models/strong/c_comp/max 0.7e-12 NA}}

test peers-32 {a ramp corner of NA against dV and dt is a mismatch, in both directions} -body {
    set read [hand_read {}]
    set written [small_written]
    dict set written models strong ramp r min {0.8 1.5e-9}
    dict set read models strong ramp f typ NA
    lmap mismatch [mismatches [osib::peers::compare $written $read]] {lindex $mismatch 0}
} -result {models/strong/ramp/r/min models/strong/ramp/f/typ}

test peers-33 {a read value that is no number is a mismatch} -body {
    set read [hand_read {}]
    dict set read models strong tables pullup first {-3.3 nan NA NA}
    mismatches [osib::peers::compare [small_written] $read]
} -result {{models/strong/tables/pullup/first/typ -4.000e-02 nan}}

test peers-34 {a read row of three values is one mismatch} -body {
    set read [hand_read {}]
    dict set read models strong tables pullup first {-3.3 -0.04 NA}
    mismatches [osib::peers::compare [small_written] $read]
} -result {{models/strong/tables/pullup/first {-3.30 -4.000e-02 NA NA} {-3.3 -0.04 NA}}}

test peers-35 {a written value that is no number fails} -body {
    set written [small_written]
    dict set written models strong c_comp {0.6056pF NA NA}
    fails_with "written models/strong/c_comp/typ is not a number*" {osib::peers::compare $written [hand_read {}]}
} -result ok

test peers-36 {coverage that names neither read nor not read for a kind fails} -body {
    set read [hand_read {}]
    dict set read coverage read [lsearch -all -inline -not -exact [dict get $read coverage read] pullup]
    fails_with "*does not name pullup" {osib::peers::compare [small_written] $read}
} -result ok

test peers-37 {a table name outside the summary form fails} -body {
    set read [hand_read {}]
    dict set read models strong tables composite_current_1 {rows 1}
    fails_with "models/strong/tables/composite_current_1 is no table*" {osib::peers::compare [small_written] $read}
} -result ok

test peers-38 {an extra model or pin in the read is a mismatch} -body {
    set read [hand_read {}]
    dict set read models spare {type Input}
    dict set read pins PAD2 strong
    mismatches [osib::peers::compare [small_written] $read]
} -result {{pins/PAD2 absent present} {models/spare absent present}}

# WHERE A PEER STOPS
test peers-39 {both peers refuse a letter in a clamp row of the second model, at that row} -body {
    set file [file join $peer_cases garbled_clamp.ibs]
    list [file_line $file "\[Model\]         input" "\[GND Clamp\]" -3.1O0e-10] \
        [refusal pyibis-ami $file] [refusal eda-ibis-parser $file]
} -result {88 {model input, keyword [GND Clamp], line 88: [Model] input: Unusable I-V table: [gnd_clamp]: Insufficient number of I-V data points!} {model input, keyword [GND Clamp], line 88: IBISError: Cannot convert '-3.1O0e-10' to a number.}}

test peers-40 {pyibis-ami refuses an NA typical current at the lowest voltage of an Input clamp, which eda-ibis-parser reads} -body {
    set file [file join $peer_cases na_clamp.ibs]
    list [file_line $file "\[Model\]         input" "\[GND Clamp\]"] [refusal pyibis-ami $file] \
        [dict get [osib::peers::read eda-ibis-parser $file] models input tables gnd_clamp first]
} -result {85 {model input, keyword [GND Clamp], line 85: [Model] input: Unusable I-V table: [gnd_clamp]: The lowest and highest voltages need a typical current (not NA).} {-3.3 NA NA NA}}

test peers-41 {both peers refuse a C_comp without its max column, on the C_comp line of the input model} -body {
    set file [file join $peer_cases c_comp_columns.ibs]
    list [file_line $file "\[Model\]         input" C_comp] [refusal pyibis-ami $file] [refusal eda-ibis-parser $file]
} -result {78 {model input, keyword [Model], line 78: [Model] input: Missing [Voltage Range] (or [Pullup Reference]/[POWER Clamp Reference])!} {model input, keyword [Model], line 78: [Model] input C_comp reads as SpaceSignStrNode, not DictNode}}

test peers-42 {pyibis-ami crashes on C_comp_pullup with an equals sign and names the model it was building, eda-ibis-parser reads} -body {
    set file [file join $peer_cases c_comp_split.ibs]
    list [file_line $file "\[Model\]         input"] [refusal pyibis-ami $file] \
        [dict exists [osib::peers::read eda-ibis-parser $file] models input c_comp]
} -result {74 {model input, keyword [Model], line 74: TypeError: object of type 'float' has no len()} 0}

test peers-43 {a letter in the first Pulldown row ends the model early in pyibis-ami and is refused at that row by eda-ibis-parser} -body {
    set file [file join $peer_cases first_row.ibs]
    list [file_line $file "\[Model\]         strong" "\[Pulldown\]"] [file_line $file "\[Model\]         strong" -3.37Oe+00] \
        [refusal pyibis-ami $file] [refusal eda-ibis-parser $file]
} -result {36 38 {model strong, keyword [Pulldown], line 36: [pulldown] read outside any [Model]} {model strong, keyword [Pulldown], line 38: IBISError: Cannot convert '-3.37Oe+00' to a number.}}

test peers-44 {a file that stops after the Pin table is refused at the file level by both peers, on its last line} -body {
    set file [file join $peer_cases no_models.ibs]
    list [llength [split [string trimright [osib::read_file $file] \n] \n]] \
        [refusal pyibis-ami $file] [refusal eda-ibis-parser $file]
} -result {20 {no model, keyword [Pin], line 20: expected: ends with [End] at line 21, column 1} {no model, keyword [Pin], line 20: IBISError: Last block must be '[End]', got '[Pin]'}}

test peers-45 {a Pin row without its model is refused at the file level by eda-ibis-parser and misread by pyibis-ami} -body {
    set file [file join $peer_cases pin_row.ibs]
    list [file_line $file "\[Pin\]" VDDIO] [refusal eda-ibis-parser $file] [dict get [osib::peers::read pyibis-ami $file] pins]
} -result {17 {no model, keyword [Pin], line 17: IBISError: Unexpected line '2       VDDIO' in [Pin] at line 17 (range [15, 19])} {PAD strong VDDIO 3}}

test peers-46 {an error object says which of model, keyword and line it leaves out} -body {
    in_scratch {
        set bare [stand_in {echo '{"error": "boom"}'; exit 1}]
        set bare_message [refusal eda-ibis-parser $small -venv $bare]
        set placed [stand_in {echo '{"error": "boom", "model": "", "keyword": "[Pin]", "line": 7}'; exit 1}]
        list $bare_message [refusal eda-ibis-parser $small -venv $placed]
    }
} -result {{model unknown, keyword unknown, line unknown: boom} {no model, keyword [Pin], line 7: boom}}

cleanupTests
