source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# LOG CHECK
set analysis_25 "Doing analysis at TEMP = 25.000000 and TNOM = 27.000000"
set listing_pa "abstol      (current) = 1e-12"

# Points of a log, each at a temperature and with ngspice's own abstol
proc at {args} {
    lmap temp $args {dict create temp $temp abstol 1e-12}
}

proc figures_of {text points} {
    lindex [osib::ngspice::check_log $text $points] 0
}

proc session_log {args} {
    join $args \n
}

test ngspice-1 {figures are parsed from a clean log} -body {
    figures_of [session_log \
        "Circuit: * osib vt" \
        $analysis_25 \
        $listing_pa \
        "osib_p0_t20          =  3.316745e-09" \
        "osib_mode0 = 0.00169105" \
        $analysis_25 \
        $listing_pa \
        "osib_mode1 = 3.29454"] [at 25 25]
} -result {osib_p0_t20 3.316745e-9 osib_mode0 0.00169105 osib_mode1 3.29454}

test ngspice-2 {a .meas out of interval voids the run} -body {
    fails_with "ngspice log line 3: Error: measure*out of interval" {
        osib::ngspice::check_log [session_log $analysis_25 "osib_p0_vstart = 0.1" \
            "Error: measure  osib_p0_t20  (WHEN) : out of interval"] {25}
    }
} -result ok

test ngspice-3 {a timestep too small voids the run} -body {
    fails_with "ngspice log line 2: doAnalyses: TRAN:  Timestep too small*" {
        osib::ngspice::check_log [session_log $analysis_25 "doAnalyses: TRAN:  Timestep too small; time = 1.2e-09"] [at 25]
    }
} -result ok

test ngspice-4 {a point without its analysis voids the run} -body {
    fails_with "ngspice ran 1 analyses for 2 points" {
        osib::ngspice::check_log [session_log $analysis_25 "osib_mode0 = 1.65"] [at 25 25]
    }
} -result ok

test ngspice-5 {an analysis at another temperature voids the run} -body {
    fails_with "ngspice analysed at 27.000000 C where the point asks for 25 C" {
        osib::ngspice::check_log "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000" [at 25]
    }
} -result ok

test ngspice-6 {the analysis temperature may differ from the point's by at most 1e-6 C} -body {
    list [dict size [figures_of [session_log "Doing analysis at TEMP = 25.0000009 and TNOM = 27.000000" $listing_pa] [at 25]]] \
        [fails_with "ngspice analysed at 25.0000011 C*" {
            osib::ngspice::check_log [session_log "Doing analysis at TEMP = 25.0000011 and TNOM = 27.000000" $listing_pa] [at 25]
        }]
} -result {0 ok}

test ngspice-7 {an osib_ line without a number voids the run} -body {
    fails_with "ngspice figure osib_p0_t20 is not a number: 'garbage'" {
        osib::ngspice::check_log [session_log $analysis_25 "osib_p0_t20 = garbage"] [at 25]
    }
} -result ok

test ngspice-8 {an osib_ line of another form voids the run} -body {
    fails_with "ngspice log line 2 is not parsed: osib_mode0: 1.65" {
        osib::ngspice::check_log [session_log $analysis_25 "osib_mode0: 1.65"] [at 25]
    }
} -result ok

test ngspice-9 {a figure printed twice voids the run} -body {
    fails_with "ngspice log prints osib_mode0 twice" {
        osib::ngspice::check_log [session_log $analysis_25 "osib_mode0 = 1.65" "osib_mode0 = 1.65"] [at 25]
    }
} -result ok

test ngspice-10 {the kit's tref warning is harmless} -body {
    figures_of [session_log \
        "Warning: Model issue on line 1787 :" \
        "  .model sky130_fd_pr__res_generic_m1 r tc1=    3.179000000000000e-03      ..." \
        "unrecognized parameter (tref) - ignored" \
        $analysis_25 \
        $listing_pa \
        "osib_mode0 = 1.65"] [at 25]
} -result {osib_mode0 1.65}

