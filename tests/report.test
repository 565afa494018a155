source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# Runs body with PDK_ROOT set to root, or unset where root is empty
proc with_pdk_root {root body} {
    set saved [expr {[info exists ::env(PDK_ROOT)] ? [list $::env(PDK_ROOT)] : {}}]
    if {$root eq ""} {
        unset -nocomplain ::env(PDK_ROOT)
    } else {
        set ::env(PDK_ROOT) $root
    }
    try {
        uplevel 1 $body
    } finally {
        if {[llength $saved]} {
            set ::env(PDK_ROOT) [lindex $saved 0]
        } else {
            unset -nocomplain ::env(PDK_ROOT)
        }
    }
}

# Machine paths that a report text holds
proc machine_paths {text} {
    set words [list /work /opt /tmp /root /home $::project_dir [pwd]]
    if {[info exists ::env(PDK_ROOT)]} {
        lappend words $::env(PDK_ROOT)
    }
    lmap word [lsort -unique $words] {
        expr {[string first $word $text] >= 0 ? $word : [continue]}
    }
}

# SHOWN PATHS
test report-1 {a file under the project is shown relative to the project} -body {
    in_scratch {
        list [osib::shown_path [file join $project_dir samples kit_compare_gpiov2_tt.md]] \
            [osib::shown_path [file join $project_dir build netlist sky130_fd_io__top_gpiov2.extracted.sp]] \
            [osib::shown_path $project_dir]
    }
} -result {samples/kit_compare_gpiov2_tt.md build/netlist/sky130_fd_io__top_gpiov2.extracted.sp .}

test report-2 {a file under the working folder is shown relative to it, also where the working folder lies in the project} -body {
    in_scratch {
        list [osib::shown_path [file join [pwd] build netlist sky130_fd_io__top_gpiov2.sp]] \
            [osib::shown_path build/cache/ab/deck.sp] [osib::shown_path samples/../gen/ibis/gpiov2.ibs]
    }
} -result {build/netlist/sky130_fd_io__top_gpiov2.sp build/cache/ab/deck.sp gen/ibis/gpiov2.ibs}

test report-3 {with the working folder above the project, the deeper folder that holds a file is taken} -body {
    set here [pwd]
    cd [file dirname $project_dir]
    try {
        list [osib::shown_path [file join $project_dir gen ibis gpiov2.ibs]] \
            [osib::shown_path [file join [pwd] copy_of_osib build netlist x.sp]]
    } finally {
        cd $here
    }
} -result [list gen/ibis/gpiov2.ibs copy_of_osib/build/netlist/x.sp]

test report-4 {a file under PDK_ROOT is shown under $PDK_ROOT, and /opt/pdk stands in for an unset PDK_ROOT} -body {
    list [with_pdk_root /srv/pdks/volare {
        list [osib::shown_path /srv/pdks/volare/sky130A/libs.tech/combined/sky130.lib.spice] [osib::shown_path /srv/pdks/volare]
    }] [with_pdk_root "" {
        osib::shown_path /opt/pdk/sky130A/libs.ref/sky130_fd_io/lib/sky130_fd_io__top_gpiov2_tt_tt_025C_1v80_3v30.lib
    }]
} -result {{{$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice} {$PDK_ROOT}} {$PDK_ROOT/sky130A/libs.ref/sky130_fd_io/lib/sky130_fd_io__top_gpiov2_tt_tt_025C_1v80_3v30.lib}}

test report-5 {a file outside the working folder, the project and PDK_ROOT is shown by its name alone} -body {
    in_scratch {
        with_pdk_root /opt/pdk {
            list [osib::shown_path /tmp/signoff/sky130_tt_header.spice] [osib::shown_path /home/user/pad.sp] [osib::shown_path ""]
        }
    }
} -result {{sky130_tt_header.spice (outside the project)} {pad.sp (outside the project)} {}}

