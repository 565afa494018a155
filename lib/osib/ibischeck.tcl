namespace eval osib::ibischeck {
    variable rules {}
    variable problems {}

    # Limits per [IBIS Ver]. Waveform tables grew to 1000 rows with IBIS 4.0,
    # while lines reach 120 characters only at 4.1 and names 40 at 4.2.
    variable limit_table {
        3.2 {line_length 80 iv_rows 100 waveform_rows 100 component_name 40 model_name 20
             signal_name 20 pin_name 5 file_base 20 file_extension 3}
        4.0 {line_length 80 iv_rows 100 waveform_rows 1000 component_name 40 model_name 20
             signal_name 20 pin_name 5 file_base 20 file_extension 3}
    }

    variable scales {T 1e12 G 1e9 M 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    variable number_pattern {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)([TGMkmunpf]?)([A-Za-z]*)$}
    variable double_max 1.7976931348623157e308

    # KEYWORDS OF IBIS 3.2
    # Names are compared in lower case with underscores read as spaces.
    variable header_keywords {
        {ibis ver} {comment char} {file name} {file rev} date source notes disclaimer copyright
    }
    variable component_keywords {
        component manufacturer package pin {package model} {pin mapping} {diff pin}
        {series switch groups} {series pin mapping} {model selector}
    }
    variable model_keywords {
        {model spec} {add submodel} {driver schedule} {temperature range} {voltage range}
        {pullup reference} {pulldown reference} {power clamp reference} {gnd clamp reference}
        ttgnd ttpower pulldown pullup {gnd clamp} {power clamp} rgnd rpower rac cac on off
        {r series} {l series} {rl series} {c series} {lc series} {rc series}
        {series current} {series mosfet} ramp {rising waveform} {falling waveform}
    }
    variable iv_keywords {pulldown pullup {gnd clamp} {power clamp}}
    variable range_keywords {
        {temperature range} {voltage range} {pullup reference} {pulldown reference}
        {power clamp reference} {gnd clamp reference}
    }
    variable text_keywords {date source notes disclaimer copyright manufacturer}

    # Keywords that may repeat in their scope, all others stand once
    variable repeated_header_keywords {{comment char}}
    variable repeated_component_keywords {component {model selector}}
    variable repeated_model_keywords {{rising waveform} {falling waveform} {series mosfet}}

    variable model_types {
        input output i/o 3-state open_drain i/o_open_drain open_sink i/o_open_sink
        open_source i/o_open_source input_ecl output_ecl i/o_ecl terminator series series_switch
    }
    variable threshold_types {input i/o i/o_open_drain i/o_open_sink i/o_open_source}
    variable no_ramp_types {input input_ecl terminator series series_switch}
    variable model_subparameters {model_type polarity enable vinl vinh c_comp vmeas cref rref vref}
    variable fixture_subparameters {
        r_fixture v_fixture v_fixture_min v_fixture_max c_fixture l_fixture r_dut l_dut c_dut
    }
}

# RULES
proc osib::ibischeck::rule {name section text} {
    variable rules
    lappend rules [dict create rule $name section "IBIS 3.2 specification, $section" text $text]
}

osib::ibischeck::rule line_length {Section 3} \
    "A line, comment lines included, holds at most 80 characters at IBIS 3.2 and 4.0 (120 only from IBIS 4.1 on)."
osib::ibischeck::rule characters {Section 3} \
    "A line holds printable ASCII characters and no tab, which Section 3 asks to avoid because an expanded tab can push a line past its length limit."
osib::ibischeck::rule keyword_syntax {Section 3} \
    "A keyword is a name enclosed in square brackets, opened and closed on its own line."
osib::ibischeck::rule keyword_known {Sections 4 to 6} \
    "Every keyword is a file header, component or model keyword of the IBIS 3.2 keyword tree or \[End\], compared without regard to case and with underscores read as spaces, so package model and submodel definitions, which osib does not write, are refused."
osib::ibischeck::rule keyword_order {Sections 4 and 5} \
    "\[IBIS Ver\] is the first keyword, the file header precedes \[Component\], \[Component\], \[Manufacturer\], \[Package\] and \[Pin\] follow in the order that osib writes, model keywords follow a \[Model\] that follows \[Pin\], and nothing but comments follows \[End\]."
osib::ibischeck::rule keyword_missing {Sections 4 to 6} \
    "The file has \[IBIS Ver\], \[File Name\], \[File Rev\], \[Component\], \[Manufacturer\], \[Package\] with its R_pkg, L_pkg and C_pkg rows, \[Pin\] and \[End\], and every keyword that names something carries its name."
osib::ibischeck::rule ibis_version {Section 4} \
    "\[IBIS Ver\] names a version whose limits the check holds, 3.2 or 4.0."
osib::ibischeck::rule file_name {Sections 3 and 4} \
    "\[File Name\] is lower case with the extension .ibs, a base name of at most 20 characters and an extension of at most 3, in letters, digits and the punctuation that DOS allows."
osib::ibischeck::rule file_name_match {Section 4} \
    "\[File Name\] is the name of the file on disk."
osib::ibischeck::rule name_length {Sections 5 and 6} \
    "A component name holds at most 40 characters, a \[Model\] name and the signal_name and model_name columns of \[Pin\] at most 20, and a pin name at most 5."
osib::ibischeck::rule pin_model {Section 5} \
    "Every model_name under \[Pin\] is a \[Model\] of the file or one of the reserved names POWER, GND and NC."
