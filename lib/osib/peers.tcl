package require json

namespace eval osib::peers {
    variable peers {pyibis-ami eda-ibis-parser}
    variable kinds {
        component pins rail_pins models model_type c_comp
        pulldown pullup gnd_clamp power_clamp
        rising_waveform falling_waveform ramp r_load
    }
    variable rails {POWER GND NC}
    variable tolerance 1e-6
}

# READ BACK
proc osib::peers::read {peer file args} {
    variable peers
    variable kinds
    set options [osib::options $args [dict create venv [osib::path build peers venv]]]
    if {$peer ni $peers} {
        osib::fail "unknown peer parser $peer (known: [join $peers {, }])"
    }
    set python [file join [dict get $options venv] bin python]
    if {![file executable $python]} {
        osib::fail "no peer parser venv at [osib::shown_path [dict get $options venv]] (osib::peers::setup makes it)"
    }
    set script [osib::path peers read_ibis.py]

    # stdout and stderr go to files, so that a chatty stderr can never block the child
    set out_channel [file tempfile out_name]
    set err_channel [file tempfile err_name]
    close $out_channel
    close $err_channel
    try {
        set status [catch {
            exec $python $script $peer $file > $out_name 2> $err_name
        } message details]
        set output [string trim [osib::read_file $out_name]]
        set errors [string trim [osib::read_file $err_name]]
    } finally {
        file delete $out_name $err_name
    }

    set code 0
    if {$status} {
        set errorcode [dict get $details -errorcode]
        switch [lindex $errorcode 0] {
            CHILDSTATUS {set code [lindex $errorcode 2]}
            CHILDKILLED {osib::fail "$peer was killed by [lindex $errorcode 2] reading $file"}
            default     {osib::fail "$peer could not be started: $message"}
        }
    }
    set said [join [concat [list [string range $output 0 200]] [lrange [split $errors \n] end end]]]
    if {$output eq "" || [catch {json::json2dict $output} summary] || [catch {dict size $summary}]} {
        osib::fail "$peer printed no JSON object reading $file (exit $code): [string trim $said]"
    }
    if {[dict exists $summary error]} {
        # A field left out is unknown, and an empty one stands for the file level
        set place {}
        foreach field {model keyword line} {
            if {![dict exists $summary $field]} {
                lappend place "$field unknown"
            } elseif {[dict get $summary $field] eq ""} {
                lappend place "no $field"
            } else {
                lappend place "$field [dict get $summary $field]"
            }
        }
        osib::fail "$peer cannot read $file: [join $place {, }]: [dict get $summary error]"
    }
    if {$code != 0} {
        osib::fail "$peer exited with $code reading $file without an error message: [string trim $said]"
    }

    # Coverage names every kind of part exactly once
    if {![dict exists $summary coverage read] || ![dict exists $summary coverage not_read]} {
        osib::fail "$peer printed no coverage reading $file"
    }
    set named [concat [dict get $summary coverage read] [dict keys [dict get $summary coverage not_read]]]
    foreach kind $named {
        if {$kind ni $kinds} {
            osib::fail "$peer coverage names an unknown kind of part: $kind"
        }
    }
    foreach kind $kinds {
        if {[llength [lsearch -all -exact $named $kind]] != 1} {
            osib::fail "$peer coverage names $kind [llength [lsearch -all -exact $named $kind]] times"
        }
    }
    foreach part {component pins models} {
        if {![dict exists $summary $part]} {
            osib::fail "$peer read $file without a $part part"
        }
    }
    return $summary
}

# COMPARE
proc osib::peers::compare {written read} {
    variable rails
    set coverage [dict get $read coverage]
    set result [dict create compared {} skipped {} mismatches {}]

    if {[covered result $coverage component component] && [present result component $written $read component]} {
        same_text result component $written $read component
    }

    set signals [lsort -unique [concat [keys $written pins] [keys $read pins]]]
    foreach signal $signals {
        set item pins/$signal
        set kind rail_pins
        foreach side [list $written $read] {
            if {[dict exists $side pins $signal] && [dict get $side pins $signal] ni $rails} {
                set kind pins
            }
        }
        if {[covered result $coverage $kind $item] && [present result $item $written $read pins $signal]} {
            same_text result $item $written $read pins $signal
        }
    }

    foreach model [lsort -unique [concat [keys $written models] [keys $read models]]] {
        set item models/$model
        if {[covered result $coverage models $item] && [present result $item $written $read models $model]} {
            compare_model result $coverage $item [dict get $written models $model] [dict get $read models $model]
        }
    }
    return $result
}

