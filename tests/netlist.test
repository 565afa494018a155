source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set cases [file join $tests_dir cases netlist]
set hierarchy [osib::netlist::logical_lines [osib::read_file [file join $cases hierarchy.sp]]]

proc test_kit {} {
    global cases
    dict create bins [file join $cases bins.spice] layout /nonexistent substitutions {
        {from sky130_fd_pr__esd_nfet_g5v0d10v5 to sky130_fd_pr__nfet_g5v0d10v5 reason "out of bin"}
    }
}

proc test_bins {} {
    osib::kit::model_bins [test_kit]
}

proc line_of {lines name {subckt ""}} {
    set inside [expr {$subckt eq ""}]
    foreach line $lines {
        set first [lindex [osib::netlist::words $line] 0]
        if {[string equal -nocase $first .subckt]} {
            set inside [expr {$subckt eq "" || [lindex [osib::netlist::words $line] 1] eq $subckt}]
        } elseif {$inside && $first eq $name} {
            return $line
        }
    }
    return ""
}

# READING
test netlist-1 {continuation lines join across comment lines} -body {
    osib::netlist::logical_lines "x1 a b\n* note\n+ c d\n+ w=1\n* tail"
} -result {{x1 a b c d w=1} {* note} {* tail}}

test netlist-2 {placements count every path below top, and a cell outside it is absent} -body {
    set counts [osib::netlist::placements $hierarchy [osib::netlist::subckts $hierarchy] top]
    list [dict get $counts driver] [dict get $counts strap] [dict get $counts clamp] [dict exists $counts unused]
} -result {1 2 2 0}

test netlist-3 {an element gives its nodes, model and parameters} -body {
    set element [osib::netlist::element [line_of $hierarchy xbig]]
    list [dict get $element nodes] [dict get $element model] [dict get $element parameters]
} -result {{pad g vss vss} sky130_fd_pr__esd_nfet_g5v0d10v5 {m 1 w 40.31 l 0.55}}

# LAYOUT CHANGES
test netlist-4 {a pin change moves one node of one instance} -body {
    lassign [osib::netlist::apply_layout $hierarchy {{subckt top instance xc1 pin 5 net c1_stub reason stub}} top] lines applied
    list [line_of $lines xc1 top] [line_of $lines xc2 top] [llength $applied]
} -result {{xc1 vss pad vdd vss c1_stub clamp} {xc2 vss vdd vdd vss vdd clamp} 1}

test netlist-5 {a path change clones the shared strap for its placement alone} -body {
    lassign [osib::netlist::apply_layout $hierarchy {{top top paths {xdrv/xs1/r1 xdrv/xs1/r2} set {w 0.65} reason strap}} top] lines applied
    list [line_of $lines xs1 driver] [line_of $lines xs2 driver] \
        [line_of $lines r1 strap] [line_of $lines r1 strap_p1] [line_of $lines r2 strap_p1]
} -result {{xs1 pad n1 strap_p1} {xs2 n1 vss strap} {r1 a mid sky130_fd_pr__res_generic_m2 w=0.26 l=0.01} {r1 a mid sky130_fd_pr__res_generic_m2 w=0.65 l=0.01} {r2 b mid sky130_fd_pr__res_generic_m2 w=0.65 l=0.01}}

test netlist-6 {a path through a cell placed once changes it in place} -body {
    lassign [osib::netlist::apply_layout $hierarchy {{top top paths {xdrv/xbig} set {w 41} reason size}} top] lines applied
    list [line_of $lines xbig driver] [llength $lines] [llength $hierarchy]
} -result [list "xbig pad g vss vss sky130_fd_pr__esd_nfet_g5v0d10v5 m=1 w=41 l=0.55" [llength $hierarchy] [llength $hierarchy]]

test netlist-7 {a change whose subcircuit, instance, node or parameter is missing fails with its name} -body {
    list \
        [fails_with "*no subcircuit nocell" {osib::netlist::apply_layout $hierarchy {{subckt nocell instance x1 set {w 1} reason r}} top}] \
        [fails_with "subcircuit clamp has no instance x9" {osib::netlist::apply_layout $hierarchy {{subckt clamp instance x9 set {w 1} reason r}} top}] \
        [fails_with "top/xc1 has no node 6" {osib::netlist::apply_layout $hierarchy {{subckt top instance xc1 pin 6 net n reason r}} top}] \
        [fails_with "clamp/x1 has no parameter ad" {osib::netlist::apply_layout $hierarchy {{subckt clamp instance x1 set {ad 1} reason r}} top}] \
        [fails_with "xdrv/xs1/r9: no device r9 below top" {osib::netlist::apply_layout $hierarchy {{top top paths {xdrv/xs1/r9} set {w 1} reason r}} top}]
} -result {ok ok ok ok ok}

