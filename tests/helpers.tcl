# Shared by the test files: paths and a scratch project folder

set tests_dir [file dirname [file normalize [info script]]]
set project_dir [file dirname $tests_dir]

# Runs body with the working folder set to a fresh scratch folder, so that
# build/ of the test stays apart from the project's own.
proc in_scratch {body} {
    set scratch [file join [tcltest::temporaryDirectory] scratch[clock microseconds]]
    file mkdir $scratch
    set here [pwd]
    cd $scratch
    try {
        uplevel 1 $body
    } finally {
        cd $here
        file delete -force $scratch
    }
}

proc fails_with {pattern body} {
    if {![catch {uplevel 1 $body} message options]} {
        return "no error"
    }
    if {[dict get $options -errorcode] ne "OSIB"} {
        return "not an osib error: $message"
    }
    if {![string match $pattern $message]} {
        return "other message: $message"
    }
    return ok
}

# True when value lies within a relative tolerance of want
proc near {value want tolerance} {
    expr {abs($value - $want) <= $tolerance * abs($want)}
}

# A setup with start states for building its decks without running the
# first round: trip points near the extracted netlist's at typ, and each
# wave's level from levels or from the strong driver into 50 ohm at typ
proc with_test_starts {setup {levels {}}} {
    set vddio [dict get $setup vddio]
    set defaults [dict create rise_gnd 0.0 rise_vdd 0.713 fall_gnd 1.434 fall_vdd $vddio rise_vdd_500 0.0675 fall_vdd_500 $vddio]
    osib::bench::starts_from $setup {rising 1.86 falling 1.33} [dict merge $defaults $levels]
}
