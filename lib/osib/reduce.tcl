namespace eval osib::reduce {
    variable transistor {^sky130_fd_pr__(nfet|pfet|esd_nfet)_}
    variable generated {^net_n?[0-9]+(_[0-9]+)?_n?[0-9]+(_[0-9]+)?(_[a-z][a-z0-9]*)?_*$}     ;# Magic's names by coordinates
    variable suffixes {"" 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 mil 25.4e-6 k 1e3 meg 1e6 g 1e9 t 1e12}
}

# REDUCED EXTRACTED NETLIST
# Shorts the metal resistors of the models in shorted, then sums parallel
# capacitors and merges parallel transistors by m, in the flat subcircuit
# subckt. The merge of transistors runs last, so that devices made parallel
# by a short merge too. Returns the lines, in their first order, one line
# of counts per step, and by net the count of nodes that it lost: the nets
# merged into it, and the internal nodes of each transistor merged away,
# which internal gives by terminal (drain, source and body). Given the
# rshunt of the netlist, each net gets its lost nodes' shunts back before
# the subcircuit's .ends.
proc osib::reduce::netlist {lines subckt shorted {internal {}} {rshunt ""}} {
    lassign [read_elements $lines $subckt] elements ports
    lassign [short_metal $elements $ports $shorted] renames removed resistors
    set lines [rename_nodes $lines elements $renames $removed]
    set lost [dict create]
    dict for {net root} $renames {
        dict incr lost $root
    }

    lassign [sum_capacitors $lines $elements $removed] lines removed capacitors
    lassign [merge_transistors $lines $elements $removed] lines removed transistors merged_terminals
    foreach terminals $merged_terminals {
        dict for {terminal net} $terminals {
            if {[dict exists $internal $terminal]} {
                dict incr lost $net [dict get $internal $terminal]
            }
        }
    }

    set reduced {}
    set index 0
    foreach line $lines {
        if {![dict exists $removed $index]} {
            lappend reduced $line
        }
        incr index
    }
    set counts [list $transistors $resistors $capacitors]
    if {$rshunt ne ""} {
        set shunts [shunt_lines $lost [osib::number $rshunt "the rshunt of the netlist"]]
        set end [dict get [osib::netlist::subckts $reduced] [string tolower $subckt] last]
        set reduced [linsert $reduced $end {*}$shunts]
        lappend counts "[llength $shunts] nets given back the shunts of the nodes that they lost, [tcl::mathop::+ 0 {*}[dict values $lost]] in all, as one resistor of rshunt over the count"
    }
    list $reduced $counts $lost
}

# SHUNTS
# ngspice's rshunt puts its resistance from every node to ground, internal
# device nodes too. A net that lost nodes to the reduction gets the shunts
# of those nodes back as one resistor of rshunt over their count, because
# a node that only leakage holds (the stack node of two off transistors)
# sits where the shunts put it: a pfet stack of the output control at ss
# and 100 C sat at 1.378 V unmerged, 1.766 V merged by m and 1.378 V again
# with the shunts given back, and at 2.974 V in all three without rshunt.
# Ground gets none. A rail gets its resistor too, where the source that
# holds it makes it no matter.
proc osib::reduce::shunt_lines {lost rshunt} {
    set lines {}
    set index 0
    foreach net [lsort [dict keys $lost]] {
        if {$net in {0 gnd GND}} continue
        lappend lines "Rshunt_reduced_$index $net 0 [format %.6g [expr {$rshunt / [dict get $lost $net]}]]"
        incr index
    }
    return $lines
}

# READING
# Element lines of the subcircuit by line index, in line order, and its
# ports
proc osib::reduce::read_elements {lines subckt} {
    variable transistor
    set subckts [osib::netlist::subckts $lines]
    set key [string tolower $subckt]
    if {![dict exists $subckts $key] || ![dict exists $subckts $key last]} {
        osib::fail "the netlist to reduce has no subcircuit $subckt"
    }
    set first [dict get $subckts $key first]
    set last [dict get $subckts $key last]
    set elements [dict create]
    for {set index [expr {$first + 1}]} {$index < $last} {incr index} {
        set line [lindex $lines $index]
        set letter [string tolower [string index $line 0]]
        if {$letter in {"" * .}} {
            continue
        }
        set element [osib::netlist::element $line]
        set name [dict get $element name]
        switch -- $letter {
            r - c {
                if {[llength [dict get $element nodes]] != 2 || [dict get $element model] eq ""} {
                    osib::fail "$subckt/$name needs two nodes and a value or model: '$line'"
                }
            }
            x {
                if {![llength [dict get $element nodes]]} {
                    osib::fail "$subckt/$name has no nodes: '$line'"
                }
                if {[regexp -nocase $transistor [dict get $element model]]} {
                    if {[llength [dict get $element nodes]] != 4} {
                        osib::fail "$subckt/$name is a transistor with [llength [dict get $element nodes]] nodes, not 4: '$line'"
                    }
                    foreach parameter {w l ad as pd ps} {
                        if {![dict exists $element parameters $parameter]} {
                            osib::fail "$subckt/$name has no $parameter: '$line'"
                        }
                    }
                }
            }
            d - m - q {}
            default {
                osib::fail "$subckt/$name is an element that the reduction does not know: '$line'"
            }
        }
        dict set element letter $letter
        dict set elements $index $element
    }
    list $elements [dict get $subckts $key ports]
}