# STAND-INS
test netlist-8 {bins are read across comment lines, and a missing bin or limit fails} -body {
    list [test_bins] \
        [fails_with "*has no bins of sky130_fd_pr__nfet_01v8" {osib::netlist::bins [osib::read_file [file join $cases bins.spice]] sky130_fd_pr__nfet_01v8}] \
        [fails_with "bin of m has no lmin" {osib::netlist::bins ".model m_model.0 nmos\n+ lmax = 1e-6 wmin = 1e-6 wmax = 2e-6" m}]
} -result {{sky130_fd_pr__esd_nfet_g5v0d10v5 {{5.45e-7 1.05e-6 1.7495e-5 0.000105}}} ok ok}

test netlist-9 {a size just inside and just outside the bin, in W and in L} -body {
    set bins [dict get [test_bins] sky130_fd_pr__esd_nfet_g5v0d10v5]
    list [osib::netlist::in_bin $bins 17.495 0.6] [osib::netlist::in_bin $bins 17.49 0.6] \
        [osib::netlist::in_bin $bins 40.31 1.05] [osib::netlist::in_bin $bins 40.31 1.06]
} -result {1 0 1 0}

test netlist-10 {stand-ins replace the out-of-bin device where it is placed and leave the in-range one} -body {
    lassign [osib::netlist::stand_ins $hierarchy [dict get [test_kit] substitutions] [test_bins] top] lines replaced
    list [line_of $lines x1 clamp] [line_of $lines xbig driver] [line_of $lines xu unused] $replaced \
        [osib::netlist::placed_count $lines top [lindex $replaced 0]]
} -result {{x1 pad gate vgnd vgnd sky130_fd_pr__nfet_g5v0d10v5 m=1 w=5.4 l=0.6} {xbig pad g vss vss sky130_fd_pr__esd_nfet_g5v0d10v5 m=1 w=40.31 l=0.55} {xu pad pad vss vss sky130_fd_pr__esd_nfet_g5v0d10v5 m=1 w=5.4 l=0.6} {{{clamp x1 5.4 0.6}}} 2}

test netlist-11 {a device of the rule's model without W fails} -body {
    fails_with "clamp/x1 has no w" {
        osib::netlist::stand_ins [list ".subckt clamp a b" "x1 a b b b sky130_fd_pr__esd_nfet_g5v0d10v5 l=0.6" ".ends"] \
            [dict get [test_kit] substitutions] [test_bins]
    }
} -result ok

# NETLIST FILES
test netlist-12 {a wrapper that includes one netlist is named by it} -body {
    in_scratch {
        osib::write_file build/netlist/pad.extracted.sp "* extracted\n* substituted: X1 W=5.57 L=0.6: a -> b (r)\nX1 a b c\n"
        osib::write_file cells.spice "* The cells of bench ibis\n.include \"[file join [pwd] build/netlist/pad.extracted.sp]\"\n"
        osib::write_file build/netlist/pad.sp "* schematic\n"
        list [osib::kit::netlist_name cells.spice pad] [osib::kit::netlist_name build/netlist/pad.sp pad] \
            [osib::kit::netlist_name cells.spice other] [osib::kit::listed_substitutions cells.spice]
    }
} -result {extracted schematic {file pad.extracted.sp} {{X1 W=5.57 L=0.6: a -> b (r)}}}

# THE KIT'S SCHEMATIC
# Every line of the prepared schematic that differs from the kit's must be
# one of the listed changes: a node moved to a listed net, listed
# parameter values, or a cell swapped for its clone. Clones are appended
# and equal their cell but for the same kinds of edit.
proc parameter_edit {before after allowed} {
    set old [osib::netlist::element $before]
    set new [osib::netlist::element $after]
    if {[dict get $old nodes] ne [dict get $new nodes]} {
        return 0
    }
    set model_ok [expr {[dict get $old model] eq [dict get $new model]
        || [regexp "^[dict get $old model]_p\\d+$" [dict get $new model]]}]
    dict for {key value} [dict get $new parameters] {
        if {[dict get $old parameters $key] ne $value && ![dict exists $allowed [string tolower $key] $value]} {
            return 0
        }
    }
    return $model_ok
}

