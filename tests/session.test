source [file join [file dirname [file normalize [info script]]] helpers.tcl]

proc cost_point {params cost} {
    dict create temp 25 abstol 1e-12 params $params options {} alters {} analysis op post {} cost $cost
}

proc cost_chunk {label count} {
    dict create label $label netlist schematic points [lrepeat $count [cost_point {} [list dc_point $count]]]
}

# CHUNKS
test session-1 {50 points make chunks of 24, 24 and 2} -body {
    set chunks [osib::session::chunks bench [lrepeat 50 [cost_point {} {dc_point 1}]] schematic]
    list [lmap chunk $chunks {dict get $chunk label}] [lmap chunk $chunks {llength [dict get $chunk points]}]
} -result {{bench.0 bench.1 bench.2} {24 24 2}}

test session-2 {24 points make one chunk and 25 make two} -body {
    list [llength [osib::session::chunks bench [lrepeat 24 [cost_point {} {}]] schematic]] [llength [osib::session::chunks bench [lrepeat 25 [cost_point {} {}]] schematic]]
} -result {1 2}

test session-3 {longest first in either input order} -body {
    set chunks [list [cost_chunk small 1] [cost_chunk large 20] [cost_chunk middle 10]]
    list [lmap chunk [osib::session::longest_first $chunks] {dict get $chunk label}] \
        [lmap chunk [osib::session::longest_first [lreverse $chunks]] {dict get $chunk label}]
} -result {{large middle small} {large middle small}}

test session-3b {the worker count is the cores free to us, whatever OMP_NUM_THREADS says} -body {
    set saved [expr {[info exists ::env(OMP_NUM_THREADS)] ? $::env(OMP_NUM_THREADS) : ""}]
    set ::env(OMP_NUM_THREADS) 1
    try {
        expr {[osib::session::default_jobs schematic] == [osib::session::worker_count [exec env -u OMP_NUM_THREADS nproc] [osib::session::available_memory [osib::read_file /proc/meminfo]] [dict get $osib::session::memory schematic]]}
    } finally {
        if {$saved eq ""} {unset ::env(OMP_NUM_THREADS)} else {set ::env(OMP_NUM_THREADS) $saved}
    }
} -result 1

test session-3c {the worker count is the lesser of cores and processes that memory holds, in both orders} -body {
    list [osib::session::worker_count 8 3.7e9 1.2e9] [osib::session::worker_count 2 9.6e9 1.2e9] \
        [osib::session::worker_count 4 4.8e9 1.2e9] \
        [fails_with "*holds no ngspice process*" {osib::session::worker_count 2 1.1e9 1.2e9}]
} -result {3 2 4 ok}

test session-3d {available memory is read from MemAvailable, and a meminfo without it fails} -body {
    list [osib::session::available_memory "MemTotal:       24000000 kB\nMemAvailable:    2000000 kB\n"] \
        [fails_with "no MemAvailable line*" {osib::session::available_memory "MemTotal: 24000000 kB\nMemFree: 1 kB\n"}] \
        [fails_with "no MemAvailable line*" {osib::session::available_memory "MemAvailable: 2,000 kB\n"}]
} -result {2048000000.0 ok ok}

# CHUNK CAP
# Points of 100 s each under a cap of 1000 s with a 10 s load: nine fit
# (910 s), ten do not (1010 s).
test session-3e {a chunk is capped by estimated core-seconds, just inside and just past the cap} -body {
    set saved [list $osib::session::rates $osib::session::process_factors $osib::session::max_chunk_seconds]
    set osib::session::rates {test {load 10.0 reset 0 dc_point 1.0 ac_point 0 tran_step 0}}
    set osib::session::process_factors {test {tt {}}}
    set osib::session::max_chunk_seconds 1000.0
    try {
        set inside [osib::session::chunks bench [lrepeat 9 [cost_point {} {dc_point 100}]] test]
        set past [osib::session::chunks bench [lrepeat 10 [cost_point {} {dc_point 100}]] test]
        list [llength $inside] [lmap chunk $past {llength [dict get $chunk points]}] \
            [lmap chunk $past {osib::session::cost $chunk}] \
            [fails_with "a point of bench alone is estimated at 1011 core-s on the test netlist*" {
                osib::session::chunks bench [list [cost_point {} {dc_point 1001}]] test
            }]
    } finally {
        lassign $saved osib::session::rates osib::session::process_factors osib::session::max_chunk_seconds
    }
} -result {1 {9 1} {910.0 110.0} ok}

