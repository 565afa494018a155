package require Tcl 8.6
package provide osib 0.1

namespace eval osib {
    variable home [file dirname [file dirname [file dirname [file normalize [info script]]]]]
}

foreach part {util data netlist reduce kit pad deck start ngspice cache session measure ibischeck peers bench ibis report kitlib kitcompare main} {
    source [file join [file dirname [file normalize [info script]]] $part.tcl]
}