proc node_edit {before after nets} {
    set old [osib::netlist::words $before]
    set new [osib::netlist::words $after]
    if {[llength $old] != [llength $new]} {
        return 0
    }
    set moved 0
    foreach a $old b $new {
        if {$a ne $b} {
            if {$b ni $nets} {
                return 0
            }
            incr moved
        }
    }
    expr {$moved == 1}
}

test netlist-13 {the prepared schematics differ from the kit's exactly at the listed changes} -body {
    set kit [osib::kit::load sky130]
    set original [osib::netlist::logical_lines [osib::read_file [dict get $kit netlist]]]
    set changes [dict get $kit layout_changes]
    set nets [lmap change $changes {expr {[dict exists $change net] ? [dict get $change net] : [continue]}}]
    set allowed [dict create]
    foreach change $changes {
        if {[dict exists $change set]} {
            dict for {key value} [dict get $change set] {
                dict set allowed [string tolower $key] $value 1
            }
        }
    }
    set problems {}
    foreach pad {gpiov2 xres4v2} {
        set top [dict get [osib::pad::load $pad] subckt]
        lassign [osib::netlist::apply_layout $original $changes $top] prepared applied
        set edited 0
        for {set index 0} {$index < [llength $original]} {incr index} {
            set before [lindex $original $index]
            set after [lindex $prepared $index]
            if {$before eq $after} {
                continue
            }
            incr edited
            if {![node_edit $before $after $nets] && ![parameter_edit $before $after $allowed]} {
                lappend problems "$pad line $index: $after"
            }
        }
        set subckts [osib::netlist::subckts $original]
        set cell ""
        for {set index [llength $original]} {$index < [llength $prepared]} {incr index} {
            set line [lindex $prepared $index]
            set words [osib::netlist::words $line]
            if {[string equal -nocase [lindex $words 0] .subckt]} {
                if {![regexp {^(.*)_p\d+$} [lindex $words 1] -> name] || ![dict exists $subckts [string tolower $name]]} {
                    lappend problems "$pad: appended cell [lindex $words 1] is no clone"
                    continue
                }
                set first [dict get $subckts [string tolower $name] first]
                set offset [expr {$index - $first}]
                continue
            }
            if {$line eq ""} {
                continue
            }
            set before [lindex $original [expr {$index - $offset}]]
            if {$line ne $before && ![parameter_edit $before $line $allowed]} {
                lappend problems "$pad appended line $index: $line"
            }
        }
        if {!$edited} {
            lappend problems "$pad: no line edited"
        }
    }
    set problems
} -result {}

# Every device that a path entry changes is a metal short. Its resistance
# at the schematic's size and at the layout's, with the kit's sheet
# resistance, stays under 0.2 ohm. The largest is a 0.31 um metal1 stub of
# the xres4v2 RC filter, drawn 0.26 um wide.
test netlist-14 {every listed path is a metal short of under 0.2 ohm before and after} -body {
    set kit [osib::kit::load sky130]
    set sheets [osib::read_file [file join [file dirname [dict get $kit bins]] parameters_res_nom.spice]]
    set original [osib::netlist::logical_lines [osib::read_file [dict get $kit netlist]]]
    set subckts [osib::netlist::subckts $original]
    set problems {}
    set worst 0.0
    set count 0
    foreach change [dict get $kit layout_changes] {
        if {![dict exists $change paths]} {
            continue
        }
        set settings [dict create {*}[string tolower [dict get $change set]]]
        foreach path [dict get $change paths] {
            set cell [dict get $change top]
            foreach instance [lrange [split $path /] 0 end-1] {
                set index [osib::netlist::find_instance $original $subckts $cell $instance]
                set cell [dict get [osib::netlist::element [lindex $original $index]] model]
            }
            set element [osib::netlist::element [lindex $original [osib::netlist::find_instance $original $subckts $cell [lindex [split $path /] end]]]]
            set model [dict get $element model]
            if {![regexp {^sky130_fd_pr__res_generic_m\d$} $model]} {
                lappend problems "$path is a $model"
                continue
            }
            if {![regexp "sw_${model}_rs = .(\[0-9.\]+)" $sheets -> sheet]} {
                lappend problems "no sheet resistance of $model"
                continue
            }
            set before [dict get $element parameters]
            set after [dict merge $before $settings]
            foreach size [list $before $after] {
                set ohms [expr {$sheet * [dict get $size l] / [dict get $size w]}]
                set worst [expr {max($worst, $ohms)}]
            }
            incr count
        }
    }
    list $problems [expr {$count > 100}] [expr {$worst < 0.2}] [format %.3f $worst]
} -result {{} 1 1 0.148}