test session-3f {each netlist has its own rates, and a netlist without rates fails} -body {
    set points [list [cost_point {} {tran_step 1000 dc_point 100}]]
    set reset [list [cost_point {} {op_point 1}] [cost_point {vddio 3.0} {op_point 1}]]
    list [expr {[osib::session::cost [dict create netlist extracted points $points]] > [osib::session::cost [dict create netlist schematic points $points]]}] \
        [fails_with "no cost rates for the nonetlist netlist*" {osib::session::cost [dict create netlist nonetlist points $points]}] \
        [fails_with "no rate for reset on the extracted netlist" {osib::session::cost [dict create netlist extracted points $reset]}] \
        [osib::session::rate_key xres4v2 extracted] [osib::session::rate_key gpiov2 extracted] [osib::session::rate_key xres4v2 schematic]
} -result {1 ok ok xres4v2/extracted extracted schematic}

# COST
test session-3g {process factors scale each unit at ss and ff, and an unknown process fails} -body {
    set points [list [dict create temp 25 abstol 1e-12 params {} cost {dc_point 100 tran_step 1000}]]
    set rates [dict get $osib::session::rates schematic]
    set cost {{process} {osib::session::cost [dict create label x netlist schematic process $process points $::points]}}
    set want_tt [expr {[dict get $rates load] + 100 * [dict get $rates dc_point] + 1000 * [dict get $rates tran_step]}]
    set want_ff [expr {[dict get $rates load] + 100 * 4.7 * [dict get $rates dc_point] + 1000 * 1.1 * [dict get $rates tran_step]}]
    set want_ss [expr {[dict get $rates load] + 100 * 1.5 * [dict get $rates dc_point] + 1000 * [dict get $rates tran_step]}]
    list [expr {abs([apply $cost tt] - $want_tt) < 1e-9}] [expr {abs([apply $cost ff] - $want_ff) < 1e-9}] \
        [expr {abs([apply $cost ss] - $want_ss) < 1e-9}] \
        [fails_with "no cost factors for the sf process (known: tt, ss, ff)" {apply $cost sf}]
} -result {1 1 1 ok}

test session-3h {each netlist has process factors of its own, and a netlist without them fails} -body {
    set points [list [dict create temp 25 abstol 1e-10 params {} cost {op_point 10 vt_step 1000}]]
    set rates [dict get $osib::session::rates extracted]
    set load [dict get $rates load]
    set steps [expr {1000 * [dict get $rates vt_step]}]
    list [expr {abs([osib::session::cost [dict create netlist extracted process ff points $points]] - ($load + 10 * 3.4 * [dict get $rates op_point] + $steps)) < 1e-9}] \
        [expr {abs([osib::session::cost [dict create netlist extracted process ss points $points]] - ($load + 10 * [dict get $rates op_point] + $steps)) < 1e-9}] \
        [fails_with "no cost factors for the nonetlist netlist*" {osib::session::process_factors nonetlist tt}]
} -result {1 1 ok}

test session-4 {cost is the sum of load, resets and analysis units} -body {
    set rates [dict get $osib::session::rates schematic]
    set points [list \
        [cost_point {} {dc_point 100}] \
        [cost_point {rval 1k} {tran_step 1000}] \
        [cost_point {rval 1k} {dc_point 1 ac_point 3}] \
        [cost_point {rval 2k} {tran_step 10}]]
    set want [dict get $rates load]
    set want [expr {$want + 100 * [dict get $rates dc_point]}]
    set want [expr {$want + [dict get $rates reset]}]
    set want [expr {$want + 1000 * [dict get $rates tran_step]}]
    set want [expr {$want + 1 * [dict get $rates dc_point]}]
    set want [expr {$want + 3 * [dict get $rates ac_point]}]
    set want [expr {$want + [dict get $rates reset]}]
    set want [expr {$want + 10 * [dict get $rates tran_step]}]
    set resets [llength [lsearch -all [split [osib::deck::control $points] \n] reset]]
    list [expr {[osib::session::cost [dict create label cost netlist schematic points $points]] == $want}] $resets
} -result {1 2}

