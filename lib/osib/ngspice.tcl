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

# Checks a session log against its points and returns its osib_ figures
# and the run's status: the abstol that each point's analysis ran with, how
# often an operating point needed gmin or source stepping, and the input
# buffer's outputs read before each transient's input edge. Every point
# must have run one analysis at its own temperature and tolerance, from a
# converged operating point, and a transient in its own start state. When
# gmin and source stepping both fail, ngspice starts the analysis from the
# end of a transient run instead, which need not be a DC solution, so such
# a run is void. The notes of the operating point go to stderr and the
# analysis lines to stdout, so their order in the log does not tell which
# point a note belongs to.
proc osib::ngspice::check_log {text points} {
    variable fatal
    set figures [dict create]
    set analyses {}
    set abstols {}
    set stepping [dict create gmin 0 source 0]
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
        } elseif {[regexp {^abstol\s+\(current\)\s+=\s+(\S+)} $line -> abstol]} {
            lappend abstols [osib::number $abstol "the abstol of ngspice log line $number"]
        } elseif {[regexp {transient op started} $lower]} {
            osib::fail "ngspice log line $number: an operating point fell back to a transient start after gmin and source stepping failed"
        } elseif {[regexp {starting (dynamic )?gmin stepping} $lower]} {
            dict incr stepping gmin
        } elseif {[regexp {starting source stepping} $lower]} {
            dict incr stepping source
        } elseif {[regexp {^\s*(osib_\w+)\s*=\s*(\S+)} $line -> name value]} {
            if {[dict exists $figures $name]} {
                osib::fail "ngspice log prints $name twice"
            }
            dict set figures $name [osib::number $value "ngspice figure $name"]
        } elseif {[regexp {^\s*osib_} $line]} {
            osib::fail "ngspice log line $number is not parsed: [string trim $line]"
        }
    }
    if {[llength $analyses] != [llength $points]} {
        osib::fail "ngspice ran [llength $analyses] analyses for [llength $points] points"
    }
    foreach done $analyses point $points {
        set wanted [dict get $point temp]
        if {abs($done - $wanted) > 1e-6} {
            osib::fail "ngspice analysed at $done C where the point asks for $wanted C"
        }
    }
    if {[llength $abstols] != [llength $points]} {
        osib::fail "ngspice listed its options [llength $abstols] times for [llength $points] points"
    }
    set index 0
    foreach abstol $abstols point $points {
        if {abs($abstol - [dict get $point abstol]) > 1e-6 * [dict get $point abstol]} {
            osib::fail "ngspice ran point $index with abstol [osib::g $abstol] where it asks for [osib::g [dict get $point abstol]]"
        }
        incr index
    }
    set states {}
    set index 0
    foreach point $points {
        lappend states [expr {[dict exists $point start] ? [osib::start::check_point $figures $index [dict get $point start]] : {}}]
        incr index
    }
    list $figures [dict merge $stepping [dict create abstols $abstols states $states]]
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
