namespace eval osib::kit {}

proc osib::kit::load {name {corners ""}} {
    set root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set shown kit/corners.tcl
    if {$corners eq ""} {
        set corners [osib::path $shown]
    } else {
        set shown [osib::shown_path $corners]
    }
    set tables [osib::data::read $corners $shown]
    foreach file {substitutions layout extracted} {
        set tables [dict merge $tables [osib::data::read [osib::path kit $file.tcl] kit/$file.tcl]]
    }
    set kits [osib::data::dict_of [osib::data::get $tables $shown kits] $shown kits]
    if {![dict exists $kits $name]} {
        osib::fail "unknown kit '$name' (known: [join [dict keys $kits] {, }])"
    }
    set kit [dict create name $name]
    dict for {key value} [osib::data::dict_of [dict get $kits $name] $shown "kits $name"] {
        if {$key in {models netlist liberty bins layout}} {
            set value [string map [list {$PDK_ROOT} $root] $value]
            if {[regexp {[][$\\]} $value]} {
                osib::fail "$shown: kits $name $key holds a substitution other than \$PDK_ROOT: '$value'"
            }
        }
        dict set kit $key $value
    }
    foreach key {corners aliases columns column_vddio} {
        dict set kit $key [osib::data::dict_of [osib::data::get $tables $shown $key] $shown $key]
    }
    dict set kit substitutions [osib::data::get $tables kit/substitutions.tcl substitutions]
    dict set kit extracted_options [osib::data::get $tables kit/extracted.tcl extracted_options]
    dict set kit shorted_resistors [osib::data::list_of [osib::data::get $tables kit/extracted.tcl shorted_resistors] kit/extracted.tcl shorted_resistors]
    set internal [osib::data::dict_of [osib::data::get $tables kit/extracted.tcl internal_nodes] kit/extracted.tcl internal_nodes]
    dict for {terminal count} $internal {
        if {$terminal ni {drain source body}} {
            osib::fail "kit/extracted.tcl: internal_nodes: '$terminal' is not drain, source or body"
        }
        dict set internal $terminal [expr {int([osib::data::number_in $count kit/extracted.tcl "internal_nodes $terminal" 0 10 ""])}]
    }
    dict set kit internal_nodes $internal
    dict set kit layout_changes [osib::data::get $tables kit/layout.tcl layout_changes]
    check $kit $shown
    return $kit
}

# KIT CHECKS
# The rated range is the span of the kit's Liberty corners of the pads.
# Every corner and column must lie in it, as the options must.
proc osib::kit::check {kit shown} {
    set name [dict get $kit name]
    foreach key {models netlist liberty bins layout rated} {
        if {![dict exists $kit $key]} {
            osib::fail "$shown: kits $name gives no $key"
        }
    }
    set rated [osib::data::dict_of [dict get $kit rated] $shown "kits $name rated"]
    foreach key {vddio vccd temp} {
        if {![dict exists $rated $key] || ![string is list [dict get $rated $key]] || [llength [dict get $rated $key]] != 2} {
            osib::fail "$shown: kits $name rated gives no $key range (low high)"
        }
        lassign [dict get $rated $key] low high
        set low [osib::data::number_in $low $shown "kits $name rated $key low" -1e3 1e3 ""]
        set high [osib::data::number_in $high $shown "kits $name rated $key high" $low 1e3 ""]
    }

    dict for {corner point} [dict get $kit corners] {
        set point [osib::data::dict_of $point $shown "corners $corner"]
        if {![dict exists $point process] || [dict get $point process] ni {tt ss ff}} {
            osib::fail "$shown: corners $corner: process is not tt, ss or ff"
        }
        foreach key {vddio vccd temp} {
            if {![dict exists $point $key]} {
                osib::fail "$shown: corners $corner gives no $key"
            }
            rated $kit $key [dict get $point $key] "$shown: corners $corner $key"
        }
    }
    dict for {alias corner} [dict get $kit aliases] {
        if {![dict exists $kit corners $corner]} {
            osib::fail "$shown: aliases: $alias names corner '$corner', which corners does not hold"
        }
    }
    foreach column {min max} {
        if {![dict exists $kit columns $column]} {
            osib::fail "$shown: columns gives no $column"
        }
        set point [osib::data::dict_of [dict get $kit columns $column] $shown "columns $column"]
        if {![dict exists $point process] || [dict get $point process] ni {tt ss ff}} {
            osib::fail "$shown: columns $column: process is not tt, ss or ff"
        }
        foreach key {vccd temp} {
            if {![dict exists $point $key]} {
                osib::fail "$shown: columns $column gives no $key"
            }
            rated $kit $key [dict get $point $key] "$shown: columns $column $key"
        }
    }
    dict for {nominal pair} [dict get $kit column_vddio] {
        rated $kit vddio $nominal "$shown: column_vddio $nominal"
        foreach column {min max} {
            set pair [osib::data::dict_of $pair $shown "column_vddio $nominal"]
            if {![dict exists $pair $column]} {
                osib::fail "$shown: column_vddio $nominal gives no $column"
            }
            rated $kit vddio [dict get $pair $column] "$shown: column_vddio $nominal $column"
        }
    }
}

