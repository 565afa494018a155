namespace eval osib::data {
    variable command_limit 500
    variable size_limit 1000000     ;# bytes
}

# DATA FILES
# Pad, kit and package files are Tcl in form but data in use: each command
# must be "set NAME VALUE", and nothing in them is evaluated, so a file can
# neither run a command nor loop. Returns a dict of name to value.
proc osib::data::read {file {shown ""}} {
    variable command_limit
    variable size_limit
    if {$shown eq ""} {
        set shown [osib::shown_path $file]
    }
    if {![file isfile $file] || ![file readable $file]} {
        osib::fail "$shown: cannot read the file"
    }
    if {[file size $file] > $size_limit} {
        osib::fail "$shown: the file is larger than $size_limit bytes"
    }
    set text [osib::read_file $file]
    set values [dict create]
    set command ""
    set first 0
    set count 0
    set number 0
    foreach line [split $text \n] {
        incr number
        if {$command eq ""} {
            set first $number
            append command $line
        } else {
            append command \n $line
        }
        if {![info complete $command\n]} {
            continue
        }
        set word [string trim $command]
        set command ""
        if {$word eq "" || [string index $word 0] eq "#"} {
            continue
        }
        if {[incr count] > $command_limit} {
            osib::fail "$shown: more than $command_limit commands"
        }
        lassign [assignment $word] name value problem
        if {$problem ne ""} {
            osib::fail "$shown line $first: $problem"
        }
        if {[dict exists $values $name]} {
            osib::fail "$shown line $first: $name is set twice"
        }
        dict set values $name $value
    }
    if {$command ne ""} {
        osib::fail "$shown line $first: the command never ends (an open brace or quote)"
    }
    return $values
}

# One command as name, value and a problem, which is empty when the
# command is a plain assignment
proc osib::data::assignment {command} {
    if {![regexp {^set\s+(\S+)\s+(.*)$} $command -> name raw]} {
        return [list "" "" "only 'set NAME VALUE' is read, not '[summary $command]'"]
    }
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {
        return [list "" "" "'$name' is not a plain name"]
    }
    set raw [string trim $raw]
    if {[string index $raw 0] ne "\{" && [regexp {[][$\\;]} $raw]} {
        return [list "" "" "the value of $name holds a substitution or a second command: '[summary $raw]'"]
    }
    if {[catch {llength $raw} words] || $words != 1} {
        return [list "" "" "the value of $name is not one word (brace it): '[summary $raw]'"]
    }
    list $name [lindex $raw 0] ""
}

proc osib::data::summary {text} {
    set line [lindex [split $text \n] 0]
    if {[string length $line] > 60} {
        set line [string range $line 0 56]...
    }
    return $line
}

# CHECKS
# Each check names the file and the key, and says what was wrong.
proc osib::data::get {values shown key} {
    if {![dict exists $values $key]} {
        osib::fail "$shown: $key is not set"
    }
    dict get $values $key
}

proc osib::data::dict_of {value shown key} {
    if {[catch {dict size $value}]} {
        osib::fail "$shown: $key is not a list of names and values"
    }
    return $value
}

proc osib::data::list_of {value shown key} {
    if {![string is list $value]} {
        osib::fail "$shown: $key is not a list"
    }
    return $value
}

proc osib::data::number_in {value shown key low high unit} {
    if {[catch {osib::number $value $key} number]} {
        osib::fail "$shown: $key is not a number: '$value'"
    }
    if {$number < $low || $number > $high} {
        osib::fail "$shown: $key is [osib::g $number] $unit, outside [osib::g $low] to [osib::g $high] $unit"
    }
    return $number
}

# OUTPUT FOLDER
# Made at the start, so that a folder that cannot be written stops the
# command before the benches rather than after them
proc osib::writable_folder {folder option} {
    if {$folder eq ""} {
        osib::fail "$option is empty"
    }
    if {[file exists $folder] && ![file isdirectory $folder]} {
        osib::fail "$option $folder is a file, not a folder"
    }
    if {[catch {file mkdir $folder} message]} {
        osib::fail "$option $folder cannot be made: $message"
    }
    set probe [file join $folder .osib_write_probe[pid]]
    if {[catch {close [open $probe w]} message]} {
        osib::fail "$option $folder cannot be written"
    }
    file delete $probe
}