test session-4b {params given again in another order cost no reset, as the deck has none} -body {
    set points [list [cost_point {a 1 b 2} {}] [cost_point {b 2 a 1} {}] [cost_point {b 3 a 1} {}]]
    set resets [llength [lsearch -all [split [osib::deck::control $points] \n] reset]]
    set want [expr {[dict get $osib::session::rates schematic load] + $resets * [dict get $osib::session::rates schematic reset]}]
    list $resets [expr {[osib::session::cost [dict create label cost netlist schematic points $points]] == $want}]
} -result {2 1}

# BUDGET
# Every chunk that CI simulates, where signoff's benches are the build, as
# the configurations in signoff/ name them: gpiov2 strong, opendrain and
# input at typ and xres4v2 at typ, min and max, all on the extracted
# netlist. The thresholds of the Input configuration give every start
# state its trip points, and the first configuration at typ runs its
# charge and swing again at a step ten times smaller. Each V-T wave is
# located, the waves that the main job found short are located again at
# twice their window, every wave runs with its fine region, and the
# fastest edge of each configuration once more at a step ten times
# smaller. The history and other-state points need all three columns, so
# CI has none. The fine regions are placed on the edges that the
# V-T runs of the extracted netlist found at typ (run M1 of the method
# notes, strong_slow's slow pair and opendrain's fall_vdd from their runs
# at twice the window), each given as start and end level and its 20% and
# 80% crossings. The modes chunk of tests/modes.test runs again with our own
# header on the schematic netlist. Identical decks run once. The extracted
# chunks are counted from schematic decks named as extracted, because the
# cost depends on the points and the netlist's rates only, and the
# extraction runs after the unit tests.
set ci_sample {
    gpiov2  {strong opendrain input} extracted typ
    xres4v2 input                    extracted {typ min max}
}

# Waves that the locate runs found short in their first window and ran
# again at twice it (runs M1, CI13 and M3 of the method notes)
set located_again {
    strong {}
    strong_slow {rise_gnd fall_vdd}
    opendrain {fall_vdd}
}

set found_edges {
    strong {
        rise_gnd {0.0 1.429 4.640e-9 6.807e-9}
        rise_vdd {0.7129 3.3 2.410e-9 2.719e-9}
        fall_gnd {1.434 0.0 2.295e-9 2.586e-9}
        fall_vdd {3.3 0.7143 5.341e-9 13.47e-9}
    }
    strong_slow {
        rise_gnd {0.0 1.434 29.51e-9 91.2e-9}
        rise_vdd {0.7129 3.3 2.410e-9 2.719e-9}
        fall_gnd {1.434 0.0 2.294e-9 2.586e-9}
        fall_vdd {3.3 0.7135 50.49e-9 121.5e-9}
    }
    opendrain {
        rise_vdd {0.7129 3.3 2.877e-9 3.293e-9}
        rise_vdd_500 {0.06746 3.3 3.410e-9 4.880e-9}
        fall_vdd {3.3 0.7202 5.329e-9 82.45e-9}
        fall_vdd_500 {3.3 0.06775 4.124e-9 5.699e-9}
    }
}

# A found edge as a waveform: linear through its 20% and 80% crossings,
# flat outside, sampled over the window
proc found_wave {setup edge} {
    lassign $edge start end t20 t80
    set window [osib::bench::vt_window $setup 1]
    set slope [expr {0.6 / ($t80 - $t20)}]
    set ts {}
    set vs {}
    for {set k 0} {$k <= 2000} {incr k} {
        set t [expr {$window * $k / 2000.0}]
        set share [expr {min(1.0, max(0.0, 0.2 + $slope * ($t - $t20)))}]
        lappend ts $t
        lappend vs [expr {$start + $share * ($end - $start)}]
    }
    list $ts $vs
}

