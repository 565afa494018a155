namespace eval osib {}

proc osib::usage {} {
    return "usage: osib bench PAD \[-mode M\] \[-corner C\] \[-vddio V\] \[-temp T\] \[-jobs N\] \[-kit K\] \[-header FILE -netlist FILE\]"
}

proc osib::main {argv} {
    set argv [lassign $argv command]
    try {
        switch -- $command {
            bench {
                set argv [lassign $argv pad]
                if {$pad eq "" || [string match -* $pad]} {
                    osib::fail [usage]
                }
                set setup [osib::bench::setup $pad $argv]
                puts [osib::report::bench [osib::bench::run $setup]]
            }
            ibis - replay - scale - sheet {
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
