source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# A rising edge from 0 to 1 V between 1 and 2 ns, then an exponential tail
proc edge {stop tail_volts tail_seconds} {
    set ts {}
    set vs {}
    for {set k 0} {$k <= 1000} {incr k} {
        set t [expr {$stop * $k / 1000.0}]
        if {$t < 1e-9} {
            set v 0.0
        } elseif {$t < 2e-9} {
            set v [expr {($t - 1e-9) / 1e-9}]
        } else {
            set v [expr {1.0 + $tail_volts * (1 - exp(-($t - 2e-9) / $tail_seconds))}]
        }
        lappend ts $t
        lappend vs $v
    }
    list $ts $vs
}

test bench-1 {a settled edge is complete} -body {
    osib::bench::vt_complete [edge 100e-9 0.0 1e-9]
} -result 1

test bench-2 {a tail still moving by more than 1% of the swing is not complete} -body {
    osib::bench::vt_complete [edge 40e-9 0.2 20e-9]
} -result 0

test bench-3 {the same tail is complete in a window five times longer} -body {
    osib::bench::vt_complete [edge 200e-9 0.2 20e-9]
} -result 1

test bench-4 {a window that ends inside the edge is not complete} -body {
    osib::bench::vt_complete [edge 1.5e-9 0.0 1e-9]
} -result 0

test bench-5 {a waveform with no swing is not complete} -body {
    osib::bench::vt_complete {{0 1e-9 2e-9} {0.5 0.5 0.5}}
} -result 0

test bench-6 {the retry window is twice the first} -body {
    in_scratch {
        set setup [osib::bench::setup gpiov2 {-jobs 1}]
        expr {[osib::bench::vt_window $setup 2] / [osib::bench::vt_window $setup 1]}
    }
} -result 2.0

test bench-7 {the V-T window holds the edge, its start, the seed delay and five settling constants} -body {
    in_scratch {
        set setup [osib::bench::setup gpiov2 {-jobs 1}]
        format %.4g [osib::bench::vt_window $setup 1]
    }
} -result 1.301e-07

cleanupTests
