source [file join [file dirname [file normalize [info script]]] helpers.tcl]

test options-1 {a made-up kit name is refused} -body {
    fails_with "unknown kit 'nokit'*" {osib::bench::setup gpiov2 {-kit nokit}}
} -result ok

test options-2 {an unknown pad is refused} -body {
    fails_with "unknown pad 'nopad'*" {osib::bench::setup nopad {}}
} -result ok

test options-3 {an unknown mode is refused} -body {
    fails_with "unknown mode 'push'*" {osib::bench::setup gpiov2 {-mode push -netlist schematic}}
} -result ok

test options-4 {an unknown corner is refused} -body {
    fails_with "unknown corner 'tt_tt_099C_1v80_3v30'*" {osib::bench::setup gpiov2 {-corner tt_tt_099C_1v80_3v30}}
} -result ok

test options-5 {an unknown option is refused} -body {
    fails_with "unknown option -vdd *" {osib::bench::setup gpiov2 {-vdd 3.3}}
} -result ok

test options-6 {a garbled number is refused} -body {
    fails_with "-vddio is not a number*" {osib::bench::setup gpiov2 {-vddio 3,3}}
} -result ok

test options-7 {the tt alias names the kit's typical pad corner} -body {
    dict get [osib::kit::corner [osib::kit::load sky130] tt] name
} -result tt_tt_025C_1v80_3v30

set option_cases [file join $tests_dir cases options]

# Option checks of osib::bench::checked, which runs before any netlist or
# simulator
proc checked {args} {
    osib::bench::checked xres4v2 [dict merge [osib::ibis::options] $args]
}

test options-8 {VDDIO just past either end of the rated range is refused, and at each end taken} -body {
    list [fails_with "-vddio is 5.51 V, outside the VDDIO range of 1.65 to 5.5 V*" {checked vddio 5.51}] \
        [fails_with "-vddio is 1.649 V, outside the VDDIO range*" {checked vddio 1.649}] \
        [dict get [checked vddio 5.50] vddio] [dict get [checked vddio 1.65] vddio]
} -result {ok ok 5.5 1.65}

test options-9 {a VDDIO of 1e9 is refused at once, and one that overflows or is garbled too} -body {
    set started [clock milliseconds]
    set verdicts [list [fails_with "-vddio is 1e+09 V, outside*" {checked vddio 1e9}] \
        [fails_with "-vddio overflows a double: '1e999'" {checked vddio 1e999}] \
        [fails_with "-vddio is not a number: '0x10'" {checked vddio 0x10}]]
    list {*}$verdicts [expr {[clock milliseconds] - $started < 5000}]
} -result {ok ok ok 1}

test options-10 {a temperature just past the house limit is refused, and at it taken} -body {
    list [fails_with "-temp is 150.1 C, outside the temperature range (a house limit) of -55 to 150 C*" {checked temp 150.1}] \
        [fails_with "-temp is -55.1 C, outside*" {checked temp -55.1}] \
        [dict get [checked temp 150] temp] [dict get [checked temp -55] temp] [dict get [checked temp 010] temp]
} -result {ok ok 150.0 -55.0 10.0}

test options-11 {-out that is a file or cannot be made is refused} -body {
    list [fails_with "-out * is a file, not a folder" {osib::writable_folder [file join $project_dir README.md] -out}] \
        [fails_with "-out * cannot be made: *" {osib::writable_folder /dev/null/ibis -out}]
} -result {ok ok}

test options-12 {a writable -out is taken and left without a probe file} -body {
    in_scratch {
        osib::writable_folder out/ibis -out
        list [file isdirectory out/ibis] [glob -nocomplain -directory out/ibis *]
    }
} -result {1 {}}

test options-13 {a mode given twice is refused before the set-up and the netlist} -body {
    fails_with "-modes names strong twice" {osib::ibis::run gpiov2 {-modes strong,input,strong -netlist schematic -out /dev/null/ibis}}
} -result ok

test options-14 {empty, model-less or wrongly loading header files are refused} -body {
    set netlist [file join $option_cases netlist_inside.sp]
    list [fails_with "-header *header_empty.spice is empty" {checked header [file join $option_cases header_empty.spice] netlist $netlist}] \
        [fails_with "-header *header_no_models.spice holds no model section*" {checked header [file join $option_cases header_no_models.spice] netlist $netlist}] \
        [fails_with "-header *header_missing_load.spice loads *nokit_models.spice, which does not exist" {checked header [file join $option_cases header_missing_load.spice] netlist $netlist}] \
        [dict exists [checked header [file join $option_cases header_inside.spice] netlist $netlist] pad]
} -result {ok ok ok 1}

test options-15 {empty or subcircuit-less netlist files are refused} -body {
    set header [file join $option_cases header_inside.spice]
    list [fails_with "-netlist *netlist_empty.sp is empty" {checked header $header netlist [file join $option_cases netlist_empty.sp]}] \
        [fails_with "-netlist *netlist_no_subckt.sp holds no subcircuit sky130_fd_io__top_xres4v2" {checked header $header netlist [file join $option_cases netlist_no_subckt.sp]}] \
        [fails_with "-netlist *netlist_missing_include.sp includes nokit_cells.sp*, which does not exist" {checked header $header netlist [file join $option_cases netlist_missing_include.sp]}] \
        [fails_with "-netlist * does not exist or cannot be read" {checked header $header netlist [file join $option_cases nokit.sp]}]
} -result {ok ok ok ok}

test options-16 {-netlist FILE without -header is refused, and -header with a named netlist is taken} -body {
    list [fails_with "-netlist is schematic or extracted, or a file given with -header" {checked netlist [file join $option_cases netlist_inside.sp]}] \
        [dict exists [checked header [file join $option_cases header_inside.spice] netlist schematic] pad]
} -result {ok 1}

test options-17 {columns of an unknown name or an unknown nominal VDDIO are refused before the netlist} -body {
    list [fails_with "unknown IBIS column 'mid'*" {osib::bench::column_names {typ mid} [checked]}] \
        [fails_with "no IBIS min and max columns for a nominal VDDIO of 2.5 V*" {osib::bench::column_names {typ min} [checked vddio 2.5]}] \
        [osib::bench::column_names {typ} [checked vddio 2.5]]
} -result {ok ok {}}

test options-18 {-jobs outside 1 to 1024 is refused} -body {
    list [fails_with "-jobs must be a count from 1 to 1024: '0'" {checked jobs 0}] \
        [fails_with "-jobs must be a count from 1 to 1024: '1025'" {checked jobs 1025}] \
        [dict get [checked jobs 1024] jobs]
} -result {ok ok 1024}

cleanupTests
