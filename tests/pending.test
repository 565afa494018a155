source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# Accuracy gates may never stand on the pending list
set accuracy_words {ccomp_charge vt_levels iv_sum ramp_meas :reference :arcs median unseen timed_path}

proc pending_rows {file} {
    set rows {}
    foreach line [split [osib::read_file $file] \n] {
        if {[string trim $line] eq "" || [string match #* [string trim $line]]} continue
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> key reason]} {
            osib::fail "pending row without a reason: $line"
        }
        lappend rows $key $reason
    }
    return $rows
}

proc accuracy_rows {rows words} {
    set found {}
    foreach {key reason} $rows {
        if {[string match tool:* $reason]} continue
        foreach word $words {
            if {[string first $word $key] >= 0} {
                lappend found $key
            }
        }
    }
    return $found
}

test pending-1 {every row of the project's list has a key and a reason} -body {
    expr {[llength [pending_rows [file join $project_dir signoff pending]]] > 0}
} -result 1

test pending-2 {no accuracy gate stands on the project's list} -body {
    accuracy_rows [pending_rows [file join $project_dir signoff pending]] $accuracy_words
} -result {}

test pending-3 {a planted accuracy row is found} -body {
    accuracy_rows {gpiov2:spec:ccomp_charge {6% over} osib:ibis {not built}} $accuracy_words
} -result gpiov2:spec:ccomp_charge

test pending-4 {a row without a reason fails} -body {
    set file [file join [tcltest::temporaryDirectory] pending_garbled]
    osib::write_file $file "osib:ibis\n"
    set result [fails_with "pending row without a reason*" {pending_rows $file}]
    file delete $file
    set result
} -result ok

cleanupTests
