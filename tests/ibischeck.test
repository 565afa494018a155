source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set cases [file join $tests_dir cases ibis]
set edits_dir [file join [tcltest::temporaryDirectory] ibischeck]
file delete -force $edits_dir
file mkdir $edits_dir

proc case {name} {
    file join $::cases $name
}

# Rule and line of every problem, in the order returned
proc found {file {limits {}}} {
    lmap problem [osib::ibischeck::check $file $limits] {
        list [dict get $problem rule] [dict get $problem line]
    }
}

# small.ibs with lines replaced (1-based line number, new text), written
# under the given file name with [File Name] set to match
proc edited {name edits} {
    set lines [split [string trimright [osib::read_file [case small.ibs]] \n] \n]
    lset lines 1 [format "%-16s%s" {[File Name]} $name]
    foreach {number text} $edits {
        lset lines [expr {$number - 1}] $text
    }
    set file [file join $::edits_dir $name]
    osib::write_file $file "[join $lines \n]\n"
    return $file
}

# Edits that comment out lines first to last, so line numbers stay put
proc blank {first last} {
    set edits {}
    for {set number $first} {$number <= $last} {incr number} {
        lappend edits $number |
    }
    return $edits
}

# FORM THAT THE WRITER EMITS
test ibischeck-1 {the shared case file passes every rule} -body {
    found [case small.ibs]
} -result {}

test ibischeck-2 {the full written form passes: package values, min and max data, Open_drain, fixture limits} -body {
    found [case writer_form.ibs]
} -result {}

# ONE FILE PER RULE
# Each file is small.ibs broken in one way; exactly its rule fires, on its line.
set rule_cases {
    line_length       rule_line_length.ibs        {{line_length 11}}
    characters        rule_characters.ibs         {{characters 29}}
    keyword_syntax    rule_keyword_syntax.ibs     {{keyword_syntax 11}}
    keyword_known     rule_keyword_known.ibs      {{keyword_known 11}}
    keyword_order     rule_keyword_order.ibs      {{keyword_order 19}}
    keyword_missing   rule_keyword_missing.ibs    {{keyword_missing 0}}
    ibis_version      rule_ibis_version.ibs       {{ibis_version 1}}
    file_name         rule_file_name_is_long.ibs  {{file_name 2}}
    file_name_match   rule_file_name_match.ibs    {{file_name_match 2}}
    name_length       rule_name_length.ibs        {{name_length 21}}
    pin_model         rule_pin_model.ibs          {{pin_model 21}}
    column_count      rule_column_count.ibs       {{column_count 44}}
    number_format     rule_number_format.ibs      {{number_format 30}}
    na_placement      rule_na_placement.ibs       {{na_placement 42}}
    iv_rows           rule_iv_rows.ibs            {{iv_rows 142}}
    waveform_rows     rule_waveform_rows.ibs      {{waveform_rows 182}}
    monotonic         rule_monotonic.ibs          {{monotonic 84}}
    fixture           rule_fixture.ibs            {{fixture 78}}
    ramp_form         rule_ramp_form.ibs          {{ramp_form 75}}
    model_type        rule_model_type.ibs         {{model_type 26}}
    model_required    rule_model_required.ibs     {{model_required 25}}
    driver_tables     rule_driver_tables.ibs      {{driver_tables 25}}
    subparameter      rule_subparameter.ibs       {{subparameter 32}}
    number_range      rule_number_range.ibs       {{number_range 31}}
    c_comp_positive   rule_c_comp_positive.ibs    {{c_comp_positive 34}}
    c_pkg_positive    rule_c_pkg_positive.ibs     {{c_pkg_positive 18}}
    r_fixture_positive rule_r_fixture.ibs         {{r_fixture_positive 79}}
    ramp_positive     rule_ramp_positive.ibs      {{ramp_positive 74}}
    threshold_order   rule_threshold_order.ibs    {{threshold_order 118}}
    model_name_unique rule_model_unique.ibs       {{model_name_unique 116}}
    pin_unique        rule_pin_unique.ibs         {{pin_unique 23}}
    keyword_once      rule_keyword_once.ibs       {{keyword_once 56}}
    subparameter_once rule_subparam_once.ibs      {{subparameter_once 27}}
}
foreach {rule file want} $rule_cases {
    test ibischeck-rule-$rule "$file breaks only $rule" -body [list found [case $file]] -result $want
}