osib::ibischeck::rule column_count {Sections 5 and 6} \
    "Every I-V and waveform row has 4 columns, every \[Package\], C_comp and \[Ramp\] row and every range or reference keyword has 3 values, every \[Pin\] row has the columns that its header names, and a single-valued subparameter has one value."
osib::ibischeck::rule number_format {Section 3} \
    "Every number is a plain decimal or E-notation value, optionally followed by one IBIS scale letter (T, G, M, k, m, u, n, p, f, where M is mega and m is milli) and unit letters."
osib::ibischeck::rule na_placement {Sections 3 and 6} \
    "NA stands only in the min and max columns or in the typ column of an I-V table away from its first and last rows, and an I-V min or max column that holds numbers has numbers in its first and last rows."
osib::ibischeck::rule iv_rows {Section 6} \
    "Every \[Pulldown\], \[Pullup\], \[GND Clamp\] and \[POWER Clamp\] table has at least 2 and at most 100 rows."
osib::ibischeck::rule waveform_rows {Section 6} \
    "Every waveform table has at most 100 rows at IBIS 3.2 and 1000 from IBIS 4.0 on, and at least 2, the fewest that describe an edge."
osib::ibischeck::rule monotonic {Section 6} \
    "I-V voltages and waveform times strictly increase down each table with no value repeated, an order that IBIS 3.2 does not state but that osib writes and that interpolation needs."
osib::ibischeck::rule fixture {Section 6} \
    "Every \[Rising Waveform\] and \[Falling Waveform\] table gives its R_fixture and V_fixture."
osib::ibischeck::rule ramp_form {Section 6} \
    "\[Ramp\] holds a dV/dt_r and a dV/dt_f row whose values are fractions written as dV/dt, and R_load, when given, is one number."
osib::ibischeck::rule model_type {Section 6} \
    "Model_type is one of the IBIS 3.2 buffer types, Polarity is Inverting or Non-Inverting and Enable is Active-High or Active-Low."
osib::ibischeck::rule model_required {Section 6} \
    "Every \[Model\] gives Model_type and C_comp, Vinl and Vinh when it is an input or I/O buffer, \[Voltage Range\] or all four reference keywords, and \[Ramp\] unless it is an input, terminator or series model."
osib::ibischeck::rule driver_tables {Section 6} \
    "A 3-state model carries \[Pulldown\] and \[Pullup\], an Open_drain model \[Pulldown\] and no \[Pullup\], and an Input model neither, which is the table set that osib writes for these buffer types."
osib::ibischeck::rule subparameter {Sections 5 and 6} \
    "Only the subparameters and data rows that IBIS 3.2 defines for a keyword stand under it."
osib::ibischeck::rule number_range {Section 3, General Syntax Rules and Guidelines} \
    "Every number lies within the range of a double-precision value (magnitude at most 1.797e308), both before and after its scale letter is applied, and a number with a non-zero digit does not read as zero. IBIS 3.2 states no such bound, so this is a house rule, held because a simulator reads each number as a double."
osib::ibischeck::rule c_comp_positive {Section 6, [Model]} \
    "Every C_comp column that holds a number is greater than zero. IBIS 3.2 gives C_comp no sign, so this is a house rule."
osib::ibischeck::rule c_pkg_positive {Section 5, [Package]} \
    "Every C_pkg column that holds a number is greater than zero, unless every number of R_pkg, L_pkg and C_pkg is zero, the form that stands for no package. IBIS 3.2 gives C_pkg no sign, so this is a house rule."
osib::ibischeck::rule r_fixture_positive {Section 6, [Rising Waveform] and [Falling Waveform]} \
    "R_fixture of every waveform table is greater than zero. IBIS 3.2 gives R_fixture no sign, so this is a house rule."
osib::ibischeck::rule ramp_positive {Section 6, [Ramp]} \
    "In every column of dV/dt_r and dV/dt_f that holds a fraction, dV and dt are both greater than zero, because they give the size of the 20% to 80% swing and the time it takes on the falling edge as well as on the rising one. The sign is a house rule, as IBIS 3.2 does not state it."
osib::ibischeck::rule threshold_order {Section 6, [Model] and [Model Spec]} \
    "Vinl lies below Vinh, for the two subparameters of \[Model\] and for every column of \[Model Spec\] in which both hold a number. IBIS 3.2 defines the two thresholds without stating their order, so this is a house rule."
osib::ibischeck::rule model_name_unique {Section 6, [Model]} \
    "No two \[Model\] keywords of a file carry the same name, compared with case, because a \[Pin\] row reaches its model by name alone."
osib::ibischeck::rule pin_unique {Section 5, [Pin]} \
    "No pin name stands twice under the \[Pin\] of one component."
osib::ibischeck::rule keyword_once {Sections 4 to 6} \
    "The file header keywords stand once in a file except \[Comment Char\], the component keywords once per \[Component\] except \[Component\] and \[Model Selector\], and the model keywords once per \[Model\] except \[Rising Waveform\], \[Falling Waveform\] and \[Series MOSFET\]."
osib::ibischeck::rule subparameter_once {Sections 5 and 6} \
    "Each subparameter stands once under its keyword, which holds for the R_pkg, L_pkg and C_pkg rows of \[Package\], the subparameters of \[Model\], Vinl and Vinh of \[Model Spec\], the two rows and R_load of \[Ramp\], and the fixture subparameters of every waveform table."

proc osib::ibischeck::rules {} {
    variable rules
    return $rules
}

proc osib::ibischeck::limits {version} {
    variable limit_table
    if {![dict exists $limit_table $version]} {
        osib::fail "no IBIS limits for version '$version' (known: [join [dict keys $limit_table] {, }])"
    }
    dict get $limit_table $version
}

