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

proc osib::number {value what} {
    if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
        osib::fail "$what is not a number: '$value'"
    }
    return [expr {double($value)}]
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
