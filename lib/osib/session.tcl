namespace eval osib::session {
    variable max_points 24
    variable max_chunk_seconds 1800.0   ;# estimated core-seconds, so that a chunk ends well inside CI on one core

    # Core-seconds per unit for each netlist, from ngspice 45 on one thread
    # at tt in the kit's HSPICE mode, with six to nine processes at once on
    # this 8-core machine. Every transient point counts one operating point
    # besides its steps. Schematic: a load took 12 to 14 s, 17 AC sweeps of
    # 11 points 33 to 36 s with the load, four V-T runs of 1000 counted
    # steps 123 to 127 s. A DC point is the 75-point sweep that starts each
    # point from the one before (run P), 30 s a sweep. Its charge and swing
    # runs with breakpoints on the ramps took 57 and 84 s. Extracted, the
    # reduced netlist, from the chunk times of the main job on six and on
    # eight cores (runs M7 and M8), the highest rate at tt with the load
    # and the other units taken off: operating points 6 s, DC sweeps 0.4 s
    # a point, AC 0.25 s a point, the thresholds ramp on Sparse 0.078 s a
    # step, and under KLU the charge runs 0.035 s and the swing runs
    # 0.059 s a counted step, their step checks 0.05 s and the V-T runs
    # 0.025 s. An OUT to PAD arc of 1000 counted steps took 58 to 60 s under
    # KLU on the unreduced netlist (run K2). The xres4v2 layout is much
    # smaller: its chunks took 6 to 47 s each with a load of some 6 s (runs
    # M7 and M8), so it has rates of its own.
    variable rates {
        schematic {load 14.0 reset 25.0 op_point 0.9 dc_point 0.15 ac_point 0.11 tran_step 0.03 charge_tran 0.047 swing_tran 0.057 ramp_check 0.046 vt_step 0.03 klu_step 0.03}
        extracted {load 18.0 op_point 6.0 dc_point 0.4 ac_point 0.25 tran_step 0.078 charge_tran 0.035 swing_tran 0.059 ramp_check 0.05 vt_step 0.025 klu_step 0.041}
        xres4v2/extracted {load 6.0 op_point 3.0 dc_point 0.03 ac_point 0.04 tran_step 0.005 charge_tran 0.0055 swing_tran 0.0066 ramp_check 0.0033}
    }

    # Factors on the tt rates at the other processes, per netlist. At ff
    # and -40 C every operating point steps its gmin. Schematic: the modes
    # and AC chunks of run S3 took 73 and 115 s against 22 and 35 s at ss,
    # and a DC sweep 3.7 times its tt time in run P. Extracted, from runs M7
    # and M8: at ff the operating points 3.4 times, the DC sweeps 4 times
    # and the AC sweeps 2.3 times their tt rate, while a V-T, charge or
    # swing step costs no more than at tt once its operating point is
    # counted, and at ss no unit costs more than at tt.
    variable process_factors {
        schematic {
            tt {}
            ss {dc_point 1.5}
            ff {op_point 8.0 ac_point 5.0 dc_point 4.7 tran_step 1.1 vt_step 1.3}
        }
        extracted {
            tt {}
            ss {}
            ff {op_point 3.4 ac_point 2.3 dc_point 4.0}
        }
        xres4v2/extracted {
            tt {}
            ss {}
            ff {}
        }
    }

    # resident memory of one ngspice process per netlist, in bytes
    variable memory {schematic 0.7e9 extracted 2.7e9}   ;# 0.65 and 2.6 GB were the highest seen, the latter in the main job (runs M1 and M2)
}

# A chunk is one pad, corner, configuration and bench with at most
# max_points points and at most max_chunk_seconds of estimated cost, each
# point a dict for osib::deck::control plus its own cost counts.
proc osib::session::chunks {label points netlist {process tt}} {
    variable max_points
    variable max_chunk_seconds
    set chunks {}
    set current {}
    foreach point $points {
        set trial [dict create netlist $netlist process $process points [concat $current [list $point]]]
        if {[llength $current] && ([llength $current] >= $max_points || [cost $trial] > $max_chunk_seconds)} {
            lappend chunks [dict create label $label.[llength $chunks] netlist $netlist process $process points $current]
            set current {}
            set trial [dict create netlist $netlist process $process points [list $point]]
        }
        if {[cost $trial] > $max_chunk_seconds} {
            osib::fail "a point of $label alone is estimated at [format %.0f [cost $trial]] core-s on the $netlist netlist, over the chunk cap of [format %.0f $max_chunk_seconds]"
        }
        lappend current $point
    }
    if {[llength $current]} {
        lappend chunks [dict create label $label.[llength $chunks] netlist $netlist process $process points $current]
    }
    return $chunks
}

