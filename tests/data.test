source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set pads [file join $tests_dir cases pads]
set packages [file join $tests_dir cases packages]
set kits [file join $tests_dir cases kit]

# Loads a case in a scratch folder and tells whether it left the marker
# file that its command would make
proc refused_without_running {pattern body} {
    in_scratch {
        set verdict [uplevel 1 [list fails_with $pattern $body]]
        set ran [file exists MARKER]
    }
    list $verdict $ran
}

# PAD FILES
test data-1 {a pad file just inside every check loads as the shipped one} -body {
    expr {[dict remove [osib::pad::load inside $pads] name] eq [dict remove [osib::pad::load xres4v2] name]}
} -result 1

test data-2 {a control level other than 0 or 1 is refused with the file, key and pin} -body {
    fails_with "pads/level_2.tcl: configs input pins: the level of DISABLE_PULLUP_H is '2', not 0 or 1" {osib::pad::load level_2 $pads}
} -result ok

test data-3 {a pad pin that is not a port is refused} -body {
    fails_with "pads/pad_pin_not_port.tcl: pad_pin names PADX, which is not a port of sky130_fd_io__top_xres4v2" {osib::pad::load pad_pin_not_port $pads}
} -result ok

test data-4 {a configuration pin that does not exist is refused} -body {
    fails_with "pads/config_pin_missing.tcl: configs input pins names FILT_IN_X, which is not a port*" {osib::pad::load config_pin_missing $pads}
} -result ok

test data-5 {a pad file that runs a command is refused and runs nothing} -body {
    refused_without_running "pads/runs_command.tcl line 3: the value of subckt holds a substitution*" {osib::pad::load runs_command $pads}
} -result {ok 0}

test data-6 {a pad file with a loop is refused at the loop} -body {
    fails_with "pads/loops.tcl line 4: only 'set NAME VALUE' is read, not 'while 1 \{\}'" {osib::pad::load loops $pads}
} -result ok

test data-7 {an open brace is refused with the line where the command starts} -body {
    fails_with "pads/open_brace.tcl line *: the command never ends*" {osib::pad::load open_brace $pads}
} -result ok

test data-8 {an unknown model type, an unknown key and a short or overflowing seed are refused} -body {
    list [fails_with "pads/model_type.tcl: configs input: model_type 'Output' is not one of 3-state, Open_drain, Input" {osib::pad::load model_type $pads}] \
        [fails_with "pads/unknown_key.tcl: unknown key vt_seeds*" {osib::pad::load unknown_key $pads}] \
        [fails_with "pads/seed_no_settle.tcl: vt_seed input gives no settle" {osib::pad::load seed_no_settle $pads}] \
        [fails_with "pads/seed_overflow.tcl: vt_seed input settle is not a number: '1e999'" {osib::pad::load seed_overflow $pads}]
} -result {ok ok ok ok}

# PACKAGE FILES
test data-9 {a package that runs a command is refused and runs nothing} -body {
    list {*}[refused_without_running "*runs_command.tcl line 1: the value of source holds a substitution*" {osib::ibis::package_load runs_command $packages}] \
        {*}[refused_without_running "*runs_bare_command.tcl line 1: only 'set NAME VALUE' is read, not 'exec touch MARKER'" {osib::ibis::package_load runs_bare_command $packages}]
} -result {ok 0 ok 0}

test data-10 {a package that loops or recurses is refused at its first command} -body {
    list [fails_with "*loops.tcl line 1: only 'set NAME VALUE' is read*" {osib::ibis::package_load loops $packages}] \
        [fails_with "*recurses.tcl line 1: only 'set NAME VALUE' is read*" {osib::ibis::package_load recurses $packages}]
} -result {ok ok}

test data-11 {a negative R or C is refused and zero is taken} -body {
    list [fails_with "*r_negative.tcl: R_pkg min is negative (-0.01)" {osib::ibis::package_load r_negative $packages}] \
        [fails_with "*c_negative.tcl: C_pkg typ is negative (-1e-15)" {osib::ibis::package_load c_negative $packages}] \
        [dict get [osib::ibis::package_load r_zero $packages] R_pkg min]
} -result {ok ok 0.0}

test data-12 {an overflowing L is refused and the largest double is taken} -body {
    list [fails_with "*l_overflow.tcl: L_pkg typ overflows a double: '1e999'" {osib::ibis::package_load l_overflow $packages}] \
        [dict get [osib::ibis::package_load l_largest $packages] L_pkg typ]
} -result {ok 1e+308}

test data-13 {a garbled or missing value, a missing source and a key set twice are refused} -body {
    list [fails_with "*c_garbled.tcl: C_pkg typ is not a number: '0.4pF'" {osib::ibis::package_load c_garbled $packages}] \
        [fails_with "*c_no_max.tcl: C_pkg gives no max value" {osib::ibis::package_load c_no_max $packages}] \
        [fails_with "*no_source.tcl: source is not set*" {osib::ibis::package_load no_source $packages}] \
        [fails_with "*set_twice.tcl line 5: R_pkg is set twice" {osib::ibis::package_load set_twice $packages}]
} -result {ok ok ok ok}