test report-6 {a folder that only starts with the letters of the working folder, the project or PDK_ROOT is outside} -body {
    set beside [in_scratch {
        with_pdk_root /opt/pdk {
            list [osib::shown_path ${project_dir}X/build/netlist/x.sp] [osib::shown_path /opt/pdkX/sky130A/x.lib]
        }
    }]
    set here [pwd]
    cd [file dirname $project_dir]
    try {
        lappend beside [osib::shown_path [pwd]X/build/x.sp]
    } finally {
        cd $here
    }
} -result {{x.sp (outside the project)} {x.lib (outside the project)} {x.sp (outside the project)}}

test report-7 {absolute paths within a message are shown, and relative paths and ratios stay} -body {
    in_scratch {
        with_pdk_root /opt/pdk {
            osib::report::shown_text "pyibis-ami cannot read [pwd]/gen/ibis/gpiov2.ibs: No such file '/tmp/x/a.ibs' (see /opt/pdk/sky130A/x.lib). gen/ibis/b.ibs 1/2"
        }
    }
} -result {pyibis-ami cannot read gen/ibis/gpiov2.ibs: No such file 'a.ibs (outside the project)' (see $PDK_ROOT/sky130A/x.lib). gen/ibis/b.ibs 1/2}

# REPORT TEXT
# A base on the schematic netlist in a scratch folder, so that its netlist
# and models are absolute paths, and a header given from /tmp
proc absolute_base {{header ""}} {
    set base [osib::bench::base gpiov2 [dict merge [osib::bench::common_options] {netlist schematic jobs 1}]]
    dict set base header $header
    return $base
}

test report-8 {the setup lines name the netlist, models and header by their shown form} -body {
    in_scratch {
        with_pdk_root /opt/pdk {
            set base [absolute_base]
            set header_lines [osib::report::setup_lines [dict set base header /tmp/signoff/sky130_tt_header.spice]]
            list [lrange [osib::report::setup_lines [absolute_base]] 0 1] [lindex $header_lines 1] [machine_paths [join $header_lines \n]]
        }
    }
} -result [list [list "netlist: schematic, build/netlist/sky130_fd_io__top_gpiov2.sp ([osib::kit::netlist_words schematic])" \
    {models: $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice, section tt}] \
    {models: sky130_tt_header.spice (outside the project)} {}]

# Jobs of the out_pad arc at two points, one of them light
proc out_pad_jobs {base} {
    set kit [dict get $base kit]
    set library [osib::kitlib::read [osib::kitlib::path $kit [dict get $base pad] [dict get $base corner]]]
    set cell [osib::kitlib::cell $library sky130_fd_io__top_gpiov2]
    set arc [dict get [osib::kitcompare::arcs gpiov2] out_pad]
    set timing [osib::kitlib::timing $cell PAD OUT [dict get $arc when]]
    set kit_arc [dict create timing $timing pin_capacitance [osib::kitlib::pin_capacitance $cell PAD]]
    set thresholds [osib::kitlib::thresholds $library]
    lmap {point light} {{0.01 15.5797} 0 {0.01 1.12721} 1} {
        osib::kitcompare::job [osib::bench::configure $base strong] out_pad $arc $point $light $kit_arc $thresholds
    }
}