# EXTRACTED NETLIST
set excerpt [osib::read_file [file join $tests_dir fixtures extracted gpiov2_excerpt.spice]]

proc excerpt_kit {} {
    dict merge [test_kit] [dict create layout /opt/kit/mag extracted_options {{.option rshunt=1e12}} \
        shorted_resistors [dict get [osib::kit::load sky130] shorted_resistors] internal_nodes {drain 1 source 1 body 3}]
}

test netlist-15 {the extracted stand-ins replace both out-of-bin devices by name and leave an in-range one} -body {
    set pad [osib::pad::load gpiov2]
    set text [string map [list ".ends" "X9999 PAD VSSIO VSSIO VSSIO sky130_fd_pr__esd_nfet_g5v0d10v5 ad=1 pd=1 as=1 ps=1 w=40.31 l=0.55\n.ends"] $excerpt]
    lassign [osib::kit::finish_extracted [excerpt_kit] $pad $text {2}] written applied
    set lines [split $written \n]
    list [lmap line $applied {lindex $line 0}] \
        [llength [lsearch -all -glob $lines "X520 * sky130_fd_pr__nfet_g5v0d10v5 *"]] \
        [llength [lsearch -all -glob $lines "X1663 * sky130_fd_pr__nfet_g5v0d10v5 *"]] \
        [llength [lsearch -all -glob $lines "X9999 * sky130_fd_pr__esd_nfet_g5v0d10v5 *"]] \
        [llength [lsearch -all -glob $lines "* substituted: X520 W=5.57 L=0.6:*"]]
} -result {{X520 X1663} 1 1 1 1}

test netlist-16 {an extraction with one stand-in device too few stops the run} -body {
    set pad [osib::pad::load gpiov2]
    set text [join [lsearch -all -inline -not -glob [split $excerpt \n] "X1663 *"] \n]
    fails_with "the stand-in for sky130_fd_pr__esd_nfet_g5v0d10v5 matched 1 devices of the extracted sky130_fd_io__top_gpiov2, and the schematic places 2" {
        osib::kit::finish_extracted [excerpt_kit] $pad $text {2}
    }
} -result ok

test netlist-17 {ports out of the pad's order, a missing cell and a nested cell are refused} -body {
    set pad [osib::pad::load gpiov2]
    list \
        [fails_with "the ports of the extracted sky130_fd_io__top_gpiov2 are not in the order of pads/gpiov2.tcl:*" {
            osib::kit::finish_extracted [excerpt_kit] $pad [string map {"AMUXBUS_A AMUXBUS_B" "AMUXBUS_B AMUXBUS_A"} $excerpt] {2}
        }] \
        [fails_with "the extracted netlist has no subcircuit sky130_fd_io__top_gpiov2" {
            osib::kit::finish_extracted [excerpt_kit] $pad [string map {sky130_fd_io__top_gpiov2 other} $excerpt] {2}
        }] \
        [fails_with "the extracted netlist is not flat: *" {
            osib::kit::finish_extracted [excerpt_kit] $pad "$excerpt\n.subckt inner a b\n.ends inner\n" {2}
        }]
} -result {ok ok ok}

test netlist-18 {a failed match, a failed run and a missing extracted file are refused with signoff's words} -body {
    in_scratch {
        set source [file join [pwd] cell.spice]
        list \
            [fails_with "signoff extract: the layout of cell does not match build/netlist/cell.prepared.sp: esd_nfet_g5v0d10v5: 2 in the layout, 0 in the schematic" {
                osib::kit::extract_outcome cell 1 "FAIL  cell: esd_nfet_g5v0d10v5: 2 in the layout, 0 in the schematic" $source
            }] \
            [fails_with "signoff extract of cell failed: SIGNOFF ERROR: no cell has a layout" {
                osib::kit::extract_outcome cell 2 "SIGNOFF ERROR: no cell has a layout" $source
            }] \
            [fails_with "signoff extract wrote no cell.spice for cell" {
                osib::kit::extract_outcome cell 0 "wrote build/extracted/cell.spice" $source
            }]
    }
} -result {ok ok ok}