# PROBLEMS
proc osib::ibischeck::flag {name line message} {
    variable rules
    variable problems
    foreach rule $rules {
        if {[dict get $rule rule] eq $name} {
            lappend problems [dict create rule $name section [dict get $rule section] line $line message $message]
            return
        }
    }
    error "no syntax rule named $name"
}

# NUMBERS
# Value of an IBIS number, NA for the reserved word, or "" when it does not parse
proc osib::ibischeck::number {text} {
    variable scales
    variable number_pattern
    variable double_max
    if {$text eq "NA"} {
        return NA
    }
    if {![regexp $number_pattern $text -> mantissa scale]} {
        return ""
    }

    # Tcl reads an overflowing mantissa as Inf and one that underflows as 0
    # without an error, and expr reads 010 as 8. The mantissa is scanned, and
    # a value out of range is refused, so that no caller takes it for a number.
    scan $mantissa %g value
    if {abs($value) > $double_max} {
        return ""
    }
    if {$scale ne ""} {
        set value [expr {$value * [dict get $scales $scale]}]
    }
    if {abs($value) > $double_max} {
        return ""
    }
    if {$value == 0 && [regexp {[1-9]} [regsub {[eE].*$} $mantissa ""]]} {
        return ""
    }
    return $value
}

# Flags a word that number refused, as out of range when it has the form of
# an IBIS number
proc osib::ibischeck::refuse_number {line subject word} {
    variable number_pattern
    if {[regexp $number_pattern $word]} {
        flag number_range $line "$subject '$word' lies beyond the range of a double or reads as zero"
    } else {
        flag number_format $line "$subject '$word' is not an IBIS number"
    }
}

# Values of typ, min and max, or "" after flagging the row
proc osib::ibischeck::triple {words line what} {
    set values {}
    foreach word $words column {typ min max} {
        set value [number $word]
        if {$value eq ""} {
            refuse_number $line "$what $column" $word
            return ""
        }
        lappend values $value
    }
    return $values
}

# Values of a typ, min, max triple whose typ must hold a number
proc osib::ibischeck::typ_triple {words line what} {
    if {[llength $words] != 3} {
        flag column_count $line "$what has [llength $words] values, not 3 (typ, min, max)"
        return ""
    }
    set values [triple $words $line $what]
    if {$values ne "" && [lindex $values 0] eq "NA"} {
        flag na_placement $line "$what has NA in its typ column"
        return ""
    }
    return $values
}

# One value of a "name = value" subparameter
proc osib::ibischeck::single {words line what} {
    if {[llength $words] != 1} {
        flag column_count $line "$what has [llength $words] values, not 1"
        return ""
    }
    set value [number [lindex $words 0]]
    if {$value eq ""} {
        refuse_number $line $what [lindex $words 0]
    } elseif {$value eq "NA"} {
        flag na_placement $line "$what is NA"
        return ""
    }
    return $value
}

# Subparameter line split into its name in lower case, its values and its
# name as written, with "=" dropped
proc osib::ibischeck::split_line {text} {
    set words [regexp -all -inline {\S+} [string map {= " "} $text]]
    list [string tolower [lindex $words 0]] [lrange $words 1 end] [lindex $words 0]
}

# LINES
# Records of the non-blank lines after comments are cut: keywords, data
# lines, and keyword lines whose brackets do not close.
proc osib::ibischeck::tokens {lines} {
    set comment |
    set records {}
    set number 0
    foreach raw $lines {
        incr number
        if {[string index $raw end] eq "\r"} {
            set raw [string range $raw 0 end-1]
        }
        if {[string first \t $raw] >= 0} {
            flag characters $number "tab at column [expr {[string first \t $raw] + 1}]"
        } elseif {[regexp -indices {[^\x20-\x7e]} $raw where]} {
            flag characters $number "character code [scan [string index $raw [lindex $where 0]] %c] at column [expr {[lindex $where 0] + 1}] is not printable ASCII"
        }

        # A [Comment Char] line names its character in the old one's place
        # (|_char), so it is not cut there.
        if {[regexp -nocase {^\s*\[comment[ _]+char\]\s*\S_char(\s|$)} $raw]} {
            set cut [string first $comment $raw [string first _char $raw]]
        } else {
            set cut [string first $comment $raw]
        }
        set body [string trim [expr {$cut >= 0 ? [string range $raw 0 $cut-1] : $raw}]]
        if {$body eq ""} {
            continue
        }
        if {[string index $body 0] ne "\["} {
            lappend records [dict create kind data line $number text $body]
            continue
        }
        if {![regexp {^\[([^][]+)\](.*)$} $body -> name rest]} {
            flag keyword_syntax $number "keyword bracket not closed or empty: '$body'"
            lappend records [dict create kind bad line $number]
            continue
        }
        set key [string tolower [regsub -all {[ _]+} [string trim $name] " "]]
        set value [string trim $rest]
        if {$key eq "comment char"} {
            if {[regexp {^(\S)_char$} $value -> character]} {
                set comment $character
            } else {
                flag subparameter $number "\[Comment Char\] needs the form X_char, not '$value'"
            }
        }
        lappend records [dict create kind keyword line $number name "\[[string trim $name]\]" key $key value $value]
    }
    return $records
}

