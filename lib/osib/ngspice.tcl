namespace eval osib::ngspice {}

# Lines that void a run. The kit's res_generic models draw a warning about
# tref on every load, which is harmless and not matched here.
variable osib::ngspice::fatal {
    {^\s*error\b}
    {\merror:}
    {timestep too small}
    {aborted}
    {singular matrix}
    {no convergence}
    {could not find a valid modelname}
    {\mfailed!}
    {out of interval}
    {no such vector}
    {unknown (parameter|device|command)}
    {cannot open}
}

# Checks a session log and returns its osib_ figures. Every point must have
# run one analysis at its own temperature.
proc osib::ngspice::check_log {text temps} {
    variable fatal
    set figures [dict create]
    set analyses {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set lower [string tolower $line]
        foreach pattern $fatal {
            if {[regexp $pattern $lower]} {
                osib::fail "ngspice log line $number: [string trim $line]"
            }
        }
        if {[regexp {^Doing analysis at TEMP = (\S+)} $line -> temp]} {
            lappend analyses $temp
        } elseif {[regexp {^\s*(osib_\w+)\s*=\s*(\S+)} $line -> name value]} {
            if {[dict exists $figures $name]} {
                osib::fail "ngspice log prints $name twice"
            }
            dict set figures $name [osib::number $value "ngspice figure $name"]
        } elseif {[regexp {^\s*osib_} $line]} {
            osib::fail "ngspice log line $number is not parsed: [string trim $line]"
        }
    }
    if {[llength $analyses] != [llength $temps]} {
        osib::fail "ngspice ran [llength $analyses] analyses for [llength $temps] points"
    }
    foreach done $analyses wanted $temps {
        if {abs($done - $wanted) > 1e-6} {
            osib::fail "ngspice analysed at $done C where the point asks for $wanted C"
        }
    }
    return $figures
}

# Columns of a wrdata file, a scale column before each vector (two for a complex one)
proc osib::ngspice::read_columns {file columns} {
    set rows 0
    set data [lrepeat $columns {}]
    foreach line [split [osib::read_file $file] \n] {
        if {[string trim $line] eq ""} continue
        set words [regexp -inline -all {\S+} $line]
        if {[llength $words] != $columns} {
            osib::fail "[file tail $file] has a row of [llength $words] columns, not $columns"
        }
        set column 0
        foreach word $words {
            lset data $column end+1 [osib::number $word "[file tail $file] row $rows"]
            incr column
        }
        incr rows
    }
    if {$rows < 2} {
        osib::fail "[file tail $file] holds $rows rows"
    }
    return $data
}