proc ci_chunks {sample} {
    set decks [dict create]
    foreach {pad modes netlist columns} $sample {
        set base [osib::bench::base $pad [dict merge [osib::bench::common_options] {jobs 2 netlist schematic}]]
        dict set base netlist_name $netlist
        set setups {}
        foreach column_base [osib::bench::columns $base $columns] {
            foreach mode $modes {
                lappend setups [osib::bench::configure $column_base $mode]
            }
        }
        foreach setup [osib::ibis::with_charge_check [osib::ibis::with_history $setups]] {
            if {[osib::bench::model_type $setup] in {3-state Open_drain}} {
                set setup [with_test_starts $setup [dict map {name edge} [dict get $::found_edges [dict get $setup mode]] {lindex $edge 0}]]
            } else {
                set setup [with_test_starts $setup]
            }
            dict for {role chunk} [osib::bench::chunks $setup] {
                dict set decks "$netlist [dict get $chunk deck]" $chunk
            }
            if {[osib::bench::model_type $setup] ni {3-state Open_drain}} {
                continue
            }
            set waves [osib::bench::vt_waves $setup]
            set short [lmap wave $waves {expr {[dict get $wave name] in [dict get $::located_again [dict get $setup mode]] ? $wave : [continue]}}]
            if {[llength $short]} {
                set retry [osib::bench::locate_chunk $setup $short 2]
                dict set decks "$netlist [dict get $retry deck]" $retry
            }
            set found [dict create]
            set scale [dict create]
            foreach wave $waves {
                set name [dict get $wave name]
                dict set found $name [found_wave $setup [dict get $::found_edges [dict get $setup mode] $name]]
                dict set scale $name 1
            }
            foreach {kind chunk} [osib::bench::plan_chunks $setup [osib::bench::fine_plan $setup $found $scale]] {
                dict set decks "$netlist [dict get $chunk deck]" $chunk
            }
        }
    }
    concat [dict values $decks] [list [osib::bench::modes_chunk [osib::bench::setup gpiov2 {-jobs 2 -netlist schematic}]]]
}

test session-5 {the CI sample fits 2 cores for 50 minutes} -body {
    in_scratch {
        set chunks [ci_chunks $ci_sample]
        set total [osib::session::total_cost $chunks]
        set extracted [osib::session::total_cost [lmap chunk $chunks {expr {[string match *extracted [dict get $chunk netlist]] ? $chunk : [continue]}}]]
        puts "CI sample: [llength $chunks] chunks, [format %.0f $total] core-s estimated, [format %.0f $extracted] of them on the extracted netlist"
        list [llength $chunks] [expr {$total <= 2 * 50 * 60}]
    }
} -result {50 1}

# strong_slow at typ would fit as well, and CI leaves it out to keep the
# room that replay and scale need (design review R36)
test session-5b {strong_slow at typ on top of the CI sample would still fit 2 cores for 50 minutes} -body {
    in_scratch {
        set sample [string map {"{strong opendrain input}" "{strong strong_slow opendrain input}"} $ci_sample]
        set total [osib::session::total_cost [ci_chunks $sample]]
        puts "CI sample with strong_slow: [format %.0f $total] core-s estimated"
        expr {$total <= 2 * 50 * 60}
    }
} -result 1

# CACHE
proc probe_chunk {label deck temp params} {
    dict create label $label netlist schematic deck $deck points [list [dict create temp $temp abstol 1e-12 params $params cost {dc_point 1}]]
}

# Resistor in a file of its own, so the deck has an include to hash
proc resistor_chunk {label control} {
    set part [file join [pwd] part.sp]
    if {![file exists $part]} {
        osib::write_file $part "R1 a 0 1k\n"
    }
    probe_chunk $label "* osib cache probe\n.include \"$part\"\nV1 a 0 dc 1\n.control\n$control\noption\n.endc\n.end\n" 27 {}
}

set echo_current "op\nlet current = -i(V1)\necho osib_x = \$&current"

test cache-1 {a first run misses and stores its entry} -body {
    in_scratch {
        set entry [lindex [osib::session::run [list [resistor_chunk probe.0 $echo_current]] 1] 0]
        list [dict get $entry hit] [file exists [file join build cache [dict get $entry key] done]] [dict get $entry figures]
    }
} -result {0 1 {osib_x 0.001}}

test cache-2 {a second run of the same chunk hits and starts no ngspice} -body {
    in_scratch {
        set first [lindex [osib::session::run [list [resistor_chunk probe.0 $echo_current]] 1] 0]
        file delete -force build/runs
        set second [lindex [osib::session::run [list [resistor_chunk probe.0 $echo_current]] 1] 0]
        list [dict get $second hit] [expr {[dict get $second key] eq [dict get $first key]}] \
            [file exists build/runs] [dict get $second figures]
    }
} -result {1 1 0 {osib_x 0.001}}