# A supply or temperature within the kit's rated range, else a message that
# starts with what
proc osib::kit::rated {kit key value what} {
    set unit [dict get {vddio V vccd V temp C} $key]
    lassign [dict get $kit rated $key] low high
    if {[catch {osib::number $value $what} number]} {
        osib::fail $number
    }
    if {$number < $low || $number > $high} {
        osib::fail "$what is [osib::g $number] $unit, outside the [rated_words $key] of [osib::g $low] to [osib::g $high] $unit (RATED RANGE in kit/corners.tcl)"
    }
    return $number
}

proc osib::kit::rated_words {key} {
    dict get {vddio "VDDIO range" vccd "VCCD range" temp "temperature range (a house limit)"} $key
}

proc osib::kit::corner {kit name} {
    set aliases [dict get $kit aliases]
    if {[dict exists $aliases $name]} {
        set name [dict get $aliases $name]
    }
    if {![dict exists $kit corners $name]} {
        osib::fail "unknown corner '$name' (known: [join [concat [dict keys $aliases] [dict keys [dict get $kit corners]]] {, }])"
    }
    return [dict merge [dict get $kit corners $name] [dict create name $name]]
}

# IBIS COLUMNS
# Points of the typ, min and max columns, each a corner dict with its
# VDDIO, VCCD and temperature. min and max are named as the kit names its
# corners.
proc osib::kit::columns {kit typ} {
    set nominal [dict get $typ vddio]
    set match ""
    foreach key [dict keys [dict get $kit column_vddio]] {
        if {abs($key - $nominal) < 1e-9} {
            set match $key
        }
    }
    if {$match eq ""} {
        osib::fail "no IBIS min and max columns for a nominal VDDIO of [osib::g $nominal] V (known: [join [dict keys [dict get $kit column_vddio]] {, }])"
    }
    set result [dict create typ $typ]
    foreach column {min max} {
        set point [dict get $kit columns $column]
        dict set point vddio [dict get $kit column_vddio $match $column]
        dict set point name [corner_name $point]
        dict set result $column $point
    }
    return $result
}

proc osib::kit::corner_name {point} {
    set process [dict get $point process]
    set temp [dict get $point temp]
    set temp_word [expr {$temp < 0 ? [format n%02d [expr {-$temp}]] : [format %03d $temp]}]
    set volts [lmap key {vccd vddio} {string map {. v} [format %.2f [dict get $point $key]]}]
    format %s_%s_%sC_%s_%s $process $process $temp_word {*}$volts
}