test ibischeck-3 {every rule of the list has its broken file} -body {
    set listed [lsort [lmap rule [osib::ibischeck::rules] {dict get $rule rule}]]
    set covered [lsort [lmap {rule file want} $rule_cases {set rule}]]
    list [expr {$listed eq $covered}] [llength $listed]
} -result {1 33}

test ibischeck-4 {every rule cites an IBIS 3.2 section and says what it requires} -body {
    set wrong {}
    foreach rule [osib::ibischeck::rules] {
        if {[lsort [dict keys $rule]] ne {rule section text}
            || ![string match "IBIS 3.2 specification, Section*" [dict get $rule section]]
            || ![string match {*.} [dict get $rule text]]} {
            lappend wrong [dict get $rule rule]
        }
    }
    return $wrong
} -result {}

test ibischeck-5 {a problem carries rule, section, line and message} -body {
    set problem [lindex [osib::ibischeck::check [case rule_fixture.ibs]] 0]
    list [lsort [dict keys $problem]] [dict get $problem section] [dict get $problem message]
} -result {{line message rule section} {IBIS 3.2 specification, Section 6} {[Rising Waveform] has no V_fixture}}

# LIMITS
test ibischeck-6 {80 characters pass and 81 fail} -body {
    list [found [case line_80.ibs]] [found [case rule_line_length.ibs]]
} -result {{} {{line_length 11}}}

test ibischeck-7 {an I-V table of 100 rows passes and of 101 fails on its 101st row} -body {
    list [found [case iv_rows_100.ibs]] [found [case rule_iv_rows.ibs]]
} -result {{} {{iv_rows 142}}}

test ibischeck-8 {a waveform table of 100 rows passes and of 101 fails at IBIS 3.2} -body {
    list [found [case waveform_100.ibs]] [found [case rule_waveform_rows.ibs]]
} -result {{} {{waveform_rows 182}}}

test ibischeck-9 {101 waveform rows pass at IBIS 4.0} -body {
    found [case waveform_101_v40.ibs]
} -result {}

test ibischeck-10 {waveform row limit follows the version, other limits do not move at 4.0} -body {
    set v32 [osib::ibischeck::limits 3.2]
    set v40 [osib::ibischeck::limits 4.0]
    list [dict get $v32 waveform_rows] [dict get $v40 waveform_rows] [dict get $v32 iv_rows] [dict get $v40 iv_rows] \
        [dict get $v32 line_length] [dict get $v40 line_length]
} -result {100 1000 100 100 80 80}

test ibischeck-11 {limits of a version the check does not hold fail} -body {
    fails_with "no IBIS limits for version '5.1'*" {osib::ibischeck::limits 5.1}
} -result ok

test ibischeck-12 {an I-V table of 2 rows passes and of 1 row fails} -body {
    list [found [edited iv_two.ibs [blank 52 54]]] [found [edited iv_one.ibs [blank 51 54]]]
} -result {{} {{iv_rows 48}}}

test ibischeck-13 {a waveform table of 2 rows passes and of 1 row fails} -body {
    list [found [edited wave_two.ibs [blank 84 86]]] [found [edited wave_one.ibs [blank 83 86]]]
} -result {{} {{waveform_rows 78}}}

test ibischeck-14 {a limit given by the caller replaces the version's} -body {
    list [found [case small.ibs] {line_length 77}] [found [case small.ibs] {line_length 76}] \
        [found [case small.ibs] {iv_rows 4}]
} -result {{} {{line_length 7}} {{iv_rows 46} {iv_rows 54} {iv_rows 62} {iv_rows 70}}}

