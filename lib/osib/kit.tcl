namespace eval osib::kit {}

proc osib::kit::load {name} {
    set tables [interp create]
    try {
        $tables eval [list set PDK_ROOT [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]]
        $tables eval [list source [osib::path kit corners.tcl]]
        $tables eval [list source [osib::path kit substitutions.tcl]]
        set kits [$tables eval {set kits}]
        if {![dict exists $kits $name]} {
            osib::fail "unknown kit '$name' (known: [join [dict keys $kits] {, }])"
        }
        set kit [dict create name $name]
        dict for {key value} [dict get $kits $name] {
            dict set kit $key [$tables eval [list subst $value]]
        }
        dict set kit corners [$tables eval {set corners}]
        dict set kit aliases [$tables eval {set aliases}]
        dict set kit substitutions [$tables eval {set substitutions}]
    } finally {
        interp delete $tables
    }
    return $kit
}

proc osib::kit::corner {kit name} {
    set aliases [dict get $kit aliases]
    if {[dict exists $aliases $name]} {
        set name [dict get $aliases $name]
    }
    if {![dict exists $kit corners $name]} {
        osib::fail "unknown corner '$name' (known: [join [concat [dict keys $aliases] [dict keys [dict get $kit corners]]] {, }])"
    }
    return [dict merge [dict get $kit corners $name] [dict create name $name]]
}

# PREPARED NETLIST
proc osib::kit::apply_substitutions {text substitutions} {
    set lines [split $text \n]
    set applied {}
    foreach rule $substitutions {
        set subckt [string tolower [dict get $rule subckt]]
        set instance [string tolower [dict get $rule instance]]
        set from [dict get $rule from]
        set to [dict get $rule to]
        set inside 0
        set count 0
        for {set index 0} {$index < [llength $lines]} {incr index} {
            set line [lindex $lines $index]
            set words [string tolower [regexp -inline -all {\S+} $line]]
            if {[lindex $words 0] eq ".subckt"} {
                set inside [expr {[lindex $words 1] eq $subckt}]
            } elseif {[lindex $words 0] eq ".ends"} {
                set inside 0
            } elseif {$inside && [lindex $words 0] eq $instance} {
                if {[lsearch -exact $words [string tolower $from]] < 0} {
                    osib::fail "instance [dict get $rule instance] of $subckt is not a $from"
                }
                lset lines $index [regsub -nocase "\\m[string map {. \\.} $from]\\M" $line $to]
                incr count
            }
        }
        if {$count != 1} {
            osib::fail "substitution of [dict get $rule instance] in $subckt matched $count instances, not 1"
        }
        lappend applied "[dict get $rule subckt]/[dict get $rule instance]: $from -> $to ([dict get $rule reason])"
    }
    list [join $lines \n] $applied
}

proc osib::kit::prepare_netlist {kit subckt} {
    lassign [apply_substitutions [osib::read_file [dict get $kit netlist]] [dict get $kit substitutions]] text applied
    if {![regexp -nocase -line "^\\.subckt\\s+[string map {. \\.} $subckt]\\s" $text]} {
        osib::fail "the kit netlist has no subcircuit $subckt"
    }
    set name [osib::build netlist $subckt.sp]
    set header "* prepared by osib from [dict get $kit netlist]\n"
    foreach line $applied {
        append header "* substituted: $line\n"
    }
    set text "$header$text\n"
    if {![file exists $name] || [osib::read_file $name] ne $text} {
        osib::write_file $name.tmp[pid] $text
        file rename -force $name.tmp[pid] $name
    }
    list $name $applied
}