# METAL SHORTS
# Nets joined by a shorted resistor form one net. A port, or ground, names
# its net, and a net never holds two of them, so a resistor between two
# ports is kept. Among inner names a schematic name wins over one of
# Magic's by coordinates, then the least in string order, so that where no
# port is involved the name does not depend on the order of the resistors.
# Returns the map of renamed nets, the lines of the resistors removed and
# the line of counts.
proc osib::reduce::short_metal {elements ports shorted} {
    set fixed [dict create 0 1 gnd 1 GND 1]
    foreach port $ports {
        dict set fixed $port 1
    }
    set models [dict create]
    foreach model $shorted {
        dict set models [string tolower $model] 1
    }
    set parent [dict create]
    set removed [dict create]
    set total 0
    set counts [dict create shorted 0 kept 0 dropped 0]
    dict for {index element} $elements {
        if {[dict get $element letter] ne "r" || ![dict exists $models [string tolower [dict get $element model]]]} {
            continue
        }
        incr total
        lassign [dict get $element nodes] a b
        set a [root parent $a]
        set b [root parent $b]
        if {$a eq $b} {
            dict incr counts dropped
            dict set removed $index 1
        } elseif {[dict exists $fixed $a] && [dict exists $fixed $b]} {
            dict incr counts kept
        } else {
            if {[dict exists $fixed $b] || (![dict exists $fixed $a] && [winner $a $b] eq $b)} {
                dict set parent $a $b
            } else {
                dict set parent $b $a
            }
            dict incr counts shorted
            dict set removed $index 1
        }
    }

    set renames [dict create]
    foreach net [dict keys $parent] {
        dict set renames $net [root parent $net]
    }
    set line "metal resistors $total:\
        [dict get $counts shorted] shorted, [dict get $counts kept] kept between two ports,\
        [dict get $counts dropped] dropped with both ends on one net"
    list $renames $removed $line
}

proc osib::reduce::root {parentName net} {
    upvar 1 $parentName parent
    set root $net
    while {[dict exists $parent $root]} {
        set root [dict get $parent $root]
    }
    while {$net ne $root} {
        set next [dict get $parent $net]
        dict set parent $net $root
        set net $next
    }
    return $root
}

proc osib::reduce::winner {a b} {
    variable generated
    set generated_a [regexp $generated $a]
    set generated_b [regexp $generated $b]
    if {$generated_a != $generated_b} {
        return [expr {$generated_a ? $b : $a}]
    }
    expr {[string compare $a $b] <= 0 ? $a : $b}
}

# RENAMING
# Every node of a merged net takes its new name. Lines without a renamed
# node keep their text.
proc osib::reduce::rename_nodes {lines elementsName renames removed} {
    upvar 1 $elementsName elements
    if {![dict size $renames]} {
        return $lines
    }
    dict for {index element} $elements {
        if {[dict exists $removed $index]} {
            continue
        }
        set nodes [dict get $element nodes]
        set renamed [lmap node $nodes {expr {[dict exists $renames $node] ? [dict get $renames $node] : $node}}]
        if {$renamed eq $nodes} {
            continue
        }
        set words [osib::netlist::words [lindex $lines $index]]
        set left $renamed
        for {set word 1} {$word < [llength $words] && [llength $left]} {incr word} {
            if {![string match *=* [lindex $words $word]]} {
                lset words $word [lindex $left 0]
                set left [lrange $left 1 end]
            }
        }
        lset lines $index [join $words]
        dict set elements $index nodes $renamed
    }
    return $lines
}