# PREPARED NETLIST
# The prepared schematic is the kit's netlist with the layout changes, and
# is what the layout is matched against. The schematic netlist that is
# simulated adds the stand-ins. Returns that netlist, the stand-ins and, per
# rule, the count of devices that the hierarchy places.
proc osib::kit::prepare_netlist {kit subckt} {
    set lines [osib::netlist::logical_lines [osib::read_file [dict get $kit netlist]]]
    if {![dict exists [osib::netlist::subckts $lines] [string tolower $subckt]]} {
        osib::fail "the kit netlist has no subcircuit $subckt"
    }
    lassign [osib::netlist::apply_layout $lines [dict get $kit layout_changes] $subckt] lines changes
    set header "* prepared by osib from [dict get $kit netlist]\n"
    foreach line $changes {
        append header "* layout: $line\n"
    }
    update_file [osib::build netlist $subckt.prepared.sp] "$header[join $lines \n]\n"

    lassign [osib::netlist::stand_ins $lines [dict get $kit substitutions] [model_bins $kit] $subckt] lines replaced
    set applied {}
    set counts {}
    foreach rule [dict get $kit substitutions] hits $replaced {
        foreach hit $hits {
            lassign $hit parent device w l
            set placed [osib::netlist::placed_count $lines $subckt [list $hit]]
            lappend applied "$parent/$device W=$w L=$l, placed $placed times: [dict get $rule from] -> [dict get $rule to] ([dict get $rule reason])"
        }
        lappend counts [osib::netlist::placed_count $lines $subckt $hits]
    }
    foreach line $applied {
        append header "* substituted: $line\n"
    }
    set name [osib::build netlist $subckt.sp]
    update_file $name "$header[join $lines \n]\n"
    list $name $applied $counts
}

proc osib::kit::model_bins {kit} {
    set text [osib::read_file [dict get $kit bins]]
    set bins [dict create]
    foreach rule [dict get $kit substitutions] {
        dict set bins [dict get $rule from] [osib::netlist::bins $text [dict get $rule from]]
    }
    return $bins
}

proc osib::kit::update_file {name text} {
    if {![file exists $name] || [osib::read_file $name] ne $text} {
        osib::write_file $name.tmp[pid] $text
        file rename -force $name.tmp[pid] $name
    }
}

# Substitution lines that a netlist file lists in its header, following
# the .include of a wrapper such as signoff's
proc osib::kit::listed_substitutions {file} {
    set listed {}
    foreach line [split [osib::read_file [netlist_file $file]] \n] {
        if {[regexp {^\* substituted: (.*)$} $line -> text]} {
            lappend listed $text
        } elseif {![string match {\**} $line]} {
            break
        }
    }
    return $listed
}

# The file a wrapper includes when it includes exactly one, else the file
proc osib::kit::netlist_file {file} {
    set includes [regexp -all -inline -line {^\s*\.include\s+"?([^"\s]+)"?} [osib::read_file $file]]
    if {[llength $includes] == 2} {
        return [lindex $includes 1]
    }
    return $file
}

# NEWTON CURRENT TOLERANCE
# The abstol that the header and the netlist set, in the order that a deck
# reads them, or ngspice's own 1 pA where neither sets one. A wrapper's one
# included file is read after the wrapper.
proc osib::kit::deck_abstol {files} {
    set abstol 1e-12
    foreach file $files {
        if {$file eq ""} continue
        set included [netlist_file $file]
        foreach read [expr {$included eq $file ? [list $file] : [list $file $included]}] {
            foreach {- value} [regexp -all -inline -line -nocase {^\s*\.opt\w*\s.*\mabstol\s*=\s*(\S+)} [osib::read_file $read]] {
                set abstol [osib::number $value "the abstol of [file tail $read]"]
            }
        }
    }
    return $abstol
}

proc osib::kit::netlist_words {name} {
    switch -- $name {
        schematic {return "the kit's schematic netlist with the layout changes and stand-ins, which has no layout parasitics"}
        extracted {return "the kit's layout extracted with capacitance and no wiring resistance, with stand-ins"}
        default {return "a netlist given by file"}
    }
}

proc osib::kit::netlist_name {file subckt} {
    switch -- [file tail [netlist_file $file]] \
        $subckt.sp {return schematic} \
        $subckt.extracted.sp {return extracted} \
        default {return "file [file tail [netlist_file $file]]"}
}

