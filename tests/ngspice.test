source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# LOG CHECK
set analysis_25 "Doing analysis at TEMP = 25.000000 and TNOM = 27.000000"

proc session_log {args} {
    join $args \n
}

test ngspice-1 {figures are parsed from a clean log} -body {
    osib::ngspice::check_log [session_log \
        "Circuit: * osib vt" \
        $analysis_25 \
        "osib_p0_t20          =  3.316745e-09" \
        "osib_mode0 = 0.00169105" \
        $analysis_25 \
        "osib_mode1 = 3.29454"] {25 25}
} -result {osib_p0_t20 3.316745e-9 osib_mode0 0.00169105 osib_mode1 3.29454}

test ngspice-2 {a .meas out of interval voids the run} -body {
    fails_with "ngspice log line 3: Error: measure*out of interval" {
        osib::ngspice::check_log [session_log $analysis_25 "osib_p0_vstart = 0.1" \
            "Error: measure  osib_p0_t20  (WHEN) : out of interval"] {25}
    }
} -result ok

test ngspice-3 {a timestep too small voids the run} -body {
    fails_with "ngspice log line 2: doAnalyses: TRAN:  Timestep too small*" {
        osib::ngspice::check_log [session_log $analysis_25 "doAnalyses: TRAN:  Timestep too small; time = 1.2e-09"] {25}
    }
} -result ok

test ngspice-4 {a point without its analysis voids the run} -body {
    fails_with "ngspice ran 1 analyses for 2 points" {
        osib::ngspice::check_log [session_log $analysis_25 "osib_mode0 = 1.65"] {25 25}
    }
} -result ok

test ngspice-5 {an analysis at another temperature voids the run} -body {
    fails_with "ngspice analysed at 27.000000 C where the point asks for 25 C" {
        osib::ngspice::check_log "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000" {25}
    }
} -result ok

test ngspice-6 {the analysis temperature may differ from the point's by at most 1e-6 C} -body {
    list [dict size [osib::ngspice::check_log "Doing analysis at TEMP = 25.0000009 and TNOM = 27.000000" {25}]] \
        [fails_with "ngspice analysed at 25.0000011 C*" {
            osib::ngspice::check_log "Doing analysis at TEMP = 25.0000011 and TNOM = 27.000000" {25}
        }]
} -result {0 ok}

test ngspice-7 {an osib_ line without a number voids the run} -body {
    fails_with "ngspice figure osib_p0_t20 is not a number: 'garbage'" {
        osib::ngspice::check_log [session_log $analysis_25 "osib_p0_t20 = garbage"] {25}
    }
} -result ok

test ngspice-8 {an osib_ line of another form voids the run} -body {
    fails_with "ngspice log line 2 is not parsed: osib_mode0: 1.65" {
        osib::ngspice::check_log [session_log $analysis_25 "osib_mode0: 1.65"] {25}
    }
} -result ok

test ngspice-9 {a figure printed twice voids the run} -body {
    fails_with "ngspice log prints osib_mode0 twice" {
        osib::ngspice::check_log [session_log $analysis_25 "osib_mode0 = 1.65" "osib_mode0 = 1.65"] {25}
    }
} -result ok

test ngspice-10 {the kit's tref warning is harmless} -body {
    osib::ngspice::check_log [session_log \
        "Warning: Model issue on line 1787 :" \
        "  .model sky130_fd_pr__res_generic_m1 r tc1=    3.179000000000000e-03      ..." \
        "unrecognized parameter (tref) - ignored" \
        $analysis_25 \
        "osib_mode0 = 1.65"] {25}
} -result {osib_mode0 1.65}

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