# CAPACITORS
# Capacitors between one pair of nets, in either order, become the first
# of them with the sum of their values. One with both ends on one net is
# removed. A capacitor with parameters or a model stays as it is.
proc osib::reduce::sum_capacitors {lines elements removed} {
    set groups [dict create]
    set before 0
    set summed 0
    set dropped 0
    dict for {index element} $elements {
        if {[dict get $element letter] ne "c" || [dict exists $removed $index]} {
            continue
        }
        incr before
        lassign [dict get $element nodes] a b
        if {$a eq $b} {
            dict set removed $index 1
            incr dropped
            continue
        }
        set words [osib::netlist::words [lindex $lines $index]]
        if {[llength $words] != 4 || [dict size [dict get $element parameters]]} {
            continue
        }
        set farads [value [lindex $words 3] "the value of [dict get $element name]"]
        set pair [lsort [list $a $b]]
        if {[dict exists $groups $pair]} {
            dict set groups $pair total [expr {[dict get $groups $pair total] + $farads}]
            dict set groups $pair members [expr {[dict get $groups $pair members] + 1}]
            dict set removed $index 1
            incr summed
        } else {
            dict set groups $pair [dict create first $index total $farads members 1]
        }
    }

    dict for {pair group} $groups {
        if {[dict get $group members] > 1} {
            set index [dict get $group first]
            set words [osib::netlist::words [lindex $lines $index]]
            lset words 3 [format %.15g [dict get $group total]]
            lset lines $index [join $words]
        }
    }
    set after [expr {$before - $summed - $dropped}]
    list $lines $removed "capacitors $before -> $after: $summed summed into a parallel one, $dropped dropped with both ends on one net"
}

# A number in SPICE's form, with a scale suffix and an optional unit
proc osib::reduce::value {text what} {
    variable suffixes
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|mil|[fpnumkgt])?[a-z]*$} $text -> number suffix]} {
        osib::fail "$what is not a number: '$text'"
    }
    scan $number %g number
    expr {$number * [dict get $suffixes [string tolower $suffix]]}
}

# TRANSISTORS
# Instances of one model on the same four nets with the same parameters
# but m become the first of them with the sum of their m. An instance with
# drain and source swapped, and its ad, as, pd and ps swapped with them,
# is the same device. Each instance is keyed by the lesser of its two
# orientations, and joins its group in the other when that differs from
# the group's first instance.
proc osib::reduce::merge_transistors {lines elements removed} {
    variable transistor
    set groups [dict create]
    set before 0
    set merged 0
    set swapped 0
    set terminals {}
    dict for {index element} $elements {
        if {[dict get $element letter] ne "x" || ![regexp -nocase $transistor [dict get $element model]]} {
            continue
        }
        incr before
        lassign [dict get $element nodes] drain gate source body
        set parameters [dict get $element parameters]
        set multiplier [expr {[dict exists $parameters m]
            ? [value [dict get $parameters m] "the m of [dict get $element name]"] : 1}]
        set forward [list $drain [dict get $parameters ad] [dict get $parameters pd]]
        set backward [list $source [dict get $parameters as] [dict get $parameters ps]]
        set orientation [expr {[string compare $forward $backward] > 0}]
        set ends [expr {$orientation ? [list $backward $forward] : [list $forward $backward]}]
        set others [lsort -stride 2 -index 0 [dict remove $parameters m ad as pd ps]]
        set key [list [string tolower [dict get $element model]] $gate $body $ends $others]
        if {[dict exists $groups $key]} {
            dict set groups $key total [expr {[dict get $groups $key total] + $multiplier}]
            dict set groups $key members [expr {[dict get $groups $key members] + 1}]
            if {$orientation != [dict get $groups $key orientation]} {
                incr swapped
            }
            dict set removed $index 1
            lappend terminals [dict create drain $drain source $source body $body]
            incr merged
        } else {
            dict set groups $key [dict create first $index orientation $orientation total $multiplier members 1]
        }
    }

    dict for {key group} $groups {
        if {[dict get $group members] > 1} {
            set index [dict get $group first]
            lset lines $index [with_m [lindex $lines $index] [dict get $group total]]
        }
    }
    set after [expr {$before - $merged}]
    list $lines $removed "transistors $before -> $after: $merged merged into a parallel instance by m, $swapped of them with drain and source swapped" $terminals
}

# The line with m set to count, in place or at the end
proc osib::reduce::with_m {line count} {
    set count [expr {$count == round($count) ? round($count) : [format %.15g $count]}]
    set words [osib::netlist::words $line]
    set position [lsearch -regexp $words {^[mM]=}]
    if {$position >= 0} {
        lset words $position "m=$count"
    } else {
        lappend words "m=$count"
    }
    join $words
}