# EXTRACTED NETLIST
# signoff extract writes build/extracted/CELL.spice from the kit's layout,
# flat and with capacitance only, once the layout matches the prepared
# schematic. The stamp holds the hash of the schematic it was matched
# against and of the extraction's configuration, so that a change in either
# extracts again.
proc osib::kit::extracted_netlist {kit pad} {
    set subckt [dict get $pad subckt]
    lassign [prepare_netlist $kit $subckt] - - placed
    set source [osib::build extracted $subckt.spice]
    set stamp [osib::build extracted $subckt.stamp]
    set schematic [osib::sha256 "[osib::read_file [osib::build netlist $subckt.prepared.sp]][osib::read_file [osib::path kit extract.toml]]"]
    if {![file exists $source] || ![file exists $stamp] || [osib::read_file $stamp] ne $schematic} {
        extract $kit $subckt
        osib::write_file $stamp $schematic
    }
    set name [osib::build netlist $subckt.extracted.sp]
    lassign [finish_extracted $kit $pad [osib::read_file $source] $placed] text applied
    update_file $name $text
    list $name $applied
}

proc osib::kit::extract {kit subckt} {
    set layout [file join [dict get $kit layout] $subckt.mag]
    if {![file readable $layout]} {
        osib::fail "no layout of $subckt: cannot read $layout"
    }
    if {[auto_execok signoff] eq ""} {
        osib::fail "signoff is not on PATH, and it extracts the layout"
    }
    set source [osib::build extracted $subckt.spice]
    file delete $source
    puts stderr "osib: signoff extract of $subckt"
    set status [catch {exec signoff extract [osib::path kit extract.toml] $subckt 2>@1} output]
    extract_outcome $subckt $status $output $source
}

# A failed match or a missing file stops the run with signoff's words
proc osib::kit::extract_outcome {subckt status output source} {
    if {[regexp -line "^FAIL\\s+$subckt: (.*)$" $output -> reason]} {
        osib::fail "signoff extract: the layout of $subckt does not match build/netlist/$subckt.prepared.sp: $reason"
    }
    if {$status} {
        osib::fail "signoff extract of $subckt failed: [string trim $output]"
    }
    if {![file readable $source]} {
        osib::fail "signoff extract wrote no [file tail $source] for $subckt"
    }
}

# Checks the port order, applies the stand-ins by model and size, and
# names each device replaced by its extracted name. The reduction runs
# after the stand-ins, so that their count is taken on the extracted
# devices.
proc osib::kit::finish_extracted {kit pad text placed} {
    set subckt [dict get $pad subckt]
    set lines [osib::netlist::logical_lines $text]
    set subckts [osib::netlist::subckts $lines]
    if {![dict exists $subckts [string tolower $subckt]]} {
        osib::fail "the extracted netlist has no subcircuit $subckt"
    }
    set ports [dict get $subckts [string tolower $subckt] ports]
    if {[lrange $ports 0 end] ne [lrange [dict get $pad ports] 0 end]} {
        osib::fail "the ports of the extracted $subckt are not in the order of pads/[dict get $pad name].tcl: [join $ports]"
    }
    if {[dict size $subckts] != 1} {
        osib::fail "the extracted netlist is not flat: [join [dict keys $subckts] {, }]"
    }

    lassign [osib::netlist::stand_ins $lines [dict get $kit substitutions] [model_bins $kit]] lines replaced
    set applied {}
    foreach rule [dict get $kit substitutions] hits $replaced count $placed {
        if {[llength $hits] != $count} {
            osib::fail "the stand-in for [dict get $rule from] matched [llength $hits] devices of the extracted $subckt, and the schematic places $count"
        }
        foreach hit $hits {
            lassign $hit parent device w l
            lappend applied "$device W=$w L=$l: [dict get $rule from] -> [dict get $rule to] ([dict get $rule reason])"
        }
    }
    set rshunt ""
    foreach option [dict get $kit extracted_options] {
        regexp -nocase {^\.option\s.*\mrshunt\s*=\s*(\S+)} $option -> rshunt
    }
    lassign [osib::reduce::netlist $lines $subckt [dict get $kit shorted_resistors] [dict get $kit internal_nodes] $rshunt] lines reduced

    set header "* extracted by signoff extract from [dict get $kit layout]/$subckt.mag, capacitance only\n"
    append header "* matched against build/netlist/$subckt.prepared.sp\n"
    foreach line $applied {
        append header "* substituted: $line\n"
    }
    foreach line $reduced {
        append header "* reduced: $line\n"
    }
    set options [join [dict get $kit extracted_options] \n]
    list "$header[join $lines \n]\n$options\n" $applied
}