# TOLERANCE AND START
test ngspice-12 {a point whose listing shows another abstol than it asks for voids the run} -body {
    fails_with "ngspice ran point 1 with abstol 1e-10 where it asks for 1e-12" {
        osib::ngspice::check_log [session_log $analysis_25 $listing_pa $analysis_25 "abstol      (current) = 1e-10"] [at 25 25]
    }
} -result ok

test ngspice-13 {a point that lists no options voids the run} -body {
    fails_with "ngspice listed its options 1 times for 2 points" {
        osib::ngspice::check_log [session_log $analysis_25 $listing_pa $analysis_25] [at 25 25]
    }
} -result ok

test ngspice-14 {the status counts the stepping notes and keeps each point's abstol} -body {
    set points [list [dict create temp 25 abstol 1e-12] [dict create temp 25 abstol 1e-10]]
    lindex [osib::ngspice::check_log [session_log \
        "Note: Starting dynamic gmin stepping" \
        "Warning: Dynamic gmin stepping failed" \
        "Note: Starting true gmin stepping" \
        "Note: True gmin stepping completed" \
        $analysis_25 $listing_pa \
        "Note: Starting dynamic gmin stepping" \
        "Warning: Dynamic gmin stepping failed" \
        "Note: Starting true gmin stepping" \
        "Warning: True gmin stepping failed" \
        "Note: Starting source stepping" \
        "Note: Source stepping completed" \
        $analysis_25 "abstol      (current) = 1e-10"] $points] 1
} -result {gmin 2 source 1 abstols {1e-12 1e-10} states {{} {}}}

# Log of the fall into 50 ohm to VDDIO on the extracted netlist at tt with
# ngspice's own 1 pA, taken from a real run of probes/abstol.tcl
test ngspice-15 {a real run whose operating point fell back to a transient start voids the run} -body {
    set log [osib::read_file [file join $tests_dir fixtures ngspice vt_fall_vdd_transient_op.log.txt]]
    list [regexp {Note: Transient op finished successfully} $log] [fails_with "ngspice log line *: an operating point fell back to a transient start after gmin and source stepping failed" {
        osib::ngspice::check_log $log [at 25]
    }]
} -result {1 ok}

# WRDATA COLUMNS
proc columns_file {name text} {
    osib::write_file $name $text
    return $name
}

test ngspice-11 {two columns are read back} -body {
    in_scratch {
        osib::ngspice::read_columns [columns_file iv_ok.txt " 0.0  1e-3\n 0.5  2e-3\n"] 2
    }
} -result {{0.0 0.5} {0.001 0.002}}

test ngspice-12 {a short row is refused} -body {
    in_scratch {
        fails_with "iv_short.txt has a row of 1 columns, not 2" {
            osib::ngspice::read_columns [columns_file iv_short.txt " 0.0  1e-3\n 0.5\n 1.0  3e-3\n"] 2
        }
    }
} -result ok

test ngspice-13 {a non-numeric cell is refused} -body {
    in_scratch {
        fails_with "iv_nan.txt row 1 is not a number: 'nan'" {
            osib::ngspice::read_columns [columns_file iv_nan.txt " 0.0  1e-3\n 0.5  nan\n"] 2
        }
    }
} -result ok

test ngspice-14 {an empty file is refused} -body {
    in_scratch {
        fails_with "iv_empty.txt holds 0 rows" {
            osib::ngspice::read_columns [columns_file iv_empty.txt ""] 2
        }
    }
} -result ok

test ngspice-15 {a single row is refused} -body {
    in_scratch {
        fails_with "iv_single.txt holds 1 rows" {
            osib::ngspice::read_columns [columns_file iv_single.txt " 0.0  1e-3\n"] 2
        }
    }
} -result ok

cleanupTests
