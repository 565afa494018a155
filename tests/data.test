source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set pads [file join $tests_dir cases pads]
set packages [file join $tests_dir cases packages]

# Writes a copy of file with each {old new} pair of edits replaced once,
# as name in the working folder, and returns its path
proc edited {file name edits} {
    set text [osib::read_file $file]
    foreach {old new} $edits {
        set at [string first $old $text]
        if {$at < 0} {
            error "edited: '$old' is not in [file tail $file]"
        }
        set text [string replace $text $at [expr {$at + [string length $old] - 1}] $new]
    }
    osib::write_file [file join [pwd] $name] $text
    file join [pwd] $name
}

# A broken copy of the tiny pad, loaded
proc tiny {name edits} {
    edited [file join $::pads tiny.tcl] $name.tcl $edits
    osib::pad::load $name [pwd]
}

# A broken copy of the kit's corners, loaded
proc corners {edits} {
    osib::kit::load sky130 [edited [file join $::project_dir kit corners.tcl] corners.tcl $edits]
}

# Runs body and tells whether it left the marker file that the command in
# its input would make
proc refused_without_running {pattern body} {
    set verdict [uplevel 1 [list fails_with $pattern $body]]
    list $verdict [file exists MARKER]
}

# PAD FILES
test data-1 {the tiny pad, just inside every check, loads} -body {
    set pad [osib::pad::load tiny $pads]
    list [dict get $pad subckt] [dict keys [dict get $pad configs]] [dict get $pad model_notes]
} -result {tiny_pad {strong input} {}}

test data-2 {a control level other than 0 or 1 is refused with the file, key and pin} -body {
    in_scratch {
        fails_with "pads/level_2.tcl: configs input pins: the level of OE_N is '2', not 0 or 1" {tiny level_2 [list "{OE_N 1}" "{OE_N 2}"]}
    }
} -result ok

test data-3 {a pad pin that is not a port is refused} -body {
    in_scratch {
        fails_with "pads/pad_pin.tcl: pad_pin names PADX, which is not a port of tiny_pad" {tiny pad_pin [list "pad_pin PAD" "pad_pin PADX"]}
    }
} -result ok

test data-4 {a configuration pin that does not exist is refused} -body {
    in_scratch {
        fails_with "pads/config_pin.tcl: configs strong pins names OE_X, which is not a port of tiny_pad" {tiny config_pin [list "{OE_N 0}" "{OE_X 0}"]}
    }
} -result ok

test data-5 {a pad file that runs a command is refused and runs nothing} -body {
    in_scratch {
        refused_without_running "pads/runs_command.tcl line 3: the value of subckt holds a substitution*" {tiny runs_command [list "tiny_pad" {[exec touch MARKER]}]}
    }
} -result {ok 0}

test data-6 {a pad file with a loop is refused at the loop} -body {
    in_scratch {
        fails_with "pads/loops.tcl line 4: only 'set NAME VALUE' is read, not 'while 1 \{\}'" {tiny loops [list "set pad_pin" "while 1 {}\nset pad_pin"]}
    }
} -result ok

test data-7 {an open brace is refused with the line where the command starts} -body {
    in_scratch {
        fails_with "pads/open_brace.tcl line 16: the command never ends (an open brace or quote)" {tiny open_brace [list "input_pin IN" "input_pin \{IN"]}
    }
} -result ok

test data-8 {an unknown model type, an unknown key and a short or overflowing seed are refused} -body {
    in_scratch {
        list [fails_with "pads/model_type.tcl: configs input: model_type 'Output' is not one of 3-state, Open_drain, Input" {tiny model_type [list "model_type Input" "model_type Output"]}] \
            [fails_with "pads/unknown_key.tcl: unknown key vt_seeds*" {tiny unknown_key [list "set input_pin" "set vt_seeds {}\nset input_pin"]}] \
            [fails_with "pads/no_settle.tcl: vt_seed strong gives no settle" {tiny no_settle [list " settle 25e-9" ""]}] \
            [fails_with "pads/overflow.tcl: vt_seed strong settle is not a number: '1e999'" {tiny overflow [list "settle 25e-9" "settle 1e999"]}]
    }
} -result {ok ok ok ok}

