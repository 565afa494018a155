namespace eval osib {}

proc osib::usage {} {
    join {
        "usage: osib bench PAD \[-mode M\] \[-corner C\] \[-vddio V\] \[-temp T\] \[-jobs N\] \[-kit K\] \[-netlist schematic|extracted\] \[-header FILE -netlist FILE\]"
        "       osib ibis PAD \[-modes M1,M2\] \[-columns typ,min,max\] \[-out DIR\] \[-package NAME\] \[-corner C\] \[-vddio V\] \[-temp T\] \[-jobs N\] \[-kit K\] \[-netlist schematic|extracted\] \[-header FILE -netlist FILE\]"
        "       osib netlist PAD \[-netlist schematic|extracted\] \[-kit K\]"
        "       osib kit PAD \[-corner C\] \[-netlist schematic|extracted\] \[-jobs N\] \[-out DIR\] \[-kit K\] \[-header FILE -netlist FILE\]"
    } \n
}

proc osib::pad_argument {argv} {
    set argv [lassign $argv pad]
    if {$pad eq "" || [string match -* $pad]} {
        osib::fail [usage]
    }
    list $pad $argv
}

proc osib::main {argv} {
    set argv [lassign $argv command]
    try {
        switch -- $command {
            bench {
                lassign [pad_argument $argv] pad argv
                set setup [osib::bench::setup $pad $argv]
                puts [osib::report::bench [osib::bench::run $setup]]
            }
            ibis {
                lassign [pad_argument $argv] pad argv
                set report [osib::ibis::run $pad $argv]
                puts "netlist: [dict get $report netlist_name]"
                puts [join [osib::report::figure_lines [dict get $report figures]] \n]
            }
            netlist {
                lassign [pad_argument $argv] pad argv
                set options [osib::options $argv {kit sky130 netlist extracted}]
                set kit [osib::kit::load [dict get $options kit]]
                lassign [osib::bench::netlist $kit [osib::pad::load $pad] [dict get $options netlist] ""] file name
                puts $file
            }
            kit {
                lassign [pad_argument $argv] pad argv
                set summary [osib::kitcompare::run $pad $argv]
                puts [join [osib::report::figure_lines [dict get $summary figures]] \n]
            }
            replay - scale - sheet {
                osib::fail "osib $command is not built yet"
            }
            default {
                osib::fail [usage]
            }
        }
    } trap OSIB message {
        puts stderr "osib: $message"
        return 1
    }
    return 0
}