test netlist-19 {a missing layout is refused before signoff runs} -body {
    fails_with "no layout of sky130_fd_io__top_gpiov2: cannot read /opt/kit/mag/sky130_fd_io__top_gpiov2.mag" {
        osib::kit::extract [excerpt_kit] sky130_fd_io__top_gpiov2
    }
} -result ok

# NEWTON CURRENT TOLERANCE
test netlist-22 {the written extracted netlist ends with rshunt and the 100 pA abstol of the kit file} -body {
    set pad [osib::pad::load gpiov2]
    set kit [dict merge [excerpt_kit] [dict create extracted_options [dict get [osib::kit::load sky130] extracted_options]]]
    lassign [osib::kit::finish_extracted $kit $pad $excerpt {2}] written
    lrange [lsearch -all -inline -glob [split $written \n] .option*] 0 end
} -result {{.option rshunt=1e12} {.option abstol=1e-10}}

test netlist-23 {the abstol of a deck's files: ngspice's own, the netlist's, the last one, a wrapper's include} -body {
    in_scratch {
        osib::write_file plain.sp "R1 a 0 1k\n"
        osib::write_file tolerant.sp "R1 a 0 1k\n.option rshunt=1e12\n.OPTIONS reltol=1e-3 ABSTOL=1e-10\n"
        osib::write_file twice.sp ".option abstol=1e-9\n.option abstol=1e-11\n"
        osib::write_file wrapper.sp "* wrapper\n.include \"[file join [pwd] tolerant.sp]\"\n"
        osib::write_file garbled.sp ".option abstol=tiny\n"
        list [osib::kit::deck_abstol {plain.sp}] [osib::kit::deck_abstol {"" tolerant.sp}] \
            [osib::kit::deck_abstol {twice.sp}] [osib::kit::deck_abstol {twice.sp plain.sp}] \
            [osib::kit::deck_abstol {wrapper.sp}] \
            [fails_with "the abstol of garbled.sp is not a number: 'tiny'" {osib::kit::deck_abstol {garbled.sp}}] \
            [fails_with "cannot read *missing.sp" {osib::kit::deck_abstol {missing.sp}}]
    }
} -result {1e-12 1e-10 1e-11 1e-11 1e-10 ok ok}

# SHUNT
# Each divider node sits at 1.65 V and feeds 1.65 pA into PAD. With a shunt
# of 1e12 ohm to ground it sits at 1.1 V and feeds 1.1 pA, so twenty move
# the PAD current by 11 pA. The bound is 22 nodes times 3.3 V over 1e12 ohm.
proc shunt_current {shunt} {
    global cases
    set deck "* shunt probe\n.include [file join $cases shunt.sp]\nVdd vdd 0 3.3\nVpad pad 0 0\nX1 vdd pad dividers\n$shunt\n.control\nop\nprint i(Vpad)\n.endc\n.end\n"
    osib::write_file deck.sp $deck
    set log [exec env -u SPICE_USERINIT_DIR ngspice -b deck.sp 2>@1]
    if {![regexp {i\(vpad\)\s*=\s*(\S+)} $log -> current]} {
        error "no PAD current in: $log"
    }
    return $current
}

test netlist-20 {the shunts move the high-Z current as worked by hand and within the node bound} -body {
    in_scratch {
        set without [shunt_current ""]
        set with [shunt_current ".option rshunt=1e12"]
        set delta [expr {$with - $without}]
        set nodes [osib::netlist::node_count [osib::netlist::logical_lines [osib::read_file [file join $cases shunt.sp]]]]
        list $nodes [near [expr {abs($delta)}] 11e-12 0.01] [near [osib::netlist::shunt_check $delta $nodes 3.3 1e12] 72.6e-12 1e-9]
    }
} -result {22 1 1}

test netlist-21 {a shunt current just past the node bound fails, in either sign} -body {
    list [fails_with "the shunts moved the current by 7.27e-11 A, more than 22 nodes*" {osib::netlist::shunt_check 72.7e-12 22 3.3 1e12}] \
        [fails_with "the shunts moved the current by -7.27e-11 A*" {osib::netlist::shunt_check -72.7e-12 22 3.3 1e12}] \
        [near [osib::netlist::shunt_check -72.5e-12 22 3.3 1e12] 72.6e-12 1e-9]
} -result {ok ok 1}
