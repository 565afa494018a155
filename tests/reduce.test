source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set cases [file join $tests_dir cases reduce]
set shorted [dict get [osib::kit::load sky130] shorted_resistors]

proc case_lines {name} {
    global cases
    osib::netlist::logical_lines [osib::read_file [file join $cases $name]]
}

# Element lines of a subcircuit, without comments
proc body {lines} {
    lmap line $lines {
        if {[string index $line 0] in {* . ""}} continue
        set line
    }
}

proc reduced {name subckt} {
    global shorted
    osib::reduce::netlist [case_lines $name] $subckt $shorted
}

# PARALLEL TRANSISTORS
test reduce-1 {an ordered group and a group with drain and source swapped each become one line with the summed m} -body {
    lassign [reduced parallel.sp cells] lines counts
    list [body $lines] [lindex $counts 0]
} -result {{{X1 d g s b sky130_fd_pr__nfet_01v8 ad=0.2109 pd=2.05 as=0.0888 ps=0.98 w=0.74 l=0.15 m=4} {X4 dp gp sp bp sky130_fd_pr__pfet_01v8 ad=0.42 pd=3.28 as=0.1125 ps=1.25 w=1 l=0.15 m=3}} {transistors 6 -> 2: 4 merged into a parallel instance by m, 2 of them with drain and source swapped}}

test reduce-2 {instances that differ only in junction geometry, or in one other parameter, stay apart} -body {
    lassign [reduced apart.sp apart] lines counts
    list [lmap line [body $lines] {lindex $line 0}] [lindex [body $lines] 0] [lindex $counts 0]
} -result {{X1 X2 X3 X4 X5} {X1 d g s b sky130_fd_pr__nfet_g5v0d10v5 ad=0.265 pd=2.53 as=0.14 ps=1.28 w=1 l=0.6 m=2} {transistors 6 -> 5: 1 merged into a parallel instance by m, 0 of them with drain and source swapped}}

# Terminal currents of cells (parallel.sp), of its reduced form and of a
# control whose swapped instances have their nodes swapped back but not
# their junctions, each at three biases, side by side in one deck. The
# biases of d g s b are saturation, the linear region with the body
# reversed, and drain and source in exchanged roles with the drain
# junction forward by 0.5 V, so that a wrong ad or pd shows in the body
# current. The nfet group sees the first four, the pfet group the last four.
set biases {
    {1.8 1.8 0 0 0 0 1.8 1.8}
    {0.1 1.2 0 -0.3 1.7 0.6 1.8 2.1}
    {0.2 1.0 1.5 0.7 1.6 0.8 0.3 1.1}
}
set terminals {d g s b dp gp sp bp}

proc form_currents {log form} {
    global biases terminals
    set currents {}
    for {set bias 1} {$bias <= [llength $biases]} {incr bias} {
        foreach terminal $terminals {
            if {![regexp -line "^i\\(v${form}${bias}_$terminal\\)\\s*=\\s*(\\S+)" $log -> current]} {
                error "no current of v${form}${bias}_$terminal in: $log"
            }
            lappend currents [osib::number $current "i(v${form}${bias}_$terminal)"]
        }
    }
    return $currents
}

proc current_deck {} {
    global biases terminals
    set deck "* parallel transistors against their reduced lines\n"
    append deck ".lib \"$::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice\" tt\n"
    append deck ".include \"forms.sp\"\n"
    set printed {}
    foreach form {o r n} cell {cells cells_reduced cells_control} {
        set bias 0
        foreach volts $biases {
            incr bias
            set nodes [lmap terminal $terminals {set terminal ${form}${bias}_$terminal}]
            append deck "X$form$bias [join $nodes] $cell\n"
            foreach node $nodes volt $volts {
                append deck "V$node $node 0 $volt\n"
                lappend printed "i(v$node)"
            }
        }
    }
    append deck ".control\nset numdgt=15\nop\nprint [join $printed]\n.endc\n.end\n"
}

# Largest difference of a form from the original, relative to the largest
# terminal current of its group at that bias. The body currents of a few pA
# differ between the forms by about 1e-16 A, the same with reltol 1e-9 and
# abstol 1e-18 or with gmin 1e-18, which is round-off beside drain currents
# of up to 1.4 mA. A bound relative to each terminal alone would read it.
proc worst {original form} {
    set worst 0.0
    for {set first 0} {$first < [llength $original]} {incr first 4} {
        set want [lrange $original $first [expr {$first + 3}]]
        set have [lrange $form $first [expr {$first + 3}]]
        set scale [tcl::mathfunc::max {*}[lmap current $want {expr {abs($current)}}]]
        foreach one $want other $have {
            set worst [expr {max($worst, abs($other - $one) / $scale)}]
        }
    }
    return $worst
}