# Rates of a pad's own netlist where it has them, else of the netlist kind
proc osib::session::rate_key {pad netlist} {
    variable rates
    if {[dict exists $rates $pad/$netlist]} {
        return $pad/$netlist
    }
    return $netlist
}

proc osib::session::rates {netlist} {
    variable rates
    if {![dict exists $rates $netlist]} {
        osib::fail "no cost rates for the $netlist netlist (known: [join [dict keys $rates] {, }])"
    }
    dict get $rates $netlist
}

proc osib::session::cost {chunk} {
    set netlist [dict get $chunk netlist]
    set rates [rates $netlist]
    set factors [process_factors $netlist [expr {[dict exists $chunk process] ? [dict get $chunk process] : "tt"}]]
    set seconds [rate $rates load $netlist]
    set points [dict get $chunk points]
    foreach point $points changed [osib::deck::param_changes $points] {
        if {[dict size $changed]} {
            set seconds [expr {$seconds + [rate $rates reset $netlist]}]
        }
        dict for {unit count} [dict get $point cost] {
            set factor [expr {[dict exists $factors $unit] ? [dict get $factors $unit] : 1.0}]
            set seconds [expr {$seconds + $count * $factor * [rate $rates $unit $netlist]}]
        }
    }
    return $seconds
}

proc osib::session::process_factors {netlist process} {
    variable process_factors
    if {![dict exists $process_factors $netlist]} {
        osib::fail "no cost factors for the $netlist netlist (known: [join [dict keys $process_factors] {, }])"
    }
    set factors [dict get $process_factors $netlist]
    if {![dict exists $factors $process]} {
        osib::fail "no cost factors for the $process process (known: [join [dict keys $factors] {, }])"
    }
    dict get $factors $process
}

proc osib::session::rate {rates unit netlist} {
    if {![dict exists $rates $unit]} {
        osib::fail "no rate for $unit on the $netlist netlist"
    }
    dict get $rates $unit
}

proc osib::session::total_cost {chunks} {
    set total 0.0
    foreach chunk $chunks {
        set total [expr {$total + [cost $chunk]}]
    }
    return $total
}

proc osib::session::longest_first {chunks} {
    lsort -real -decreasing -command {apply {{a b} {
        expr {[osib::session::cost $a] < [osib::session::cost $b] ? -1 : [osib::session::cost $a] > [osib::session::cost $b]}
    }}} $chunks
}

# nproc gives OMP_NUM_THREADS where it is set, and signoff sets it to 1
# for its tools. It limits threads within a process, and every ngspice
# here runs one thread, so the worker count is the cores free to us, less
# where the available memory holds fewer processes of this netlist.
proc osib::session::default_jobs {netlist} {
    variable memory
    if {[catch {exec env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc} cores] || ![string is integer -strict $cores]} {
        osib::fail "cannot count the cores with nproc"
    }
    if {![dict exists $memory $netlist]} {
        osib::fail "no process memory known for the $netlist netlist"
    }
    worker_count $cores [available_memory [osib::read_file /proc/meminfo]] [dict get $memory $netlist]
}

proc osib::session::available_memory {meminfo} {
    if {![regexp -line {^MemAvailable:\s+(\d+)\s+kB$} $meminfo -> kilobytes]} {
        osib::fail "no MemAvailable line in /proc/meminfo"
    }
    expr {$kilobytes * 1024.0}
}

proc osib::session::worker_count {cores available per_process} {
    set fit [expr {int(floor($available / $per_process))}]
    if {$fit < 1} {
        osib::fail "[format %.1f [expr {$available / 1e9}]] GB available holds no ngspice process of [format %.1f [expr {$per_process / 1e9}]] GB"
    }
    expr {min($cores, $fit)}
}