test report-9 {the kit comparison report holds no machine path} -body {
    in_scratch {
        with_pdk_root /opt/pdk {
            set base [absolute_base /tmp/signoff/sky130_tt_header.spice]
            set liberty [osib::kitlib::path [dict get $base kit] [dict get $base pad] [dict get $base corner]]
            set jobs [out_pad_jobs $base]
            set edge {delay 2.0e-9 slew 1.0e-9 transition 1.0e-9 upper_ratio 1.9}
            set results [lrepeat 2 [dict create rise $edge fall $edge]]
            set rows [osib::kitcompare::rows $jobs $results]
            set arcs [dict map {name arc} [osib::kitcompare::arcs gpiov2] {dict set arc line 1}]
            set summary [dict create base $base liberty $liberty thresholds [dict get [lindex $jobs 0] thresholds] arcs $arcs \
                kit_pins {PAD {listed 1 capacitance 1.117215 max_capacitance ""}} results $results jobs $jobs scales {1 2} \
                rows $rows medians [osib::kitcompare::medians $rows] ccomp {value 2.0e-12 bias 3.3} \
                check {job out_pad_0p01_15p58 meas_delay 2.0e-9 delay 2.0e-9 meas_slew 1.0e-9 slew 1.0e-9 worst 0.0} \
                command "bin/osib kit gpiov2 -header /tmp/signoff/sky130_tt_header.spice -netlist [pwd]/build/netlist/sky130_fd_io__top_gpiov2.sp -out [pwd]/samples" \
                cost 10.0 sessions 3 hits 3 seconds 1.0]
            set text [osib::kitcompare::report $summary]
            list [machine_paths $text] [lsearch -all -inline -regexp [split $text \n] {^(This report|- (Netlist|Models|Kit Liberty))}]
        }
    }
} -result [list {} [list \
    {This report was written by `bin/osib kit gpiov2 -header sky130_tt_header.spice (outside the project) -netlist build/netlist/sky130_fd_io__top_gpiov2.sp -out samples`.} \
    "- Netlist: schematic, build/netlist/sky130_fd_io__top_gpiov2.sp ([osib::kit::netlist_words schematic])" \
    {- Models: sky130_tt_header.spice (outside the project)} \
    {- Kit Liberty: $PDK_ROOT/sky130A/libs.ref/sky130_fd_io/lib/sky130_fd_io__top_gpiov2_tt_tt_025C_1v80_3v30.lib}]]

# Result of the input configuration at typ, with just what the report reads
proc input_result {base} {
    set setup [dict merge [osib::bench::configure $base input] {column typ}]
    set vs [lmap k {0 1 2 3 4 5 6 7 8 9} {expr {$k * 0.33}}]
    set clamp [lmap v $vs {expr {0.0}}]
    dict create setup $setup mode_rows {{input 0 0.0 low low}} wrong {} axis $vs sweeps [dict create highz $clamp] \
        sum_rows {} sum_worst 0.1 tables [dict create gnd_clamp [list $vs $clamp] power_clamp [list $vs $clamp]] \
        ccomp {rows {{bias 0.0 value 2.0e-12 count 5 spread 0.001}} mean 2.0e-12 low 1.9e-12 high 2.1e-12 bias 3.3 value 2.0e-12 count 5 spread 0.001} \
        charge 2.0e-12 swing {rise 2.0e-12 fall 2.0e-12} ccomp_error 1.0 ccomp_rise_error 2.0 ccomp_fall_error 3.0 \
        thresholds {rising 1.8 falling 1.4 step 0.001 pin IN level 0.9} \
        runs {{label gpiov2.tt.input.iv hit 1 status {abstols 1e-12 gmin 0 source 0}}}
}

test report-10 {the IBIS report holds no machine path, also where a peer's message names the file by its absolute path} -body {
    in_scratch {
        with_pdk_root /opt/pdk {
            set base [absolute_base /tmp/signoff/sky130_tt_header.spice]
            set result [input_result $base]
            set model [osib::ibis::model [list $result]]
            set file [file join [pwd] gen ibis gpiov2.ibs]
            set peers [dict create pyibis-ami [dict create status failed message "pyibis-ami cannot read $file: \[Errno 2\] No such file: '$file'"] \
                eda-ibis-parser {status read compare {compared {} mismatches {} skipped {}}}]
            set report [osib::report::ibis $base [osib::bench::columns $base typ] [list [list $result]] [list $model] \
                [osib::ibis::no_package] $file {} $peers]
            set text [dict get $report text]
            list [machine_paths $text] [lsearch -all -inline -regexp [split $text \n] {^- (netlist|models|pyibis-ami)}]
        }
    }
} -result [list {} [list \
    "- netlist: schematic, build/netlist/sky130_fd_io__top_gpiov2.sp ([osib::kit::netlist_words schematic])" \
    {- models: sky130_tt_header.spice (outside the project)} \
    {- pyibis-ami could not read the file: pyibis-ami cannot read gen/ibis/gpiov2.ibs: [Errno 2] No such file: 'gen/ibis/gpiov2.ibs'}]]

cleanupTests