test reduce-3 {in ngspice the reduced groups carry their instances' terminal currents within 1e-8 at three biases, and the control does not} -body {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set, and the deck needs the kit's models"
    }
    in_scratch {
        set original [case_lines parallel.sp]
        lassign [reduced parallel.sp cells] lines
        set forms [join $original \n]\n
        append forms [string map {"cells " "cells_reduced " "cells\n" "cells_reduced\n"} "[join $lines \n]\n"]
        set control {}
        foreach line $original {
            if {[lindex $line 0] in {X5 X6}} {
                set words [osib::netlist::words $line]
                set line [join [lreplace $words 1 3 [lindex $words 3] [lindex $words 2] [lindex $words 1]]]
            }
            lappend control $line
        }
        append forms [string map {"cells " "cells_control " "cells\n" "cells_control\n"} "[join $control \n]\n"]
        osib::write_file forms.sp $forms
        osib::write_file deck.sp [current_deck]
        file copy [file join $::project_dir decks spiceinit] .spiceinit
        set log [exec env -u SPICE_USERINIT_DIR ngspice -b deck.sp 2>@1]
        set want [form_currents $log o]
        set reduced [worst $want [form_currents $log r]]
        set control [worst $want [form_currents $log n]]
        list [expr {$reduced <= 1e-8}] [expr {$control > 1e-6}]
    }
} -result {1 1}

# METAL RESISTORS AND CAPACITORS
set shorts_result [lrange {
    {R1 A B sky130_fd_pr__res_generic_m1 w=0.26 l=10m}
    {Rfloat0 A 0 1e15}
    {C1 A C 5e-16}
    {C2 x_mid B 2e-16}
    {C3 x_alpha G 3e-16}
    {C4 net_1_0_1_0 G 4e-16}
    {C8 B C 8e-16}
    {X1 A A sky130_fd_pr__res_generic_po w=0.33 l=4}
    {X2 A G C C sky130_fd_pr__nfet_01v8 ad=0.2109 pd=2.05 as=0.0888 ps=0.98 w=0.74 l=0.15 m=2}
} 0 end]

test reduce-4 {metal shorts keep the port pair, rename an inner net to its port and name inner pairs by the rule} -body {
    lassign [reduced shorts.sp shorts] lines counts
    list [body $lines] {*}$counts
} -result [list $shorts_result \
    {transistors 2 -> 1: 1 merged into a parallel instance by m, 0 of them with drain and source swapped} \
    {metal resistors 7: 4 shorted, 1 kept between two ports, 2 dropped with both ends on one net} \
    {capacitors 8 -> 5: 2 summed into a parallel one, 1 dropped with both ends on one net}]

test reduce-5 {the inner pairs take the same name with their two nodes in the other order} -body {
    set lines {}
    foreach line [case_lines shorts.sp] {
        if {[lindex $line 0] in {R3 R4 R5 R6}} {
            set words [osib::netlist::words $line]
            set line [join [lreplace $words 1 2 [lindex $words 2] [lindex $words 1]]]
        }
        lappend lines $line
    }
    lassign [osib::reduce::netlist $lines shorts $shorted] lines
    body $lines
} -result $shorts_result

test reduce-6 {the reduction of a netlist gives the same text every time} -body {
    set first [reduced shorts.sp shorts]
    set same 1
    for {set run 0} {$run < 3} {incr run} {
        set same [expr {$same && [reduced shorts.sp shorts] eq $first}]
    }
    set same
} -result 1

# GARBLED INPUT
test reduce-7 {a transistor without w, a resistor with one node and a missing cell fail} -body {
    list [fails_with "cut/X1 has no w: *" {reduced no_width.sp cut}] \
        [fails_with "cut/R1 needs two nodes and a value or model: *" {reduced one_node.sp cut}] \
        [fails_with "the netlist to reduce has no subcircuit other" {reduced one_node.sp other}]
} -result {ok ok ok}