test ibischeck-15 {an unknown or non-positive limit fails} -body {
    list [fails_with "bad syntax limit 'rows 5'*" {osib::ibischeck::check [case small.ibs] {rows 5}}] \
        [fails_with "bad syntax limit 'iv_rows 0'*" {osib::ibischeck::check [case small.ibs] {iv_rows 0}}]
} -result {ok ok}

# NAMES
test ibischeck-16 {a model name of 20 characters passes and of 21 fails, in [Model] and [Pin]} -body {
    set name20 strong_buffer_model1
    set name21 strong_buffer_model12
    list [found [edited model_20.ibs [list 21 "1       PAD             $name20" 25 "\[Model\]         $name20"]]] \
        [found [edited model_21.ibs [list 21 "1       PAD             $name21" 25 "\[Model\]         $name21"]]]
} -result {{} {{name_length 21} {name_length 25}}}

test ibischeck-17 {a signal name of 20 characters passes and a pin name of 5 passes, 6 fails} -body {
    list [found [edited signal_20.ibs {21 {1       PAD_SIGNAL_NAME_20C strong}}]] \
        [found [edited pin_5.ibs {21 {A1234   PAD             strong}}]] \
        [found [edited pin_6.ibs {21 {A12345  PAD             strong}}]]
} -result {{} {} {{name_length 21}}}

test ibischeck-18 {a component name of 40 characters passes and of 41 fails} -body {
    set name40 [string repeat sky130_io 4]abcd
    list [string length $name40] [found [edited component_40.ibs [list 12 "\[Component\]     $name40"]]] \
        [found [edited component_41.ibs [list 12 "\[Component\]     ${name40}e"]]]
} -result {40 {} {{name_length 12}}}

test ibischeck-19 {a base name of 20 characters passes and of 21 fails} -body {
    list [found [edited a2345678901234567890.ibs {}]] [found [edited a23456789012345678901.ibs {}]]
} -result {{} {{file_name 2}}}

test ibischeck-20 {[File Name] in upper case, with another extension or a character DOS refuses fails} -body {
    list [found [edited Small.ibs {}]] [found [edited small.ibsx {}]] [found [edited small.pkg {}]] \
        [found [edited small+x.ibs {}]]
} -result {{{file_name 2}} {{file_name 2}} {{file_name 2}} {{file_name 2}}}

# ORDER AND KEYWORDS
test ibischeck-21 {[IBIS Ver] must come first} -body {
    found [edited ver_second.ibs {1 {[File Rev]      0.1} 3 {[IBIS Ver]      3.2}}]
} -result {{keyword_order 1}}

test ibischeck-22 {nothing but comments follows [End]} -body {
    set lines [split [string trimright [osib::read_file [case small.ibs]] \n] \n]
    set file [file join $edits_dir after_end.ibs]
    osib::write_file $file "[join [lreplace $lines 1 1 {[File Name]     after_end.ibs}] \n]\n|\nR_pkg 1 NA NA\n\[Pin\]\n"
    found $file
} -result {{keyword_order 142} {keyword_order 143}}

test ibischeck-23 {[Package] ahead of [Manufacturer] is out of order} -body {
    found [edited package_first.ibs {13 {[Package]} 14 {[Manufacturer]  osib characterisation of the sky130 PDK}}]
} -result {{keyword_order 13} {keyword_missing 13} {keyword_missing 13} {keyword_missing 13}}

test ibischeck-24 {keyword names compare without case and with underscores read as spaces} -body {
    found [edited keyword_case.ibs {56 {[GND_clamp]} 64 {[power clamp]} 72 {[RAMP]}}]
} -result {}

test ibischeck-25 {a model keyword ahead of any [Model] is out of order} -body {
    found [edited ramp_early.ibs {19 {[Ramp]}}]
} -result {{keyword_order 19}}