# CHECK
proc osib::ibischeck::check {file {limits {}}} {
    variable problems
    variable limit_table
    set problems {}
    if {![file isfile $file]} {
        osib::fail "cannot read $file"
    }
    set keys [dict keys [lindex $limit_table 1]]
    dict for {key value} $limits {
        if {$key ni $keys || ![string is integer -strict $value] || $value < 1} {
            osib::fail "bad syntax limit '$key $value' (known: [join $keys {, }])"
        }
    }
    set lines [split [osib::read_file $file] \n]
    if {[lindex $lines end] eq ""} {
        set lines [lrange $lines 0 end-1]
    }
    set records [tokens $lines]

    # VERSION AND LIMITS
    set active $limits
    foreach record $records {
        if {[dict get $record kind] eq "keyword" && [dict get $record key] eq "ibis ver"} {
            set version [dict get $record value]
            if {[dict exists $limit_table $version]} {
                set active [dict merge [dict get $limit_table $version] $limits]
            } else {
                flag ibis_version [dict get $record line] "no limits are held for \[IBIS Ver\] '$version' (known: [join [dict keys $limit_table] {, }])"
            }
            break
        }
    }
    # Without a known version the limit checks cannot run. The file has failed
    # already, on its version or on the missing [IBIS Ver].
    set limited [expr {[llength [dict keys $active]] == [llength $keys]}]

    if {$limited} {
        set number 0
        foreach raw $lines {
            incr number
            set length [string length [string trimright $raw \r]]
            if {$length > [dict get $active line_length]} {
                flag line_length $number "$length characters, more than [dict get $active line_length]"
            }
        }
    }

    set file_data [walk $records]
    semantics $file_data $file $active $limited
    lsort -command [list apply {{a b} {
        expr {[dict get $a line] - [dict get $b line]}
    }}] $problems
}