# KIT FILES
test data-14 {a corner just past the rated VDDIO is refused and one at it is taken} -body {
    list [fails_with "*corner_vddio_high.tcl: corners ss_ss_100C_1v60_3v00 vddio is 5.51 V, outside the VDDIO range of 1.65 to 5.5 V*" {osib::kit::load sky130 [file join $kits corner_vddio_high.tcl]}] \
        [dict get [osib::kit::load sky130 [file join $kits corner_vddio_at_limit.tcl]] corners ss_ss_100C_1v60_3v00 vddio]
} -result {ok 5.50}

test data-15 {a corner's VCCD or temperature outside its range, or garbled, is refused} -body {
    list [fails_with "*corner_vccd_low.tcl: corners ss_ss_100C_1v60_1v65 vccd is 1.34 V, outside the VCCD range of 1.35 to 1.95 V*" {osib::kit::load sky130 [file join $kits corner_vccd_low.tcl]}] \
        [fails_with "*corner_temp_low.tcl: corners ff_ff_n40C_1v95_5v50 temp is -56 C, outside the temperature range*" {osib::kit::load sky130 [file join $kits corner_temp_low.tcl]}] \
        [fails_with "*corner_temp_garbled.tcl: corners ff_ff_n40C_1v95_5v50 temp is not a number: '-40x'" {osib::kit::load sky130 [file join $kits corner_temp_garbled.tcl]}]
} -result {ok ok ok}

test data-16 {a column's VCCD or VDDIO outside the rated range is refused} -body {
    list [fails_with "*column_vccd_high.tcl: columns max vccd is 1.96 V*" {osib::kit::load sky130 [file join $kits column_vccd_high.tcl]}] \
        [fails_with "*column_vddio_high.tcl: column_vddio 3.30 max is 5.6 V*" {osib::kit::load sky130 [file join $kits column_vddio_high.tcl]}]
} -result {ok ok}

test data-17 {a kit path that holds a command is refused and runs nothing} -body {
    refused_without_running "*models_command.tcl: kits sky130 models holds a substitution other than \$PDK_ROOT*" {osib::kit::load sky130 [file join $kits models_command.tcl]}
} -result {ok 0}

test data-18 {a models file that does not exist is refused before any run} -body {
    fails_with {the kit's models file $PDK_ROOT/nokit/libs.tech/combined/sky130.lib.spice does not exist*} {
        osib::bench::models_file [osib::kit::load sky130 [file join $kits models_missing.tcl]]
    }
} -result ok

# The rated range is the span of the kit's Liberty corners of each pad
test data-19 {the stated VDDIO and VCCD ranges are those of the kit's Liberty files} -body {
    set kit [osib::kit::load sky130]
    set spans {}
    foreach pad {gpiov2 xres4v2} {
        set vddio {}
        set vccd {}
        foreach file [glob -directory [dict get $kit liberty] sky130_fd_io__top_${pad}_*.lib] {
            if {[regexp {_(?:tt|ss|ff)_(?:tt|ss|ff)_n?\d+C_(\d)v(\d\d)_(\d)v(\d\d)} [file tail $file] -> a b c d]} {
                lappend vccd $a.$b
                lappend vddio $c.$d
            }
        }
        lappend spans [list [lindex [lsort -real $vddio] 0] [lindex [lsort -real $vddio] end]] \
            [list [lindex [lsort -real $vccd] 0] [lindex [lsort -real $vccd] end]]
    }
    set rated [dict get $kit rated]
    list [lsort -unique $spans] [dict get $rated vddio] [dict get $rated vccd]
} -result {{{1.35 1.95} {1.65 5.50}} {1.65 5.50} {1.35 1.95}}

test data-20 {a data file larger than the limit is refused unread} -body {
    in_scratch {
        set channel [open big.tcl w]
        puts $channel "set x {[string repeat a 1000001]}"
        close $channel
        fails_with "big.tcl: the file is larger than 1000000 bytes" {osib::data::read big.tcl big.tcl}
    }
} -result ok

test data-21 {500 commands are read and 501 refused} -body {
    in_scratch {
        set channel [open many.tcl w]
        for {set index 1} {$index <= 500} {incr index} {
            puts $channel "set x$index $index"
        }
        close $channel
        set read [dict size [osib::data::read many.tcl many.tcl]]
        set channel [open many.tcl a]
        puts $channel "set x501 501"
        close $channel
        list $read [fails_with "many.tcl: more than 500 commands" {osib::data::read many.tcl many.tcl}]
    }
} -result {500 ok}

cleanupTests