# MODELS
test ibischeck-26 {an Input model without Vinl fails, a 3-state model without [Ramp] fails} -body {
    list [found [edited no_vinl.ibs {118 |}]] [found [edited no_ramp.ibs [blank 72 76]]]
} -result {{{model_required 116}} {{model_required 25}}}

test ibischeck-27 {four reference keywords stand in for [Voltage Range]; three do not} -body {
    set four {38 {[Pullup Reference]   3.30V  NA  NA} 39 {[Pulldown Reference] 0.0V   NA  NA}
        47 {[POWER Clamp Reference] 3.30V NA NA} 55 {[GND Clamp Reference] 0.0V NA NA}}
    set three [lrange $four 0 5]
    list [found [edited refs_four.ibs $four]] [found [edited refs_three.ibs [list {*}$three 38 {[Pullup Reference]   3.30V  NA  NA}]]]
} -result {{} {{model_required 25}}}

test ibischeck-28 {an Open_drain model with [Pullup] fails, an Input model with [Pulldown] fails} -body {
    list [found [edited od_pullup.ibs {26 {Model_type      Open_drain}}]] \
        [found [edited input_pulldown.ibs {127 {[Pulldown]}}]]
} -result {{{driver_tables 48}} {{driver_tables 127}}}

test ibischeck-29 {Polarity and Enable take only their IBIS values} -body {
    found [edited polarity.ibs {27 {Polarity        Positive} 28 {Enable          Low}}]
} -result {{model_type 27} {model_type 28}}

test ibischeck-30 {a waveform table without R_fixture fails} -body {
    found [edited no_rfixture.ibs {107 |}]
} -result {{fixture 106}}

test ibischeck-31 {[Ramp] without its dV/dt_r row fails on the keyword} -body {
    found [edited no_rise_ramp.ibs {74 |}]
} -result {{ramp_form 72}}

# TABLE CONTENT
test ibischeck-32 {I-V voltages that fall or repeat fail, in either place} -body {
    list [found [edited iv_falls.ibs {43 {1.65            2.700e-10   NA          NA} 44 {0.00            6.110e-02   NA          NA}}]] \
        [found [edited iv_repeats.ibs {45 {1.65            7.630e-02   NA          NA}}]]
} -result {{{monotonic 44}} {{monotonic 45}}}

test ibischeck-33 {waveform times that fall fail} -body {
    found [edited time_falls.ibs {102 {1.5ns           1.5189      NA          NA}}]
} -result {{monotonic 103}}

test ibischeck-34 {NA in an inner I-V typ row passes, in the last row fails} -body {
    list [found [edited iv_inner_na.ibs {44 {1.65            NA          NA          NA}}]] \
        [found [edited iv_last_na.ibs {46 {6.60            NA          NA          NA}}]]
} -result {{} {{na_placement 46}}}

test ibischeck-35 {an I-V min column with numbers needs them in its first and last rows} -body {
    set rows {42 {-3.30 -3.370e+00 -3.0 NA} 43 {0.00 2.700e-10 2e-10 NA} 44 {1.65 6.110e-02 5e-02 NA}
        45 {3.30 7.630e-02 7e-02 NA} 46 {6.60 9.000e-02 8e-02 NA}}
    list [found [edited min_full.ibs $rows]] [found [edited min_first_na.ibs [lreplace $rows 1 1 {-3.30 -3.370e+00 NA NA}]]]
} -result {{} {{na_placement 42}}}

test ibischeck-36 {NA in a waveform typ column, the C_comp typ or the [Ramp] typ fails} -body {
    list [found [edited wave_na.ibs {84 {2.0ns           NA          NA          NA}}]] \
        [found [edited ccomp_na.ibs {34 {C_comp          NA          NA          NA}}]] \
        [found [edited ramp_na.ibs {74 {dV/dt_r         NA      NA      NA}}]]
} -result {{{na_placement 84}} {{na_placement 34}} {{na_placement 74}}}