# STRUCTURE
# One pass over the records: order, known keywords, subparameters, column
# counts and numbers. Returns what the later checks need.
proc osib::ibischeck::walk {records} {
    variable header_keywords
    variable component_keywords
    variable model_keywords
    variable iv_keywords
    variable range_keywords
    variable text_keywords
    variable repeated_header_keywords
    variable repeated_component_keywords
    variable repeated_model_keywords

    set data [dict create seen {} values {} pins {} pin_names {} pin_line 0 models {} package_values {}]
    set component_keys {}
    set model_keys {}
    set package_rows {}
    set stage start
    set context ""
    set context_name ""
    set model ""
    set block ""
    set first 1

    foreach record $records {
        set line [dict get $record line]
        set kind [dict get $record kind]

        if {$kind ne "data"} {
            if {$block ne ""} {
                dict lappend model [dict get $block list] $block
                set block ""
            }
        }
        if {$kind eq "bad"} {
            set context skip
            set first 0
            continue
        }

        # DATA LINES
        if {$kind eq "data"} {
            set text [dict get $record text]
            set words [regexp -all -inline {\S+} $text]
            switch -- $context {
                "" {
                    flag keyword_order $line "data line before \[IBIS Ver\]"
                }
                skip - ignore {}
                end {
                    flag keyword_order $line "data line after \[End\]"
                }
                component {
                    if {[string tolower [lindex [split_line $text] 0]] ni {si_location timing_location}} {
                        flag subparameter $line "'[lindex $words 0]' is not a subparameter of \[Component\]"
                    }
                }
                package {
                    set name [lindex $words 0]
                    if {$name ni {R_pkg L_pkg C_pkg}} {
                        flag subparameter $line "'$name' is not a subparameter of \[Package\]"
                    } else {
                        if {[dict exists $package_rows $name]} {
                            flag subparameter_once $line "$name stands twice under \[Package\] (also on line [dict get $package_rows $name])"
                        }
                        dict set package_rows $name $line
                        dict set data package $name $line
                        dict set data package_values $name [list $line [typ_triple [lrange $words 1 end] $line $name] [lrange $words 1 end]]
                    }
                }
                pin {
                    pin_row data $words $line
                }
                model {
                    model_line model $text $line
                }
                {model spec} {
                    model_spec_line model $text $line
                }
                ramp {
                    ramp_line block $text $line
                }
                waveform {
                    waveform_line block $text $line
                }
                iv {
                    iv_row block $words $line
                }
                default {
                    if {$context ni $text_keywords} {
                        flag subparameter $line "$context_name takes no data lines"
                    }
                }
            }
            continue
        }

        # KEYWORDS
        set key [dict get $record key]
        set name [dict get $record name]
        set value [dict get $record value]
        if {$stage eq "end"} {
            flag keyword_order $line "$name after \[End\]"
            set context end
            continue
        }
        if {$key ni [list {*}$header_keywords {*}$component_keywords {*}$model_keywords model end]} {
            flag keyword_known $line "$name is not an IBIS 3.2 keyword"
            set context skip
            set first 0
            continue
        }
        if {$first && $key ne "ibis ver"} {
            flag keyword_order $line "$name comes before \[IBIS Ver\], which must be the first keyword"
        }
        set first 0
        set seen [dict get $data seen]

        # ORDER
        if {$key in $header_keywords} {
            if {$key ne "comment char" && $stage ni {start header}} {
                flag keyword_order $line "file header keyword $name after \[Component\]"
            }
            if {$stage eq "start"} {
                set stage header
            }
        } elseif {$key in $component_keywords} {
            set chain {component manufacturer package pin}
            set index [lsearch -exact $chain $key]
            if {$stage eq "model"} {
                flag keyword_order $line "$name after \[Model\]"
            } elseif {$index > 0} {
                set before [lindex $chain $index-1]
                if {![dict exists $seen $before]} {
                    flag keyword_order $line "$name before \[[string totitle $before]\]"
                }
            } elseif {$key ne "component" && ![dict exists $seen component]} {
                flag keyword_order $line "$name before \[Component\]"
            }
            if {$stage ne "model"} {
                set stage component
            }
        } elseif {$key eq "model"} {
            if {![dict exists $seen pin]} {
                flag keyword_order $line "\[Model\] before \[Pin\]"
            }
            if {$model ne ""} {
                dict lappend data models $model
            }
            set model [dict create name $value line $line subparameters {} keywords {} spec {} iv {} waves {} ramps {}]
            set stage model
        } elseif {$key eq "end"} {
            set stage end
        } elseif {$stage ne "model"} {
            flag keyword_order $line "$name outside a \[Model\]"
            set context skip
            continue
        }

        # REPEATS
        if {$key in $header_keywords} {
            if {$key ni $repeated_header_keywords && [dict exists $seen $key]} {
                flag keyword_once $line "$name stands twice in the file (also on line [dict get $seen $key])"
            }
        } elseif {$key in $component_keywords} {
            if {$key eq "component"} {
                set component_keys {}
                dict set data pin_names {}
            } elseif {$key ni $repeated_component_keywords && [dict exists $component_keys $key]} {
                flag keyword_once $line "$name stands twice in one \[Component\] (also on line [dict get $component_keys $key])"
            } else {
                dict set component_keys $key $line
            }
        } elseif {$key eq "model"} {
            set model_keys {}
        } elseif {$key in $model_keywords && $stage eq "model" && $key ni $repeated_model_keywords} {
            if {[dict exists $model_keys $key]} {
                flag keyword_once $line "$name stands twice in model [dict get $model name] (also on line [dict get $model_keys $key])"
            } else {
                dict set model_keys $key $line
            }
        }

        if {![dict exists $seen $key]} {
            dict set data seen $key $line
        }

        # CONTENT
        set context $key
        set context_name $name
        switch -- $key {
            {ibis ver} - {file name} - {file rev} - component - manufacturer {
                dict set data values $key [list $line $value]
            }
            {comment char} - date - source - notes - disclaimer - copyright {}
            package {
                if {$value ne ""} {
                    flag subparameter $line "\[Package\] takes no value on its keyword line"
                }
                set package_rows {}
                set context package
            }
            pin {
                set header [regexp -all -inline {\S+} $value]
                set wanted {signal_name model_name R_pin L_pin C_pin}
                set columns [llength $header]
                if {$columns ni {2 5} || [string tolower $header] ne [string tolower [lrange $wanted 0 $columns-1]]} {
                    flag column_count $line "\[Pin\] header names '$value', not 'signal_name model_name' with or without 'R_pin L_pin C_pin'"
                    set columns 2
                }
                dict set data pin_columns [expr {$columns + 1}]
                dict set data pin_line $line
                set context pin
            }
            {package model} - {pin mapping} - {diff pin} - {series switch groups} -
            {series pin mapping} - {model selector} {
                set context ignore
            }
            model {}
            end {
                if {$value ne ""} {
                    flag subparameter $line "\[End\] takes no value"
                }
            }
            default {
                if {$stage ne "model"} {
                    set context ignore
                } elseif {$key in $range_keywords} {
                    dict set model keywords $key $line
                    typ_triple [regexp -all -inline {\S+} $value] $line $name
                } elseif {$key in $iv_keywords} {
                    dict set model keywords $key $line
                    set block [dict create list iv key $key name $name line $line rows {}]
                    set context iv
                } elseif {$key in {{rising waveform} {falling waveform}}} {
                    dict set model keywords $key $line
                    set block [dict create list waves key $key name $name line $line rows {} fixtures {}]
                    set context waveform
                } elseif {$key eq "model spec"} {
                    dict set model keywords $key $line
                    set context {model spec}
                } elseif {$key eq "ramp"} {
                    dict set model keywords $key $line
                    set block [dict create list ramps line $line rows {}]
                    set context ramp
                } else {
                    dict set model keywords $key $line
                    set context ignore
                }
                if {$key in [list {*}$iv_keywords {rising waveform} {falling waveform} ramp] && $value ne ""} {
                    flag subparameter $line "$name takes no value on its keyword line"
                }
            }
        }
    }
    if {$block ne ""} {
        dict lappend model [dict get $block list] $block
    }
    if {$model ne ""} {
        dict lappend data models $model
    }
    return $data
}

proc osib::ibischeck::pin_row {data_name words line} {
    upvar 1 $data_name data
    set wanted [dict get $data pin_columns]
    if {[llength $words] != $wanted} {
        flag column_count $line "\[Pin\] row has [llength $words] columns, not $wanted"
        return
    }
    set pin_name [lindex $words 0]
    if {[dict exists $data pin_names $pin_name]} {
        flag pin_unique $line "pin $pin_name stands twice under \[Pin\] (also on line [dict get $data pin_names $pin_name])"
    } else {
        dict set data pin_names $pin_name $line
    }
    foreach word [lrange $words 3 end] column [lrange {R_pin L_pin C_pin} 0 [llength $words]-4] {
        if {[number $word] eq ""} {
            refuse_number $line $column $word
        }
    }
    dict lappend data pins [list $line {*}[lrange $words 0 2]]
}