test cache-2b {a second store of a finished key keeps the first entry, and a half-written one is replaced} -body {
    in_scratch {
        foreach run {a b} {
            file mkdir $run
            osib::write_file [file join $run ngspice.log] "run $run\n"
        }
        set key [string repeat 0 64]
        set folder [osib::cache::store $key a]
        set again [osib::cache::store $key b]
        set kept [osib::read_file [file join $folder ngspice.log]]
        set other [string repeat 1 64]
        file mkdir [osib::cache::folder $other]
        osib::write_file [file join [osib::cache::folder $other] ngspice.log] "half\n"
        osib::cache::store $other b
        list [expr {$again eq $folder}] $kept [glob -nocomplain -tails -directory build/cache *.tmp*] \
            [osib::read_file [file join [osib::cache::folder $other] ngspice.log]]
    }
} -result [list 1 "run a\n" {} "run b\n"]

test cache-3 {a changed included file misses} -body {
    in_scratch {
        set first [lindex [osib::session::run [list [resistor_chunk probe.0 $echo_current]] 1] 0]
        osib::write_file part.sp "R1 a 0 2.5k\n"
        set second [lindex [osib::session::run [list [resistor_chunk probe.0 $echo_current]] 1] 0]
        list [dict get $second hit] [expr {[dict get $second key] eq [dict get $first key]}] [dict get $second figures]
    }
} -result {0 0 {osib_x 0.0004}}

# The included file is rewritten at its own size within the same second,
# which the mtime pins here so the outcome does not depend on timing.
test cache-4 {an included file changed at the same size and second misses} -body {
    in_scratch {
        set first [lindex [osib::session::run [list [resistor_chunk probe.0 $echo_current]] 1] 0]
        set stamp [file mtime part.sp]
        osib::write_file part.sp "R1 a 0 2k\n"
        file mtime part.sp $stamp
        set second [lindex [osib::session::run [list [resistor_chunk probe.0 $echo_current]] 1] 0]
        list [dict get $second hit] [dict get $second figures]
    }
} -result {0 {osib_x 0.0005}}

test cache-5 {a run that writes an unknown node fails and stores nothing} -body {
    in_scratch {
        set outcome [fails_with "probe.0: ngspice log line *no such vector nonode*" {
            osib::session::run [list [resistor_chunk probe.0 "op\nwrdata out.txt v(nonode)"]] 1
        }]
        set key [osib::cache::key [dict get [resistor_chunk probe.0 "op\nwrdata out.txt v(nonode)"] deck]]
        list $outcome [osib::cache::lookup $key] [file exists [osib::cache::folder $key]]
    }
} -result {ok {} 0}

test cache-6 {a run whose .meas fails stores nothing} -body {
    in_scratch {
        set outcome [fails_with "probe.0: ngspice log line *out of interval*" {
            osib::session::run [list [resistor_chunk probe.0 "tran 1n 10n\nmeas tran osib_t when v(a)=5 rise=1"]] 1
        }]
        set key [osib::cache::key [dict get [resistor_chunk probe.0 "tran 1n 10n\nmeas tran osib_t when v(a)=5 rise=1"] deck]]
        list $outcome [osib::cache::lookup $key] [file exists [osib::cache::folder $key]]
    }
} -result {ok {} 0}

# RESET ORDER
# R1 is 1k at 27 C and 2k at 127 C, so 1 V gives 1 mA or 0.5 mA.
set probe_netlist "* osib reset probe\n.param rval=1k\nV1 a 0 dc 1\nR1 a 0 {rval} tc1=0.01\n"
set probe_post {"let current = -i(V1)" "echo osib_current = $&current"}

test session-6 {option temp set ahead of alterparam and reset is lost} -body {
    in_scratch {
        set control [join [list .control "option temp=127" "alterparam rval=1k" reset op {*}$probe_post .endc .end] \n]
        catch {osib::session::run [list [probe_chunk reset.0 $probe_netlist$control 127 {rval 1k}]] 1} message
        regexp {log (\S+)\)$} $message -> log_file
        set log [osib::read_file $log_file]
        regexp {osib_current = (\S+)} $log -> current
        list [string match "*ngspice analysed at 27.000000 C where the point asks for 127 C*" $message] \
            [regexp {TEMP = 27\.0+ } $log] $current
    }
} -result {1 1 0.001}

