namespace eval osib {}

proc osib::fail {message} {
    return -code error -errorcode OSIB $message
}

proc osib::path {args} {
    variable home
    file join $home {*}$args
}

# Build folder follows the working folder, so that signoff's fault copies
# read and write their own cache.
proc osib::build {args} {
    file join [pwd] build {*}$args
}

proc osib::options {argv defaults} {
    set result $defaults
    if {[llength $argv] % 2} {
        osib::fail "options come in pairs: $argv"
    }
    foreach {key value} $argv {
        if {![string match -* $key] || ![dict exists $defaults [string range $key 1 end]]} {
            osib::fail "unknown option $key (known: [join [lmap k [dict keys $defaults] {string cat - $k}] {, }])"
        }
        dict set result [string range $key 1 end] $value
    }
    return $result
}

# Decimal numbers only, and finite. expr reads 1e999 as Inf, 0x10 as 16 and
# 010 as 8, so the value is scanned.
proc osib::number {value what} {
    if {![regexp {^\s*[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?\s*$} $value]} {
        osib::fail "$what is not a number: '$value'"
    }
    scan $value %g number
    if {abs($number) > 1.7976931348623157e308} {
        osib::fail "$what overflows a double: '$value'"
    }
    return $number
}

proc osib::sha256 {text} {
    lindex [exec sha256sum << $text] 0
}

proc osib::read_file {name} {
    if {![file readable $name]} {
        osib::fail "cannot read $name"
    }
    set channel [open $name r]
    set text [read $channel]
    close $channel
    return $text
}

proc osib::write_file {name text} {
    file mkdir [file dirname $name]
    set channel [open $name w]
    puts -nonewline $channel $text
    close $channel
}

proc osib::g {value} {
    format %.6g $value
}

proc osib::ngspice_version {} {
    variable ngspice_version
    if {![info exists ngspice_version]} {
        if {[auto_execok ngspice] eq ""} {
            osib::fail "ngspice is not on PATH"
        }
        catch {exec ngspice -v} text
        set ngspice_version ""
        foreach line [split $text \n] {
            if {[regexp {ngspice-\S+} $line version]} {
                set ngspice_version $version
                break
            }
        }
        if {$ngspice_version eq ""} {
            osib::fail "ngspice -v printed no version line"
        }
    }
    return $ngspice_version
}

# File name as the reports show it. The deepest of the working folder, the
# project and $PDK_ROOT that holds the file is taken, because signoff works
# in copies of the project and the tests in scratch folders under it. The
# path is tried as written and with its links resolved, so that a linked
# PDK still reads as $PDK_ROOT.
proc osib::shown_path {name} {
    if {$name eq ""} {
        return ""
    }
    set pdk_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set parts_of {{path} {
        set kept {}
        foreach part [file split [file join [pwd] $path]] {
            switch -- $part {
                . {}
                .. {if {[llength $kept] > 1} {set kept [lrange $kept 0 end-1]}}
                default {lappend kept $part}
            }
        }
        list $kept [file split [file normalize $path]]
    }}

    set shown ""
    set depth 0
    foreach {root lead} [list [pwd] "" [osib::path] "" $pdk_root {$PDK_ROOT}] {
        foreach root_parts [apply $parts_of $root] {
            set length [llength $root_parts]
            if {$length < 2 || $length <= $depth} continue
            foreach parts [apply $parts_of $name] {
                if {[lrange $parts 0 $length-1] eq $root_parts} {
                    set rest [lrange $parts $length end]
                    if {$lead ne ""} {
                        set shown [join [linsert $rest 0 $lead] /]
                    } else {
                        set shown [expr {[llength $rest] ? [join $rest /] : "."}]
                    }
                    set depth $length
                    break
                }
            }
        }
    }
    if {$shown eq ""} {
        set shown "[file tail $name] (outside the project)"
    }
    return $shown
}