proc osib::ibischeck::model_line {model_name text line} {
    upvar 1 $model_name model
    variable model_subparameters
    lassign [split_line $text] name values written
    if {$name ni $model_subparameters} {
        flag subparameter $line "'$written' is not a subparameter of \[Model\]"
        return
    }
    if {[dict exists $model subparameters $name]} {
        flag subparameter_once $line "$written stands twice in model [dict get $model name] (also on line [lindex [dict get $model subparameters $name] 0])"
    }
    switch -- $name {
        model_type - polarity - enable {
            if {[llength $values] != 1} {
                flag column_count $line "$written has [llength $values] values, not 1"
                return
            }
            dict set model subparameters $name [list $line [lindex $values 0]]
        }
        c_comp {
            dict set model subparameters $name [list $line]
            set numbers [typ_triple $values $line C_comp]
            if {$numbers eq ""} {
                return
            }
            foreach value $numbers word $values column {typ min max} {
                if {$value ne "NA" && $value <= 0} {
                    flag c_comp_positive $line "C_comp $column '$word' is not above zero"
                }
            }
        }
        default {
            dict set model subparameters $name [list $line [single $values $line $written] [lindex $values 0]]
        }
    }
}

# Vinl and Vinh rows of [Model Spec]. The other rows are left unread.
proc osib::ibischeck::model_spec_line {model_name text line} {
    upvar 1 $model_name model
    lassign [split_line $text] name values written
    if {$name ni {vinl vinh}} {
        return
    }
    if {[dict exists $model spec $name]} {
        flag subparameter_once $line "$written stands twice under \[Model Spec\] (also on line [lindex [dict get $model spec $name] 0])"
    }
    if {[llength $values] != 3} {
        flag column_count $line "$written has [llength $values] values, not 3 (typ, min, max)"
        dict set model spec $name [list $line {} {}]
        return
    }
    dict set model spec $name [list $line [triple $values $line $written] $values]
}

# Axis value and typ, min, max of a 4-column table row, or "" after
# flagging the row
proc osib::ibischeck::table_row {name words line axis quantity} {
    if {[llength $words] != 4} {
        flag column_count $line "$name row has [llength $words] columns, not 4"
        return ""
    }
    set value [number [lindex $words 0]]
    if {$value eq ""} {
        refuse_number $line $axis [lindex $words 0]
        return ""
    }
    if {$value eq "NA"} {
        flag na_placement $line "NA in the $axis column"
        return ""
    }
    set values [triple [lrange $words 1 end] $line "$name $quantity"]
    if {$values eq ""} {
        return ""
    }
    list $value {*}$values
}

proc osib::ibischeck::iv_row {block_name words line} {
    upvar 1 $block_name block
    set row [table_row [dict get $block name] $words $line voltage current]
    if {$row ne ""} {
        dict lappend block rows [list $line {*}$row]
    }
}

proc osib::ibischeck::waveform_line {block_name text line} {
    upvar 1 $block_name block
    variable fixture_subparameters
    set words [regexp -all -inline {\S+} $text]
    if {[regexp {^[A-Za-z]} $text] && [lindex $words 0] ne "NA"} {
        lassign [split_line $text] name values written
        if {$name ni $fixture_subparameters} {
            flag subparameter $line "'[lindex $words 0]' is not a subparameter of [dict get $block name]"
            return
        }
        if {[llength [dict get $block rows]]} {
            flag subparameter $line "$written stands among the rows of [dict get $block name]"
        }
        if {[dict exists $block fixtures $name]} {
            flag subparameter_once $line "$written stands twice under [dict get $block name] (also on line [dict get $block fixtures $name])"
        }
        dict set block fixtures $name $line
        set value [single $values $line $written]
        if {$name eq "r_fixture" && [string is double -strict $value] && $value <= 0} {
            flag r_fixture_positive $line "R_fixture '[lindex $values 0]' is not above zero"
        }
        return
    }
    set row [table_row [dict get $block name] $words $line time voltage]
    if {$row eq ""} {
        return
    }
    if {[lindex $row 1] eq "NA"} {
        flag na_placement $line "NA in the typ column of [dict get $block name]"
        return
    }
    dict lappend block rows [list $line {*}$row]
}

proc osib::ibischeck::ramp_line {block_name text line} {
    upvar 1 $block_name block
    variable number_pattern
    lassign [split_line $text] name values written
    if {[dict exists $block rows $name]} {
        flag subparameter_once $line "$written stands twice under \[Ramp\] (also on line [dict get $block rows $name])"
    }
    switch -- $name {
        dv/dt_r - dv/dt_f {
            dict set block rows $name $line
            if {[llength $values] != 3} {
                flag column_count $line "$written has [llength $values] values, not 3 (typ, min, max)"
                return
            }
            foreach word $values column {typ min max} {
                if {$word eq "NA"} {
                    if {$column eq "typ"} {
                        flag na_placement $line "$written has NA in its typ column"
                        return
                    }
                    continue
                }
                set parts [split $word /]
                if {[llength $parts] != 2} {
                    flag ramp_form $line "$written $column '$word' is not written as dV/dt"
                    return
                }
                set sizes {}
                foreach part $parts {
                    set value [number $part]
                    if {$value eq "" && [regexp $number_pattern $part]} {
                        flag number_range $line "$written $column '$word' holds '$part', beyond the range of a double"
                        return
                    }
                    if {$value eq "" || $value eq "NA"} {
                        flag number_format $line "$written $column '$word' holds '$part', not an IBIS number"
                        return
                    }
                    lappend sizes $value
                }
                foreach size $sizes part $parts what {dV dt} {
                    if {$size <= 0} {
                        flag ramp_positive $line "$written $column $what '$part' is not above zero"
                    }
                }
            }
        }
        r_load {
            dict set block rows $name $line
            single $values $line R_load
        }
        default {
            flag subparameter $line "'$written' is not a subparameter of \[Ramp\]"
        }
    }
}