# Runs every chunk that the cache lacks, longest first, one ngspice
# process per worker folder. Chunks with the same deck run once. Returns,
# per chunk in the given order, a dict of its cache folder, its figures and
# whether it was a hit.
proc osib::session::run {chunks jobs} {
    variable queue
    variable running
    variable finished
    variable failures
    variable output
    variable started

    # the key hashes the prepared netlist, so it is taken once per chunk
    set keys [lmap chunk $chunks {osib::cache::key [dict get $chunk deck]}]
    set tasks [lmap chunk $chunks key $keys {dict merge $chunk [dict create key $key]}]

    set results [dict create]
    set queued [dict create]
    set queue {}
    foreach chunk [longest_first $tasks] {
        set key [dict get $chunk key]
        set folder [osib::cache::lookup $key]
        if {$folder ne ""} {
            dict set results $key [dict create folder $folder hit 1 key $key]
        } elseif {![dict exists $queued $key]} {
            lappend queue [list $chunk $key]
            dict set queued $key 1
        }
    }

    set running [dict create]
    set finished [dict create]
    set output [dict create]
    set started [dict create]
    set failures {}
    set free {}
    for {set worker 0} {$worker < max(1, $jobs)} {incr worker} {
        lappend free $worker
    }
    set left [dict create]
    foreach task $queue {
        dict set left [lindex $task 1] [cost [lindex $task 0]]
    }
    set done 0
    while {[llength $queue] || [dict size $running]} {
        while {[llength $queue] && [llength $free]} {
            set free [lassign $free worker]
            set queue [lassign $queue task]
            start $worker {*}$task
        }
        vwait osib::session::finished
        dict for {worker outcome} $finished {
            lassign $outcome key entry
            lappend free $worker
            dict set results $key $entry
            incr done
            dict unset left $key
            puts stderr [format "osib: chunk %d of %d done (%s, %.0f s), %d left, about %.0f core-s left" \
                $done [expr {$done + [dict size $left]}] [dict get $entry label] [dict get $entry seconds] \
                [dict size $left] [tcl::mathop::+ 0 {*}[dict values $left]]]
        }
        set finished [dict create]
    }
    if {[llength $failures]} {
        osib::fail [join $failures \n]
    }
    file delete -force [osib::build runs [pid]]

    # A hit reads the status of its run from the stored log, as a run does
    set ordered {}
    foreach chunk $chunks key $keys {
        set entry [dict remove [dict get $results $key] label seconds]
        set log [osib::read_file [file join [dict get $entry folder] ngspice.log]]
        lassign [osib::ngspice::check_log $log [dict get $chunk points]] figures status
        dict set entry figures $figures
        dict set entry status $status
        dict set entry label [dict get $chunk label]
        if {[dict get $entry hit]} {
            puts stderr "osib: [dict get $chunk label] from the cache, [status_words $status]"
        }
        lappend ordered $entry
    }
    return $ordered
}

# Status of a run in a few words
proc osib::session::status_words {status} {
    format "abstol %s, gmin stepping started %d, source stepping started %d" [abstol_words $status] [dict get $status gmin] [dict get $status source]
}

proc osib::session::abstol_words {status} {
    join [lmap abstol [lsort -unique -real [dict get $status abstols]] {osib::g $abstol}] { and }
}

# Worker folders sit under the process, so that two osib runs in one
# project (a test and signoff's bench) never share one.
proc osib::session::start {worker chunk key} {
    variable running
    variable output
    variable started
    set folder [osib::build runs [pid] w$worker]
    file delete -force $folder
    file mkdir $folder
    osib::write_file [file join $folder deck.sp] [dict get $chunk deck]
    file copy -force [osib::path decks spiceinit] [file join $folder .spiceinit]
    # The shell stays up and reports the exit status on the pipe. With exec
    # and a redirect the pipe reads EOF at once and close then blocks the
    # event loop until that ngspice ends, so other workers sat idle.
    # SPICE_USERINIT_DIR would make ngspice read another .spiceinit than the
    # run folder's, which is part of the cache key.
    set command [list sh -c {cd "$1" && env -u SPICE_USERINIT_DIR ngspice -b deck.sp > ngspice.log 2>&1; echo "ngspice exit $?"} sh $folder]
    set channel [open |$command r]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list osib::session::done $worker $channel $chunk $key $folder]
    dict set running $worker $channel
    dict set output $worker ""
    dict set started $worker [clock milliseconds]
}

proc osib::session::done {worker channel chunk key folder} {
    variable running
    variable finished
    variable failures
    variable output
    variable started
    dict append output $worker [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set label [dict get $chunk label]
    set seconds [expr {([clock milliseconds] - [dict get $started $worker]) / 1000.0}]
    set status [catch {close $channel} message]
    dict unset running $worker
    set log [file join $folder ngspice.log]
    try {
        if {$status} {
            osib::fail "the ngspice shell exited with an error: $message"
        }
        if {![regexp {ngspice exit (\d+)} [dict get $output $worker] -> code]} {
            osib::fail "ngspice reported no exit status"
        }
        if {$code != 0} {
            osib::fail "ngspice exited with status $code"
        }
        osib::ngspice::check_log [osib::read_file $log] [dict get $chunk points]
        set entry [osib::cache::store $key $folder]
        dict set finished $worker [list $key [dict create folder $entry hit 0 key $key label $label seconds $seconds]]
    } on error message {
        lappend failures "$label: $message (deck [file join $folder deck.sp], log $log)"
        dict set finished $worker [list $key [dict create folder "" hit 0 key $key label $label seconds $seconds]]
    }
}