test session-7 {option temp set by the session after alterparam and reset holds} -body {
    in_scratch {
        set point [dict create temp 127 abstol 1e-12 params {rval 1k} options {} alters {} analysis op post $probe_post cost {dc_point 1}]
        set deck $probe_netlist[osib::deck::control [list $point]]
        set entry [lindex [osib::session::run [list [dict create label reset.0 netlist schematic deck $deck points [list $point]]] 1] 0]
        set log [osib::read_file [file join [dict get $entry folder] ngspice.log]]
        list [regexp {TEMP = 127\.0+ } $log] [dict get $entry figures]
    }
} -result {1 {osib_current 0.0005}}

# NEWTON CURRENT TOLERANCE
# The resistor file sets abstol to 100 pA, as the extracted netlist does. A
# bench that reads picoampere currents sets 1 pA in its control script, and
# reset reloads the file's options.
proc tolerance_chunk {control points} {
    set part [file join [pwd] tolerant.sp]
    osib::write_file $part "R1 a 0 {rval}\n.option abstol=1e-10\n"
    dict create label tolerance.0 netlist schematic deck "* osib tolerance probe\n.param rval=1k\n.include \"$part\"\nV1 a 0 dc 1\n$control" points $points
}

test session-8 {an abstol set ahead of alterparam and reset is lost, and the run is refused} -body {
    in_scratch {
        set point [dict create temp 27 abstol 1e-12 params {rval 2k} options {} alters {} analysis op post $probe_post cost {dc_point 1}]
        set control [join [list .control "option abstol=1e-12" "alterparam rval=2k" reset "option temp=27" op option {*}$probe_post .endc .end] \n]
        fails_with "tolerance.0: ngspice ran point 0 with abstol 1e-10 where it asks for 1e-12 (deck *deck.sp, log *ngspice.log)" {
            osib::session::run [list [tolerance_chunk $control [list $point]]] 1
        }
    }
} -result ok

test session-9 {the bench's abstol set after reset holds at every point, and the file's holds elsewhere} -body {
    in_scratch {
        set own [dict create temp 27 abstol 1e-12 params {rval 2k} options {abstol 1e-12} alters {} analysis op post {} cost {dc_point 1}]
        set plain [dict create temp 27 abstol 1e-10 params {rval 3k} options {} alters {} analysis op post $probe_post cost {dc_point 1}]
        set points [list $own $plain]
        set entry [lindex [osib::session::run [list [tolerance_chunk [osib::deck::control $points] $points]] 1] 0]
        list [dict get $entry status abstols] [format %.3g [dict get $entry figures osib_current]]
    }
} -result {{1e-12 1e-10} 0.000333}

test cache-7 {a run whose operating point fell back to a transient start is refused with its deck, and stores nothing} -body {
    in_scratch {
        set control "op\necho Note: Transient op started\necho Note: Transient op finished successfully"
        set outcome [fails_with "probe.0: ngspice log line *: an operating point fell back to a transient start after gmin and source stepping failed (deck */deck.sp, log */ngspice.log)" {
            osib::session::run [list [resistor_chunk probe.0 $control]] 1
        }]
        set key [osib::cache::key [dict get [resistor_chunk probe.0 $control] deck]]
        list $outcome [osib::cache::lookup $key]
    }
} -result {ok {}}

test cache-8 {a hit reports the status that its run stored: stepping and abstol} -body {
    in_scratch {
        set control "op\necho Note: Starting dynamic gmin stepping\necho Note: Dynamic gmin stepping completed"
        set first [lindex [osib::session::run [list [resistor_chunk probe.0 $control]] 1] 0]
        set second [lindex [osib::session::run [list [resistor_chunk probe.0 $control]] 1] 0]
        list [dict get $second hit] [dict get $second status] [expr {[dict get $second status] eq [dict get $first status]}] \
            [osib::session::status_words [dict get $second status]]
    }
} -result {1 {gmin 1 source 0 abstols 1e-12 states {{}}} 1 {abstol 1e-12, gmin stepping started 1, source stepping started 0}}

cleanupTests
