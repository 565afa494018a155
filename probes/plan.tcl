# The V-T runs that osib ibis made for one configuration, rebuilt from the
# cache: the locate runs, the locate runs at twice the window for the waves
# short in their first, and the fine plan that run_all places on the edges
# found. A deck that the cache lacks stops the probe. Region retries are not
# rebuilt.

proc cached_entry {chunk} {
    set key [osib::cache::key [dict get $chunk deck]]
    set folder [osib::cache::lookup $key]
    if {$folder eq ""} {
        puts stderr "no cache entry for [dict get $chunk label] (key $key)"
        exit 1
    }
    dict create folder $folder figures {} key $key
}

# The names of the waves short in their first window in any of the setups
# of one configuration, which osib locates again in every column
proc short_names {setups} {
    set names {}
    foreach setup $setups {
        set waves [osib::bench::vt_waves $setup]
        set locate [osib::bench::locate_chunk $setup $waves 1]
        foreach wave $waves data [osib::bench::runs_result [cached_entry $locate] [lmap wave $waves {osib::bench::edge_run locate $wave 1}]] {
            if {![osib::bench::vt_complete $data]} {
                lappend names [dict get $wave name]
            }
        }
    }
    lsort -unique $names
}

# {chunks {role chunk ...} found {name wave} scale {name scale} plan PLAN}
proc replan {setup names} {
    set waves [osib::bench::vt_waves $setup]
    set chunks {}
    set locate [osib::bench::locate_chunk $setup $waves 1]
    lappend chunks vt $locate
    set found [dict create]
    set scale [dict create]
    foreach wave $waves data [osib::bench::runs_result [cached_entry $locate] [lmap wave $waves {osib::bench::edge_run locate $wave 1}]] {
        dict set found [dict get $wave name] $data
        dict set scale [dict get $wave name] 1
    }
    set short [lmap wave $waves {expr {[dict get $wave name] in $names ? $wave : [continue]}}]
    if {[llength $short]} {
        set again [osib::bench::locate_chunk $setup $short 2]
        lappend chunks vt $again
        foreach wave $short data [osib::bench::runs_result [cached_entry $again] [lmap wave $short {osib::bench::edge_run locate $wave 2}]] {
            dict set found [dict get $wave name] $data
            dict set scale [dict get $wave name] 2
        }
    }
    set plan [osib::bench::fine_plan $setup $found $scale]
    set roles {fine vt reference step history history}
    foreach {kind chunk} [osib::bench::plan_chunks $setup $plan] {
        lappend chunks [dict get $roles $kind] $chunk
    }
    dict create chunks $chunks found $found scale $scale plan $plan
}
