namespace eval osib::session {
    variable max_points 24

    # Core-seconds per unit, measured with ngspice 45 on one thread on the
    # gpiov2 netlist at tt in the kit's HSPICE mode: a modes session of 8
    # operating points took 12 s, three 100-point DC sweeps 122 s, 17 AC
    # sweeps of 11 points 17 s, four V-T runs of about 540 steps 50 s.
    variable rates {load 12.0 reset 25.0 dc_point 0.4 ac_point 0.03 tran_step 0.03}
}

# A chunk is one pad, corner, configuration and bench with at most
# max_points points, each point a dict for osib::deck::control plus its
# own cost counts.
proc osib::session::chunks {label points} {
    variable max_points
    set chunks {}
    set part 0
    for {set first 0} {$first < [llength $points]} {incr first $max_points} {
        lappend chunks [dict create label $label.$part points [lrange $points $first [expr {$first + $max_points - 1}]]]
        incr part
    }
    return $chunks
}

proc osib::session::cost {chunk} {
    variable rates
    set seconds [dict get $rates load]
    set points [dict get $chunk points]
    foreach point $points changed [osib::deck::param_changes $points] {
        if {[dict size $changed]} {
            set seconds [expr {$seconds + [dict get $rates reset]}]
        }
        dict for {unit count} [dict get $point cost] {
            set seconds [expr {$seconds + $count * [dict get $rates $unit]}]
        }
    }
    return $seconds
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

proc osib::session::default_jobs {} {
    if {[catch {exec nproc} cores] || ![string is integer -strict $cores]} {
        osib::fail "cannot count the cores with nproc"
    }
    return $cores
}

# Runs every chunk that the cache lacks, longest first, one ngspice
# process per worker folder. Returns, per chunk in the given order, a dict
# of its cache folder, its figures and whether it was a hit.
proc osib::session::run {chunks jobs} {
    variable queue
    variable running
    variable finished
    variable failures

    set results [dict create]
    set queue {}
    foreach chunk [longest_first $chunks] {
        set label [dict get $chunk label]
        set key [osib::cache::key [dict get $chunk deck]]
        set folder [osib::cache::lookup $key]
        if {$folder ne ""} {
            dict set results $label [dict create folder $folder hit 1 key $key]
        } else {
            lappend queue [list $chunk $key]
        }
    }

    set running [dict create]
    set finished [dict create]
    set failures {}
    set free {}
    for {set worker 0} {$worker < max(1, $jobs)} {incr worker} {
        lappend free $worker
    }
    while {[llength $queue] || [dict size $running]} {
        while {[llength $queue] && [llength $free]} {
            set free [lassign $free worker]
            set queue [lassign $queue task]
            start $worker {*}$task
        }
        vwait osib::session::finished
        dict for {worker outcome} $finished {
            lappend free $worker
            dict set results {*}$outcome
        }
        set finished [dict create]
    }
    if {[llength $failures]} {
        osib::fail [join $failures \n]
    }
    file delete -force [osib::build runs [pid]]

    set ordered {}
    foreach chunk $chunks {
        set entry [dict get $results [dict get $chunk label]]
        set log [osib::read_file [file join [dict get $entry folder] ngspice.log]]
        dict set entry figures [osib::ngspice::check_log $log [lmap point [dict get $chunk points] {dict get $point temp}]]
        lappend ordered $entry
    }
    return $ordered
}

# Worker folders sit under the process, so that two osib runs in one
# project (a test and signoff's bench) never share one.
proc osib::session::start {worker chunk key} {
    variable running
    set folder [osib::build runs [pid] w$worker]
    file delete -force $folder
    file mkdir $folder
    osib::write_file [file join $folder deck.sp] [dict get $chunk deck]
    file copy -force [osib::path decks spiceinit] [file join $folder .spiceinit]
    set command [list sh -c {cd "$1" && exec ngspice -b deck.sp > ngspice.log 2>&1} sh $folder]
    set channel [open |$command r]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list osib::session::done $worker $channel $chunk $key $folder]
    dict set running $worker $channel
}

proc osib::session::done {worker channel chunk key folder} {
    variable running
    variable finished
    variable failures
    if {![eof $channel]} {
        read $channel
        return
    }
    fconfigure $channel -blocking 1
    set label [dict get $chunk label]
    set status [catch {close $channel} message]
    dict unset running $worker
    set log [file join $folder ngspice.log]
    try {
        if {$status} {
            osib::fail "ngspice exited with an error: $message"
        }
        osib::ngspice::check_log [osib::read_file $log] [lmap point [dict get $chunk points] {dict get $point temp}]
        set entry [osib::cache::store $key $folder]
        dict set finished $worker [list $label [dict create folder $entry hit 0 key $key]]
    } on error message {
        lappend failures "$label: $message (deck [file join $folder deck.sp], log $log)"
        dict set finished $worker [list $label [dict create folder "" hit 0 key $key]]
    }
}
