source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# A copy of what a fresh clone holds, without build/
proc fresh_copy {} {
    set copy [file join [tcltest::temporaryDirectory] fresh[clock microseconds]]
    file mkdir $copy/tests
    foreach folder {bin lib peers pads kit decks} {
        file copy [file join $::project_dir $folder] $copy/$folder
    }
    file copy [file join $::project_dir tests all.tcl] $copy/tests/all.tcl
    file copy [file join $::project_dir tests helpers.tcl] $copy/tests/helpers.tcl
    set channel [open $copy/tests/probe.test w]
    puts $channel "source \[file join \[file dirname \[file normalize \[info script\]\]\] helpers.tcl\]\ntest probe-1 {the copy runs} -body {expr 1} -result 1\ncleanupTests"
    close $channel
    return $copy
}

# A package index that refuses every connection, and no pip cache
proc with_dead_registry {body} {
    set saved [array get ::env]
    set ::env(PIP_INDEX_URL) http://127.0.0.1:9/simple
    set ::env(PIP_NO_CACHE_DIR) 1
    set ::env(PIP_RETRIES) 0
    set ::env(PIP_DEFAULT_TIMEOUT) 5
    try {
        uplevel 1 $body
    } finally {
        array unset ::env PIP_*
        array set ::env $saved
    }
}

# Runs a command in folder, returning its exit status and its output
proc run_in {folder args} {
    set here [pwd]
    cd $folder
    try {
        set status [catch {exec {*}$args 2>@1} output details]
    } finally {
        cd $here
    }
    if {$status} {
        set code [lindex [dict get $details -errorcode] 2]
        if {$code eq ""} {
            set code 1
        }
    } else {
        set code 0
    }
    list $code $output
}

test setup-1 {the pins of the project parse, names in pip's normal form} -body {
    set pins [osib::peers::pins [file join $project_dir peers requirements.txt]]
    list [dict get $pins pyibis-ami] [dict get $pins eda-ibis-parser]
} -result {10.1.0 0.1.1}

test setup-2 {a requirements line that is not a pin is refused} -body {
    fails_with "*requirements_unpinned.txt: 'numpy>=2' is not a pin*" {
        osib::peers::pins [file join $tests_dir cases setup requirements_unpinned.txt]
    }
} -result ok

test setup-3 {a venv that lacks a pin, holds another version or holds more is not taken} -body {
    set pins {numpy 2.4.6 parsec 3.17}
    list [osib::peers::holds_pins {parsec 3.17 numpy 2.4.6} $pins] \
        [osib::peers::holds_pins {numpy 2.4.6} $pins] \
        [osib::peers::holds_pins {numpy 2.4.5 parsec 3.17} $pins] \
        [osib::peers::holds_pins {numpy 2.4.6 parsec 3.17 six 1.16.0} $pins]
} -result {1 0 0 0}

test setup-4 {a registry that cannot serve stops the set-up with pip's words} -body {
    set venv [file join [tcltest::temporaryDirectory] venv[clock microseconds]]
    with_dead_registry {
        fails_with "pip could not install the pins of peers/requirements.txt into * so the peer parsers are missing: *No matching distribution*" {
            osib::peers::setup $venv
        }
    }
} -cleanup {
    file delete -force $venv
} -result ok

test setup-5 {the main job on a fresh copy makes the venv before any netlist or run} -body {
    set copy [fresh_copy]
    with_dead_registry {
        lassign [run_in $copy tclsh8.6 bin/osib ibis xres4v2 -columns typ -netlist schematic] code output
    }
    list $code [string match "*osib: making the peer parser venv build/peers/venv*" $output] \
        [string match "*osib: pip could not install*" $output] \
        [file exists $copy/build/netlist] [file exists $copy/build/runs] [file exists $copy/build/cache]
} -cleanup {
    file delete -force $copy
} -result {1 1 1 0 0 0}

test setup-6 {the test command on a fresh copy stops when the registry cannot serve} -body {
    set copy [fresh_copy]
    with_dead_registry {
        lassign [run_in $copy tclsh8.6 tests/all.tcl] code output
    }
    list $code [string match "*osib: pip could not install*" $output] [string match "*passed*" $output]
} -cleanup {
    file delete -force $copy
} -result {1 1 0}

test setup-8 {a test file that stops with an error fails the test command} -body {
    set copy [fresh_copy]
    file mkdir $copy/build/peers
    file link -symbolic $copy/build/peers/venv [file join $project_dir build peers venv]
    set channel [open $copy/tests/stops.test w]
    puts $channel "source \[file join \[file dirname \[file normalize \[info script\]\]\] helpers.tcl\]\ntest stops-1 {runs} -body {expr 1} -result 1\nerror {a test file error}\ntest stops-2 {never runs} -body {expr 1} -result 1\ncleanupTests"
    close $channel
    lassign [run_in $copy tclsh8.6 tests/all.tcl] code output
    list $code [regexp -line {^2 passed, 0 failed, 0 skipped, a test file stopped with an error$} $output]
} -cleanup {
    file delete -force $copy
} -result {1 1}

# This one installs the pins from the package index, some 30 s
test setup-7 {the test command on a fresh copy makes the pinned venv and reports it} -body {
    set copy [fresh_copy]
    lassign [run_in $copy tclsh8.6 tests/all.tcl] code output
    set held [osib::peers::held $copy/build/peers/venv]
    list $code [regexp -line {^osib: making the peer parser venv build/peers/venv } $output] \
        [regexp -line {^osib: peer parser venv build/peers/venv holds .*pyibis-ami 10.1.0} $output] \
        [osib::peers::holds_pins $held [osib::peers::pins $copy/peers/requirements.txt]] \
        [regexp -line {^1 passed, 0 failed} $output]
} -cleanup {
    file delete -force $copy
} -result {0 1 1 1 1}

cleanupTests