proc osib::peers::compare_model {resultVar coverage item written read} {
    upvar 1 $resultVar result

    if {[covered result $coverage model_type $item/type] && [present result $item/type $written $read type]} {
        same_text result $item/type $written $read type
    }
    if {[covered result $coverage c_comp $item/c_comp] && [present result $item/c_comp $written $read c_comp]} {
        same_numbers result $item/c_comp {typ min max} [dict get $written c_comp] [dict get $read c_comp]
    }

    # TABLES
    foreach table [lsort -unique [concat [keys $written tables] [keys $read tables]]] {
        set where $item/tables/$table
        if {![regexp {^(pulldown|pullup|gnd_clamp|power_clamp|(rising|falling)_waveform)(_\d+)?$} $table -> kind]} {
            osib::fail "$where is no table of the summary form"
        }
        if {![covered result $coverage $kind $where] || ![present result $where $written $read tables $table]} {
            continue
        }
        set ours [dict get $written tables $table]
        set theirs [dict get $read tables $table]
        set columns [expr {[string match *_waveform $kind] ? {t typ min max} : {v typ min max}}]
        foreach part {rows first last r_fixture v_fixture} {
            if {[string match ?_fixture $part] && ![string match *_waveform $kind]} continue
            if {[present result $where/$part $ours $theirs $part]} {
                if {$part in {first last}} {
                    same_numbers result $where/$part $columns [dict get $ours $part] [dict get $theirs $part]
                } else {
                    same_numbers result $where/$part {{}} [list [dict get $ours $part]] [list [dict get $theirs $part]]
                }
            }
        }
    }

    # RAMP
    if {![dict exists $written ramp] && ![dict exists $read ramp]} {
        return
    }
    set ours [expr {[dict exists $written ramp] ? [dict get $written ramp] : {}}]
    set theirs [expr {[dict exists $read ramp] ? [dict get $read ramp] : {}}]
    foreach edge {r f} {
        set where $item/ramp/$edge
        if {![covered result $coverage ramp $where] || ![present result $where $ours $theirs $edge]} {
            continue
        }
        foreach column {typ min max} {
            if {![present result $where/$column $ours $theirs $edge $column]} {
                continue
            }
            set pair [dict get $ours $edge $column]
            set their_pair [dict get $theirs $edge $column]
            if {$pair eq "NA" || $their_pair eq "NA"} {
                same_text result $where/$column $ours $theirs $edge $column
            } else {
                same_numbers result $where/$column {dv dt} $pair $their_pair
            }
        }
    }
    if {[covered result $coverage r_load $item/ramp/r_load] && [present result $item/ramp/r_load $ours $theirs r_load]} {
        same_numbers result $item/ramp/r_load {{}} [list [dict get $ours r_load]] [list [dict get $theirs r_load]]
    }
}

# Names of a part's entries, none when the part is absent
proc osib::peers::keys {summary part} {
    if {![dict exists $summary $part]} {
        return {}
    }
    dict keys [dict get $summary $part]
}

# True when the peer reads this kind; otherwise the item is entered as skipped
proc osib::peers::covered {resultVar coverage kind item} {
    upvar 1 $resultVar result
    if {$kind in [dict get $coverage read]} {
        return 1
    }
    if {![dict exists $coverage not_read $kind]} {
        osib::fail "the peer coverage does not name $kind"
    }
    dict set result skipped $item [dict get $coverage not_read $kind]
    return 0
}

# True when both sides hold the part; one side alone is a mismatch
proc osib::peers::present {resultVar item written read args} {
    upvar 1 $resultVar result
    set ours [dict exists $written {*}$args]
    set theirs [dict exists $read {*}$args]
    if {$ours && $theirs} {
        return 1
    }
    if {$ours || $theirs} {
        dict lappend result compared $item
        dict lappend result mismatches [list $item [expr {$ours ? "present" : "absent"}] [expr {$theirs ? "present" : "absent"}]]
    }
    return 0
}

proc osib::peers::same_text {resultVar item written read args} {
    upvar 1 $resultVar result
    set ours [dict get $written {*}$args]
    set theirs [dict get $read {*}$args]
    dict lappend result compared $item
    if {$ours ne $theirs} {
        dict lappend result mismatches [list $item $ours $theirs]
    }
}

# Numbers agree within the relative tolerance, and NA matches only NA.
# A list of another length than the column names is one mismatch.
proc osib::peers::same_numbers {resultVar item columns written read} {
    upvar 1 $resultVar result
    variable tolerance
    if {[llength $written] != [llength $columns]} {
        osib::fail "written $item holds [llength $written] values, not [llength $columns]"
    }
    if {[llength $read] != [llength $columns]} {
        dict lappend result compared $item
        dict lappend result mismatches [list $item $written $read]
        return
    }
    foreach column $columns ours $written theirs $read {
        set name [string trimright $item/$column /]
        dict lappend result compared $name
        if {$ours eq "NA" || $theirs eq "NA"} {
            set agree [expr {$ours eq $theirs}]
        } else {
            set value [osib::number $ours "written $name"]
            if {![string is double -strict $theirs] || [string match -nocase *nan* $theirs] || [string match -nocase *inf* $theirs]} {
                set agree 0
            } else {
                set agree [expr {abs($value - $theirs) <= $tolerance * max(abs($value), abs($theirs))}]
            }
        }
        if {!$agree} {
            dict lappend result mismatches [list $name $ours $theirs]
        }
    }
}