# EXTRACTED NETLIST
test reduce-8 {the extracted netlist lists each step's counts after the stand-ins} -body {
    set excerpt [osib::read_file [file join $tests_dir fixtures extracted gpiov2_excerpt.spice]]
    set kit [dict create layout /opt/kit/mag extracted_options {} shorted_resistors $shorted internal_nodes {drain 1 source 1 body 3} \
        bins [file join $tests_dir cases netlist bins.spice] substitutions {
            {from sky130_fd_pr__esd_nfet_g5v0d10v5 to sky130_fd_pr__nfet_g5v0d10v5 reason "out of bin"}
        }]
    lassign [osib::kit::finish_extracted $kit [osib::pad::load gpiov2] $excerpt {2}] written
    set header [lsearch -all -inline -regexp [split $written \n] {^\* (substituted|reduced):}]
    list [lmap line $header {lindex $line 1}] {*}[lrange $header 2 end] \
        [llength [lsearch -all -glob [split $written \n] "R* sky130_fd_pr__res_generic_m1 *"]]
} -result {{substituted: substituted: reduced: reduced: reduced:} {* reduced: transistors 10 -> 10: 0 merged into a parallel instance by m, 0 of them with drain and source swapped} {* reduced: metal resistors 3: 3 shorted, 0 kept between two ports, 0 dropped with both ends on one net} {* reduced: capacitors 6 -> 6: 0 summed into a parallel one, 0 dropped with both ends on one net} 0}

# SHUNTS
# By hand, stack.sp: X1015 goes into X266 (drain n8, source net29, body
# vdd) and X2037 into X721 (drain net29, source vdd, body vdd), so n8 loses
# 1 node, net29 2 and vdd 3 + 1 + 3. shorts.sp: x_inner joins A, the
# generated net_12_5_3_75_m1 joins x_mid, x_beta joins x_alpha and
# net_2_0_1_0 joins net_1_0_1_0, and X3 goes into X2 (drain A, source and
# body C).
test reduce-shunt-1 {each transistor merged away gives its drain and source one node and its body three, and a short gives the net it joins one} -body {
    lassign [osib::reduce::netlist [case_lines stack.sp] stack $shorted {drain 1 source 1 body 3}] lines counts lost
    lassign [osib::reduce::netlist [case_lines shorts.sp] shorts $shorted {drain 1 source 1 body 3}] - - joined
    list [lsort -stride 2 $lost] [osib::reduce::shunt_lines $lost 1e12] [lsort -stride 2 $joined]
} -result {{n8 1 net29 2 vdd 7} {{Rshunt_reduced_0 n8 0 1e+12} {Rshunt_reduced_1 net29 0 5e+11} {Rshunt_reduced_2 vdd 0 1.42857e+11}} {A 2 C 4 net_1_0_1_0 1 x_alpha 1 x_mid 1}}

# The stack node sits where rshunt puts it, because the pfets leak less
# than the 1e12 ohm shunts. Merged by m, two instances' internal nodes and
# their shunts are gone, and the resistors of shunt_lines give them back.
test reduce-shunt-2 {in ngspice at ss and 100 C the merged stack with its shunts given back holds net29 where the fingers did, and without them 20% away} -body {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set, and the deck needs the kit's models"
    }
    in_scratch {
        set original [case_lines stack.sp]
        lassign [osib::reduce::netlist $original stack $shorted {drain 1 source 1 body 3}] lines
        lassign [osib::reduce::netlist $original stack $shorted {drain 1 source 1 body 3} 1e12] shunted
        set forms [join $original \n]\n
        append forms [string map {"stack " "stack_merged " "stack\n" "stack_merged\n"} "[join $lines \n]\n"]
        append forms [string map {"stack " "stack_shunted " "stack\n" "stack_shunted\n"} "[join $shunted \n]\n"]
        osib::write_file forms.sp $forms
        set deck "* stacks merged and not\n.lib \"$::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice\" ss\n"
        append deck ".include \"forms.sp\"\n.option scale=1e-6\n.option rshunt=1e12\n.temp 100\nVdd vdd 0 3\nVg g 0 3\nVn n8 0 0\n"
        foreach form {a b c} cell {stack stack_merged stack_shunted} {
            append deck "X$form n8 g g vdd $cell\n"
        }
        append deck ".control\nset numdgt=12\nop\nprint v(xa.net29) v(xb.net29) v(xc.net29)\n.endc\n.end\n"
        osib::write_file deck.sp $deck
        file copy [file join $project_dir decks spiceinit] .spiceinit
        catch {exec ngspice -b deck.sp 2>@1} log
        set volts {}
        foreach form {a b c} {
            if {![regexp -line "^v\\(x$form\\.net29\\)\\s*=\\s*(\\S+)" $log -> volt]} {
                error "ngspice printed no v(x$form.net29): $log"
            }
            lappend volts [osib::number $volt "v(x$form.net29)"]
        }
        lassign $volts fingers merged shunted
        list [expr {abs($shunted - $fingers) < 1e-5 * $fingers}] [expr {abs($merged - $fingers) > 0.2 * $fingers}]
    }
} -result {1 1}

cleanupTests