# FILE-WIDE AND MODEL CHECKS
proc osib::ibischeck::semantics {data file limits limited} {
    variable model_types
    variable threshold_types
    variable no_ramp_types
    variable range_keywords

    set seen [dict get $data seen]
    set values [dict get $data values]
    foreach {key name} {{ibis ver} {IBIS Ver} {file name} {File Name} {file rev} {File Rev}
        component Component manufacturer Manufacturer package Package pin Pin end End} {
        if {![dict exists $seen $key]} {
            flag keyword_missing 0 "the file has no \[$name\]"
        } elseif {[dict exists $values $key] && [lindex [dict get $values $key] 1] eq ""} {
            flag keyword_missing [lindex [dict get $values $key] 0] "\[$name\] has no value"
        }
    }
    if {[dict exists $seen package]} {
        foreach name {R_pkg L_pkg C_pkg} {
            if {![dict exists $data package $name]} {
                flag keyword_missing [dict get $seen package] "\[Package\] has no $name row"
            }
        }
    }

    # PACKAGE VALUES
    # A [Package] of zeros alone is the form written when no package was
    # measured, so its zero C_pkg passes.
    set package_values [dict get $data package_values]
    set zeros 1
    dict for {name row} $package_values {
        foreach value [lindex $row 1] {
            if {$value ne "NA" && $value != 0} {
                set zeros 0
            }
        }
        if {[lindex $row 1] eq ""} {
            set zeros 0
        }
    }
    if {[dict exists $package_values C_pkg] && !$zeros} {
        lassign [dict get $package_values C_pkg] line numbers words
        if {$numbers eq ""} {
            set words {}
        }
        foreach value $numbers word $words column {typ min max} {
            if {$value ne "NA" && $value <= 0} {
                flag c_pkg_positive $line "C_pkg $column '$word' is not above zero"
            }
        }
    }

    # FILE NAME
    if {[dict exists $values {file name}]} {
        lassign [dict get $values {file name}] line written
        if {$written ne "" && $written ne [file tail $file]} {
            flag file_name_match $line "\[File Name\] says '$written' but the file is [file tail $file]"
        }
        if {$limited && $written ne ""} {
            if {![regexp {^([^.]*)\.([^.]*)$} $written -> base extension]} {
                flag file_name $line "'$written' is not a base name, one period and an extension"
            } elseif {$written ne [string tolower $written]} {
                flag file_name $line "'$written' is not lower case"
            } elseif {![regexp {^[a-z0-9_^$~!#%&{}()@'`-]+$} $base$extension]} {
                flag file_name $line "'$written' holds a character outside lower-case letters, digits and _^\$~!#%&-{}()@'`"
            } elseif {[string length $base] > [dict get $limits file_base]} {
                flag file_name $line "base name '$base' has [string length $base] characters, more than [dict get $limits file_base]"
            } elseif {[string length $extension] > [dict get $limits file_extension] || $extension ne "ibs"} {
                flag file_name $line "extension '$extension' is not ibs"
            }
        }
    }

    # NAMES AND PINS
    if {$limited && [dict exists $values component]} {
        lassign [dict get $values component] line component
        if {[string length $component] > [dict get $limits component_name]} {
            flag name_length $line "component name has [string length $component] characters, more than [dict get $limits component_name]"
        }
    }
    set model_names [lmap model [dict get $data models] {dict get $model name}]
    foreach pin [dict get $data pins] {
        lassign $pin line pin_name signal model_name
        if {$limited} {
            foreach {what text limit} [list pin $pin_name pin_name signal_name $signal signal_name model_name $model_name model_name] {
                if {[string length $text] > [dict get $limits $limit]} {
                    flag name_length $line "$what '$text' has [string length $text] characters, more than [dict get $limits $limit]"
                }
            }
        }
        if {$model_name ni $model_names && [string toupper $model_name] ni {POWER GND NC}} {
            flag pin_model $line "pin $pin_name uses model '$model_name', which is neither a \[Model\] of the file nor POWER, GND or NC"
        }
    }

    # MODELS
    set model_lines {}
    foreach model [dict get $data models] {
        set line [dict get $model line]
        set name [dict get $model name]
        set subparameters [dict get $model subparameters]
        set keywords [dict get $model keywords]
        if {$name eq ""} {
            flag keyword_missing $line "\[Model\] has no name"
        } elseif {$limited && [string length $name] > [dict get $limits model_name]} {
            flag name_length $line "model name '$name' has [string length $name] characters, more than [dict get $limits model_name]"
        }
        if {$name ne "" && [dict exists $model_lines $name]} {
            flag model_name_unique $line "model name '$name' stands twice in the file (also on line [dict get $model_lines $name])"
        } elseif {$name ne ""} {
            dict set model_lines $name $line
        }

        set type ""
        if {![dict exists $subparameters model_type]} {
            flag model_required $line "model $name has no Model_type"
        } else {
            lassign [dict get $subparameters model_type] type_line type_text
            set type [string tolower $type_text]
            if {$type ni $model_types} {
                flag model_type $type_line "Model_type '$type_text' is not an IBIS 3.2 buffer type"
                set type ""
            }
        }
        foreach {key allowed} {polarity {inverting non-inverting} enable {active-high active-low}} {
            if {[dict exists $subparameters $key]} {
                lassign [dict get $subparameters $key] key_line written
                if {[string tolower $written] ni $allowed} {
                    flag model_type $key_line "[string totitle $key] '$written' is not one of [join $allowed {, }]"
                }
            }
        }
        if {![dict exists $subparameters c_comp]} {
            flag model_required $line "model $name has no C_comp"
        }
        if {$type in $threshold_types} {
            foreach key {vinl vinh} {
                if {![dict exists $subparameters $key]} {
                    flag model_required $line "model $name ($type_text) has no [string totitle $key]"
                }
            }
        }

        # THRESHOLDS
        if {[dict exists $subparameters vinl] && [dict exists $subparameters vinh]} {
            lassign [dict get $subparameters vinl] vinl_line vinl vinl_word
            lassign [dict get $subparameters vinh] vinh_line vinh vinh_word
            if {[string is double -strict $vinl] && [string is double -strict $vinh] && $vinl >= $vinh} {
                flag threshold_order $vinl_line "model $name Vinl '$vinl_word' is not below Vinh '$vinh_word'"
            }
        }
        set spec [dict get $model spec]
        if {[dict exists $spec vinl] && [dict exists $spec vinh]} {
            lassign [dict get $spec vinl] vinl_line vinl_values vinl_words
            lassign [dict get $spec vinh] vinh_line vinh_values vinh_words
            foreach column {typ min max} vinl $vinl_values vinh $vinh_values vinl_word $vinl_words vinh_word $vinh_words {
                if {[string is double -strict $vinl] && [string is double -strict $vinh] && $vinl >= $vinh} {
                    flag threshold_order $vinl_line "model $name \[Model Spec\] Vinl $column '$vinl_word' is not below Vinh $column '$vinh_word'"
                }
            }
        }

        if {![dict exists $keywords {voltage range}]} {
            set count 0
            foreach key [lrange $range_keywords 2 end] {
                incr count [dict exists $keywords $key]
            }
            if {$count != 4} {
                flag model_required $line "model $name has neither \[Voltage Range\] nor all four reference keywords"
            }
        }
        if {$type ne "" && $type ni $no_ramp_types && ![dict exists $keywords ramp]} {
            flag model_required $line "model $name ($type_text) has no \[Ramp\]"
        }
        set driver_sets {3-state {pulldown pullup} open_drain pulldown input {}}
        if {[dict exists $driver_sets $type]} {
            set wanted [dict get $driver_sets $type]
            foreach key {pulldown pullup} {
                if {$key in $wanted && ![dict exists $keywords $key]} {
                    flag driver_tables $line "$type_text model $name has no \[[string totitle $key]\]"
                } elseif {$key ni $wanted && [dict exists $keywords $key]} {
                    flag driver_tables [dict get $keywords $key] "$type_text model $name carries a \[[string totitle $key]\]"
                }
            }
        }

        foreach table [dict get $model iv] {
            iv_table $table $limits $limited
        }
        foreach wave [dict get $model waves] {
            waveform_table $wave $limits $limited
        }
        foreach ramp [dict get $model ramps] {
            foreach key {dv/dt_r dv/dt_f} {
                if {![dict exists $ramp rows $key]} {
                    flag ramp_form [dict get $ramp line] "\[Ramp\] has no [string map {dv dV} $key] row"
                }
            }
        }
    }
}

proc osib::ibischeck::iv_table {table limits limited} {
    set rows [dict get $table rows]
    set name [dict get $table name]
    set line [dict get $table line]
    if {[llength $rows] < 2} {
        flag iv_rows $line "$name has [llength $rows] rows, fewer than 2"
    } elseif {$limited && [llength $rows] > [dict get $limits iv_rows]} {
        flag iv_rows [lindex $rows [dict get $limits iv_rows] 0] "$name has [llength $rows] rows, more than [dict get $limits iv_rows]"
    }
    if {![llength $rows]} {
        return
    }
    foreach index {0 end} {
        lassign [lindex $rows $index] row_line voltage typ
        if {$typ eq "NA"} {
            flag na_placement $row_line "$name has NA in the typ column of its [expr {$index eq 0 ? "first" : "last"}] row"
        }
    }
    foreach column {min max} position {3 4} {
        set data [lmap row $rows {expr {[lindex $row $position] eq "NA" ? [continue] : 1}}]
        if {![llength $data]} {
            continue
        }
        foreach index {0 end} {
            set row [lindex $rows $index]
            if {[lindex $row $position] eq "NA"} {
                flag na_placement [lindex $row 0] "$name $column column holds numbers but NA in its [expr {$index eq 0 ? "first" : "last"}] row"
            }
        }
    }
    increasing $rows $name voltage
}

proc osib::ibischeck::waveform_table {wave limits limited} {
    set rows [dict get $wave rows]
    set name [dict get $wave name]
    set line [dict get $wave line]
    foreach key {r_fixture v_fixture} label {R_fixture V_fixture} {
        if {![dict exists $wave fixtures $key]} {
            flag fixture $line "$name has no $label"
        }
    }
    if {[llength $rows] < 2} {
        flag waveform_rows $line "$name has [llength $rows] rows, fewer than 2"
    } elseif {$limited && [llength $rows] > [dict get $limits waveform_rows]} {
        flag waveform_rows [lindex $rows [dict get $limits waveform_rows] 0] "$name has [llength $rows] rows, more than [dict get $limits waveform_rows]"
    }
    increasing $rows $name time
}

proc osib::ibischeck::increasing {rows name axis} {
    set previous ""
    foreach row $rows {
        lassign $row line value
        if {$previous ne "" && $value <= $previous} {
            flag monotonic $line "$name $axis [osib::g $value] does not exceed the $axis above it ([osib::g $previous])"
        }
        set previous $value
    }
}