test data-8b {drives that do not match the model type, an empty data pin and a level pin without a domain are refused} -body {
    in_scratch {
        list [fails_with "pads/drives.tcl: configs strong: a 3-state model drives 'low high', not 'low'" {tiny drives [list "drives {low high}" "drives {low}"]}] \
            [fails_with "pads/data_pin.tcl: data_pin is empty, and a driver configuration needs it" {tiny data_pin [list "data_pin OUT" "data_pin {}"]}] \
            [fails_with "pads/no_domain.tcl: configs strong pins: OE_N has no entry in domains, so it has no level in volts" {tiny no_domain [list "OE_N vccd " ""]}]
    }
} -result {ok ok ok}

test data-8c {a port or open list that is not a list is refused} -body {
    in_scratch {
        list [fails_with "pads/open_list.tcl: open is not a list" {tiny open_list [list "set open {IN}" "set open {\"IN}"]}] \
            [fails_with "pads/ports_list.tcl: ports is not a list" {tiny ports_list [list "set ports \{PAD" "set ports \{\{PAD\}x"]}]
    }
} -result {ok ok}

# PACKAGE FILES
test data-9 {a package that runs a command is refused and runs nothing} -body {
    in_scratch {
        list {*}[refused_without_running "*runs_command.tcl line 1: the value of source holds a substitution*" {osib::ibis::package_load runs_command $packages}] \
            {*}[refused_without_running "*runs_bare_command.tcl line 1: only 'set NAME VALUE' is read, not 'exec touch MARKER'" {osib::ibis::package_load runs_bare_command $packages}]
    }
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

test data-11b {a negative zero reads as zero} -body {
    in_scratch {
        osib::write_file minus_zero.tcl "set source test\nset R_pkg {typ -0 min 0 max 0}\nset L_pkg {typ 0 min 0 max 0}\nset C_pkg {typ 0 min 0 max 0}\n"
        format %.4f [dict get [osib::ibis::package_load minus_zero [pwd]] R_pkg typ]
    }
} -result 0.0000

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
set ss_3v00 {ss_ss_100C_1v60_3v00 {process ss vccd 1.60 vddio 3.00 temp 100}}

test data-14 {a corner just past the rated VDDIO is refused and one at it is taken} -body {
    in_scratch {
        list [fails_with "corners.tcl: corners ss_ss_100C_1v60_3v00 vddio is 5.51 V, outside the VDDIO range of 1.65 to 5.5 V*" {corners [list $ss_3v00 [string map {3.00 5.51} $ss_3v00]]}] \
            [dict get [corners [list $ss_3v00 [string map {3.00 5.50} $ss_3v00]]] corners ss_ss_100C_1v60_3v00 vddio]
    }
} -result {ok 5.50}

test data-15 {a corner's VCCD or temperature outside its range, or garbled, is refused} -body {
    in_scratch {
        list [fails_with "corners.tcl: corners ss_ss_100C_1v60_3v00 vccd is 1.34 V, outside the VCCD range of 1.35 to 1.95 V*" {corners [list $ss_3v00 [string map {1.60 1.34} $ss_3v00]]}] \
            [fails_with "corners.tcl: corners ss_ss_100C_1v60_3v00 temp is 150.5 C, outside the temperature range*" {corners [list $ss_3v00 [string map {"temp 100" "temp 150.5"} $ss_3v00]]}] \
            [fails_with "corners.tcl: corners ss_ss_100C_1v60_3v00 temp is not a number: '100x'" {corners [list $ss_3v00 [string map {"temp 100" "temp 100x"} $ss_3v00]]}]
    }
} -result {ok ok ok}

test data-16 {a column's VCCD or VDDIO outside the rated range is refused} -body {
    in_scratch {
        list [fails_with "corners.tcl: columns max vccd is 1.96 V*" {corners {{max {process ff temp -40 vccd 1.95}} {max {process ff temp -40 vccd 1.96}}}}] \
            [fails_with "corners.tcl: column_vddio 3.30 max is 5.6 V*" {corners {{3.30 {min 3.00 max 3.60}} {3.30 {min 3.00 max 5.60}}}}]
    }
} -result {ok ok}

test data-17 {a kit path that holds a command is refused and runs nothing} -body {
    in_scratch {
        refused_without_running "corners.tcl: kits sky130 models holds a substitution other than \$PDK_ROOT*" {corners {{models  $PDK_ROOT} {models  [exec touch MARKER]}}}
    }
} -result {ok 0}

test data-18 {a models file that does not exist is refused before any run} -body {
    in_scratch {
        fails_with {the kit's models file $PDK_ROOT/nokit/libs.tech/combined/sky130.lib.spice does not exist*} {
            osib::bench::models_file [corners {{models  $PDK_ROOT/sky130A} {models  $PDK_ROOT/nokit}}]
        }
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

test data-20 {a data file of 1000000 bytes is read and one byte more is refused unread} -body {
    in_scratch {
        set channel [open big.tcl w]
        puts -nonewline $channel "set x {[string repeat a [expr {1000000 - 9}]]}\n"
        close $channel
        set size [file size big.tcl]
        set read [string length [dict get [osib::data::read big.tcl big.tcl] x]]
        set channel [open big.tcl a]
        puts -nonewline $channel " "
        close $channel
        list $size $read [fails_with "big.tcl: the file is larger than 1000000 bytes" {osib::data::read big.tcl big.tcl}]
    }
} -result {1000000 999991 ok}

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

# INPUT BUFFER STATE
test data-state-1 {an input_state without one of its keys is refused} -body {
    in_scratch {
        fails_with "pads/state_no_domain.tcl: input_state gives no domain" {tiny state_no_domain [list "domain vccd high 0" "high 0"]}
    }
} -result ok

test data-state-2 {an input_state with a key of its own is refused} -body {
    in_scratch {
        fails_with "pads/state_key.tcl: input_state: unknown key hold (known: node, domain, high, pins)" {tiny state_key [list "pins {IN 1}" "pins {IN 1} hold 1"]}
    }
} -result ok

test data-state-3 {an input_state node without the schematic name is refused} -body {
    in_scratch {
        fails_with "pads/state_no_schematic.tcl: input_state node gives no schematic name" {
            tiny state_no_schematic [list "node {extracted stage_out schematic xbuf.stage_out}" "node {extracted stage_out}"]
        }
    }
} -result ok

test data-state-4 {an input_state domain other than vddio or vccd is refused} -body {
    in_scratch {
        fails_with "pads/state_domain.tcl: input_state domain is 'ground', not vddio or vccd" {tiny state_domain [list "domain vccd" "domain ground"]}
    }
} -result ok

test data-state-5 {an input_state high other than 0 or 1 is refused} -body {
    in_scratch {
        fails_with "pads/state_high.tcl: input_state high is '2', not 0 or 1" {tiny state_high [list "high 0" "high 2"]}
    }
} -result ok

test data-state-6 {an input_state pin that is not a port is refused} -body {
    in_scratch {
        fails_with "pads/state_pin.tcl: input_state pins names IN_H, which is not a port of tiny_pad" {tiny state_pin [list "pins {IN 1}" "pins {IN_H 1}"]}
    }
} -result ok

test data-state-7 {an input_state pin level other than 0 or 1 is refused} -body {
    in_scratch {
        fails_with "pads/state_level.tcl: input_state pins: the level of IN is '2', not 0 or 1" {tiny state_level [list "pins {IN 1}" "pins {IN 2}"]}
    }
} -result ok

test data-state-8 {an input_state without a pin to read back is refused} -body {
    in_scratch {
        fails_with "pads/state_no_pins.tcl: input_state pins names no output to read back" {tiny state_no_pins [list "pins {IN 1}" "pins {}"]}
    }
} -result ok

test data-state-9 {an input_state pin without a domain is refused} -body {
    in_scratch {
        fails_with "pads/state_pad_pin.tcl: input_state pins: PAD has no entry in domains, so it has no level in volts" {
            tiny state_pad_pin [list "pins {IN 1}" "pins {PAD 1}"]
        }
    }
} -result ok

test data-mode-1 {the trip points come from the tiny pad's input configuration} -body {
    osib::pad::input_mode [osib::pad::load tiny $pads]
} -result input

test data-mode-2 {a pad with no Input configuration has no trip points and is refused} -body {
    in_scratch {
        fails_with "no_input has no Input configuration to take its trip points from" {
            osib::pad::input_mode [tiny no_input [list "    input  {pins {OE_N 1} model_type Input drives {}}\n" ""]]
        }
    }
} -result ok

cleanupTests