test ibischeck-37 {IBIS numbers: scale letters with M for mega and m for milli, unit text after} -body {
    lmap text {1.0M 1.0m 1.0Meg 0.0nH 3.30V 1.6095n -3.370e+00 15pF 1.0e6 .5 50ohms} {
        format %.6g [osib::ibischeck::number $text]
    }
} -result {1e+06 0.001 1e+06 0 3.3 1.6095e-09 -3.37 1.5e-11 1e+06 0.5 50}

test ibischeck-38 {text that is not an IBIS number does not parse, NA stays NA} -body {
    lmap text {1,5 abc 1.2.3 -- 5k6 {} NA} {osib::ibischeck::number $text}
} -result {{} {} {} {} {} {} NA}

test ibischeck-39 {a character outside printable ASCII fails} -body {
    found [edited micro.ibs [list 11 "| 0.6 \u00b5A leakage"]]
} -result {{characters 11}}

test ibischeck-40 {the reserved model names pass in lower case} -body {
    found [edited pins.ibs {22 {2       VDDIO           power} 23 {3       VSSIO           nc}}]
} -result {}

# GARBLED AND MISSING INPUT
test ibischeck-41 {a garbled file is refused: a keyword bracket never closed and a row of text in a table} -body {
    set problems [found [case garbled.ibs]]
    list [expr {{keyword_syntax 40} in $problems}] [expr {{number_format 59} in $problems}]
} -result {1 1}

test ibischeck-42 {a missing file fails} -body {
    fails_with "cannot read *nofile.ibs" {osib::ibischeck::check [file join $edits_dir nofile.ibs]}
} -result ok

test ibischeck-43 {a folder in place of the file fails} -body {
    fails_with "cannot read *" {osib::ibischeck::check $edits_dir}
} -result ok

# NUMBER RANGE
test ibischeck-44 {number refuses a value beyond a double, before or after its scale letter} -body {
    lmap text {1e999 -1e999 1e308k 1e310f 1.8e308 1e307 1e305k 1.7976931348623157e308 -1e307} {
        set value [osib::ibischeck::number $text]
        expr {$value eq "" ? "refused" : [format %.6g $value]}
    }
} -result {refused refused refused refused refused 1e+307 1e+308 1.79769e+308 -1e+307}

test ibischeck-44b {number refuses a non-zero value that reads as zero, and reads 010 as ten} -body {
    lmap text {1e-999 -1e-999 1e-320f 0.0e-999 0 1e-300 1e-290f 010} {
        set value [osib::ibischeck::number $text]
        expr {$value eq "" ? "refused" : [format %.6g $value]}
    }
} -result {refused refused refused 0 0 1e-300 1e-305 10}

test ibischeck-45 {the writer's value fails on a number beyond a double} -body {
    list [fails_with "*1e999*" {osib::ibis::value 1e999}] [fails_with "*1e308k*" {osib::ibis::value 1e308k}]
} -result {ok ok}

test ibischeck-46 {1e307 and 1e305k pass, 1e999 and 1e308k fail in a subparameter, a C_comp column, an I-V row and a ramp} -body {
    list [found [edited range_1e307.ibs {31 {Rref = 1e307}}]] [found [edited range_1e305k.ibs {31 {Rref = 1e305k}}]] \
        [found [edited range_kilo.ibs {31 {Rref = 1e308k}}]] \
        [found [edited range_ccomp.ibs {34 {C_comp          0.6056pF    1e999pF     NA}}]] \
        [found [edited range_iv.ibs {46 {6.60            -1e999      NA          NA}}]] \
        [found [edited range_axis.ibs {46 {1e999           9.000e-02   NA          NA}}]] \
        [found [edited range_ramp.ibs {74 {dV/dt_r         0.9109/1e999n      NA      NA}}]]
} -result {{} {} {{number_range 31}} {{number_range 34}} {{number_range 46}} {{number_range 46}} {{number_range 74}}}