# BOTH PEERS
proc osib::peers::check {file written args} {
    variable peers
    set options [osib::options $args [dict create venv [osib::path build peers venv]]]
    if {![file executable [file join [dict get $options venv] bin python]]} {
        osib::fail "no peer parser venv at [osib::shown_path [dict get $options venv]] (osib::peers::setup makes it)"
    }
    set report [dict create]
    foreach peer $peers {
        if {[catch {read $peer $file -venv [dict get $options venv]} summary details]} {
            if {[dict get $details -errorcode] ne "OSIB"} {
                return -options $details $summary
            }
            dict set report $peer [dict create status failed message $summary]
        } else {
            dict set report $peer [dict create status read compare [compare $written $summary]]
        }
    }
    return $report
}

# VENV
# The peer parsers live in a venv of their own under build/, made from the
# pins of peers/requirements.txt on first use and again whenever what it
# holds differs from them. pip, setuptools and wheel come with a bare venv
# at versions of the Python that made it, so they are not compared.
proc osib::peers::pins {file} {
    set pins [dict create]
    foreach line [split [osib::read_file $file] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {![regexp {^([A-Za-z0-9_.-]+)==([A-Za-z0-9_.+-]+)$} $line -> name version]} {
            osib::fail "[osib::shown_path $file]: '$line' is not a pin (NAME==VERSION)"
        }
        dict set pins [normal_name $name] $version
    }
    if {![dict size $pins]} {
        osib::fail "[osib::shown_path $file] holds no pin"
    }
    return $pins
}

proc osib::peers::normal_name {name} {
    string map {_ - . -} [string tolower $name]
}

# Packages that the venv holds, or an empty dict when it holds no working
# Python
proc osib::peers::held {venv} {
    set python [file join $venv bin python]
    if {![file executable $python] || [catch {exec $python -m pip list --format=freeze --disable-pip-version-check 2>@1} text]} {
        return {}
    }
    set held [dict create]
    foreach line [split $text \n] {
        if {[regexp {^([A-Za-z0-9_.-]+)==(\S+)$} [string trim $line] -> name version]} {
            set name [normal_name $name]
            if {$name ni {pip setuptools wheel distribute}} {
                dict set held $name $version
            }
        }
    }
    return $held
}

proc osib::peers::holds_pins {held pins} {
    expr {[lsort -stride 2 $held] eq [lsort -stride 2 $pins]}
}

# Makes the venv where it is missing or differs from the pins, and returns
# the versions that it holds
proc osib::peers::setup {{venv ""} {requirements ""}} {
    if {$venv eq ""} {
        set venv [osib::path build peers venv]
    }
    if {$requirements eq ""} {
        set requirements [osib::path peers requirements.txt]
    }
    set pins [pins $requirements]
    if {[holds_pins [held $venv] $pins]} {
        return $pins
    }

    set shown [osib::shown_path $venv]
    set python [auto_execok python3]
    if {$python eq ""} {
        osib::fail "python3 is not on PATH, and the peer parsers need it (Debian's python3 and python3-venv)"
    }
    puts stderr "osib: making the peer parser venv $shown from [osib::shown_path $requirements] (python3 -m venv, then pip install from the package index)"
    file mkdir [file dirname $venv]
    if {[catch {exec {*}$python -m venv --clear $venv 2>@1} message]} {
        osib::fail "python3 -m venv could not make $shown (Debian's python3-venv provides it): [last_lines $message]"
    }
    set python [file join $venv bin python]
    if {[catch {exec $python -m pip install --disable-pip-version-check --quiet -r $requirements 2>@1} message]} {
        osib::fail "pip could not install the pins of [osib::shown_path $requirements] into $shown, so the peer parsers are missing: [last_lines $message]"
    }
    set held [held $venv]
    if {![holds_pins $held $pins]} {
        set differ {}
        dict for {name version} $pins {
            set got [expr {[dict exists $held $name] ? [dict get $held $name] : "none"}]
            if {$got ne $version} {
                lappend differ "$name $got, pinned $version"
            }
        }
        dict for {name version} $held {
            if {![dict exists $pins $name]} {
                lappend differ "$name $version, not pinned"
            }
        }
        osib::fail "the venv $shown does not hold the pins of [osib::shown_path $requirements]: [join $differ {; }]"
    }
    puts stderr "osib: peer parser venv $shown holds [join [lmap {name version} $held {string cat $name " " $version}] {, }]"
    return $held
}

proc osib::peers::last_lines {text} {
    set lines [lsearch -all -inline -not -exact [split [string trim $text] \n] "child process exited abnormally"]
    join [lrange $lines end-2 end] " | "
}
