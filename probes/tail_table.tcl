#!/usr/bin/env tclsh8.6
# Tail time constants of a written IBIS file, read from its own table: the
# rising waveform into 50 ohm to GND of one model, each column fitted by the
# logarithm of the slope between successive rows over the span that
# osib::measure::tail_span takes on the samples.
#
#   tclsh8.6 probes/tail_table.tcl FILE MODEL
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require osib
source [file join [file dirname [file normalize [info script]]] fit.tcl]

# Rows of the first [Rising Waveform] of the model with R_fixture 50 and V_fixture 0
proc rising_rows {file model} {
    set rows {}
    set in_model 0
    set in_table 0
    set fixture {}
    foreach line [split [osib::read_file $file] \n] {
        set line [string trim [lindex [split $line |] 0]]
        if {[regexp {^\[Model\]\s+(\S+)} $line -> name]} {
            set in_model [expr {$name eq $model}]
            set in_table 0
            continue
        }
        if {[string match {\[*} $line]} {
            if {$in_table && [llength $rows]} {
                return $rows
            }
            set in_table [expr {$in_model && [string match {\[Rising Waveform\]*} $line]}]
            set fixture {}
            continue
        }
        if {!$in_table} continue
        if {[regexp {^(R_fixture|V_fixture)\s*=\s*(\S+)} $line -> key value]} {
            dict set fixture $key $value
            continue
        }
        if {[llength $line] == 4 && [string is double [lindex $line 0]]
                && [dict exists $fixture R_fixture] && [dict get $fixture R_fixture] == 50
                && [dict exists $fixture V_fixture] && [dict get $fixture V_fixture] == 0} {
            lappend rows $line
        }
    }
    if {![llength $rows]} {
        osib::fail "$file has no rising waveform of $model into 50 ohm to GND"
    }
    return $rows
}

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh8.6 probes/tail_table.tcl FILE MODEL"
    exit 2
}
lassign $argv file model
set rows [rising_rows $file $model]
set ts [lmap row $rows {lindex $row 0}]
foreach column {typ min max} index {1 2 3} {
    set vs [lmap row $rows {lindex $row $index}]
    if {"NA" in $vs} {
        puts "$column: NA"
        continue
    }
    set span [osib::measure::tail_span $ts $vs]
    if {![llength $span]} {
        puts "$column: no usable span"
        continue
    }
    lassign $span t90 settled
    set times {}
    set logs {}
    set previous {}
    foreach t $ts v $vs {
        if {$t >= $t90 && $t <= $settled} {
            if {[llength $previous] && $v > [lindex $previous 1]} {
                lappend times [expr {($t + [lindex $previous 0]) / 2}]
                lappend logs [expr {log(($v - [lindex $previous 1]) / ($t - [lindex $previous 0]))}]
            }
            set previous [list $t $v]
        }
    }
    if {[llength $times] < 2} {
        puts "$column: fewer than three rows from [format %.2f [expr {1e9 * $t90}]] to [format %.2f [expr {1e9 * $settled}]] ns"
        continue
    }
    puts [format "%s: 90%% at %.2f ns, within %g%% at %.2f ns, %d slopes, tau %.2f ns" $column [expr {1e9 * $t90}] \
        [expr {100 * $osib::measure::tail_band}] [expr {1e9 * $settled}] [llength $times] [expr {-1e9 / [lindex [line_fit $times $logs] 1]}]]
}