test ibischeck-47 {a garbled number stays a format problem} -body {
    list [found [edited garbled_rref.ibs {31 {Rref = 1e99x9}}]] [found [edited garbled_ramp.ibs {74 {dV/dt_r         0.9109/1e9e9n      NA      NA}}]]
} -result {{{number_format 31}} {{number_format 74}}}

# SIGNS
test ibischeck-48 {C_comp of a tiny positive value passes, zero or negative in any column fails} -body {
    list [found [edited ccomp_tiny.ibs {34 {C_comp          1e-6pF      NA          NA}}]] \
        [found [edited ccomp_negative.ibs {34 {C_comp          -0.6pF      NA          NA}}]] \
        [found [edited ccomp_min_zero.ibs {34 {C_comp          0.6pF       0.0pF       0.7pF}}]] \
        [found [edited ccomp_max_negative.ibs {34 {C_comp          0.6pF       0.5pF       -0.7pF}}]] \
        [found [edited ccomp_input_zero.ibs {121 {C_comp          0           NA          NA}}]]
} -result {{} {{c_comp_positive 34}} {{c_comp_positive 34}} {{c_comp_positive 34}} {{c_comp_positive 121}}}

test ibischeck-49 {a [Package] of zeros passes, a zero or negative C_pkg beside other values fails} -body {
    list [found [edited pkg_zeros.ibs {16 {R_pkg 0.0 0.0 0.0} 17 {L_pkg 0.0nH 0.0nH 0.0nH} 18 {C_pkg 0.0pF 0.0pF 0.0pF}}]] \
        [found [edited pkg_c_zero.ibs {16 {R_pkg           0.18        NA          NA}}]] \
        [found [edited pkg_c_tiny.ibs {16 {R_pkg           0.18        NA          NA} 18 {C_pkg           1e-6pF      NA          NA}}]] \
        [found [edited pkg_min_zero.ibs {18 {C_pkg           0.5pF       0.0pF       NA}}]] \
        [found [edited pkg_max_negative.ibs {18 {C_pkg           0.5pF       NA          -0.1pF}}]]
} -result {{} {{c_pkg_positive 18}} {} {{c_pkg_positive 18}} {{c_pkg_positive 18}}}

test ibischeck-50 {R_fixture of a tiny positive value passes, zero or negative fails in any table} -body {
    list [found [edited rfix_tiny.ibs {79 {R_fixture = 1m}}]] [found [edited rfix_negative.ibs {79 {R_fixture = -50}}]] \
        [found [edited rfix_falling.ibs {107 {R_fixture = 0.0}}]]
} -result {{} {{r_fixture_positive 79}} {{r_fixture_positive 107}}}

test ibischeck-51 {[Ramp] dV and dt must be above zero in every column; tiny values pass} -body {
    list [found [edited ramp_tiny.ibs {74 {dV/dt_r         1e-6/1.6095n 1e-6/1f NA}}]] \
        [found [edited ramp_dv_zero.ibs {74 {dV/dt_r         0.0/1.6095n         NA      NA}}]] \
        [found [edited ramp_dv_negative.ibs {75 {dV/dt_f         -1.5401/5.6231n     NA      NA}}]] \
        [found [edited ramp_dt_negative.ibs {74 {dV/dt_r         0.9109/-1.6095n     NA      NA}}]] \
        [found [edited ramp_min_dt_zero.ibs {74 {dV/dt_r         0.9109/1.6095n 0.8/0.0n NA}}]]
} -result {{} {{ramp_positive 74}} {{ramp_positive 75}} {{ramp_positive 74}} {{ramp_positive 74}}}

# THRESHOLDS
test ibischeck-52 {Vinl just below Vinh passes, equal or above fails, whichever line moves or comes first} -body {
    list [found [edited vinl_below.ibs {118 {Vinl = 1.89V}}]] [found [edited vinl_equal.ibs {118 {Vinl = 1.90V}}]] \
        [found [edited vinh_above.ibs {119 {Vinh = 1.21V}}]] [found [edited vinh_below.ibs {119 {Vinh = 1.00V}}]] \
        [found [edited vinh_first.ibs {118 {Vinh = 1.90V} 119 {Vinl = 2.50V}}]] \
        [found [edited vinh_first_ok.ibs {118 {Vinh = 1.90V} 119 {Vinl = 1.20V}}]]
} -result {{} {{threshold_order 118}} {} {{threshold_order 118}} {{threshold_order 119}} {}}

test ibischeck-53 {[Model Spec] Vinl and Vinh compare column by column where both hold a number} -body {
    set spec {122 {[Model Spec]} 123 {Vinl 1.20V 1.10V 1.30V} 124 {Vinh 1.90V 1.80V 2.00V}}
    list [found [edited spec_ok.ibs $spec]] \
        [found [edited spec_max.ibs [list {*}$spec 123 {Vinl 1.20V 1.10V 2.10V}]]] \
        [found [edited spec_min_equal.ibs [list {*}$spec 123 {Vinl 1.20V 1.80V 1.30V}]]] \
        [found [edited spec_typ_vinh.ibs [list {*}$spec 124 {Vinh 1.10V 1.80V 2.00V}]]] \
        [found [edited spec_na.ibs [list {*}$spec 123 {Vinl 1.20V NA 2.50V} 124 {Vinh 1.90V 1.80V NA}]]] \
        [found [edited spec_garbled.ibs [list {*}$spec 123 {Vinl 1.20V 1,1V 1.30V}]]]
} -result {{} {{threshold_order 123}} {{threshold_order 123}} {{threshold_order 123}} {} {{number_format 123}}}

# REPEATS
test ibischeck-54 {a keyword repeated in its scope fails, [Comment Char] may repeat} -body {
    list [found [edited twice_file_rev.ibs {11 {[File Rev]      0.2}}]] [found [edited twice_package.ibs {19 {[Package]}}]] \
        [found [edited twice_range.ibs {35 {[Voltage Range]      3.30V  NA          NA}}]] \
        [found [edited twice_clamp.ibs {134 {[GND Clamp]}}]] \
        [found [edited twice_comment.ibs {11 {[Comment Char]  |_char} 19 {[Comment Char]  |_char}}]]
} -result {{{keyword_once 11}} {{keyword_once 19}} {{keyword_once 38}} {{keyword_once 134}} {}}

test ibischeck-55 {a repeated subparameter fails: C_comp, V_fixture of one table, R_pkg, a [Ramp] row, R_load and Vinl} -body {
    list [found [edited twice_ccomp.ibs {35 {C_comp          0.6056pF    NA          NA}}]] \
        [found [edited twice_vfixture.ibs {81 {V_fixture = 0.0}}]] \
        [found [edited twice_rpkg.ibs {15 {R_pkg           0.0         NA          NA}}]] \
        [found [edited twice_ramp_row.ibs {73 {dV/dt_r         0.9109/1.6095n      NA      NA}}]] \
        [found [edited twice_rload.ibs {77 {R_load = 50}}]] \
        [found [edited twice_vinl.ibs {120 {Vinl = 1.20V}}]]
} -result {{{subparameter_once 35}} {{subparameter_once 81}} {{subparameter_once 16}} {{subparameter_once 74}} {{subparameter_once 77}} {{subparameter_once 120}}}

test ibischeck-56 {a pin named twice fails on its second row, in either order of the rows} -body {
    list [found [edited pin_twice_last.ibs {23 {1       VSSIO           GND}}]] \
        [found [edited pin_twice_middle.ibs {22 {3       VDDIO           POWER}}]]
} -result {{{pin_unique 23}} {{pin_unique 23}}}

test ibischeck-57 {model names compare with case} -body {
    found [edited model_case.ibs {116 {[Model]         Strong}}]
} -result {}

file delete -force $edits_dir
cleanupTests
