source [file join [file dirname [file normalize [info script]]] helpers.tcl]

proc deck_point {temp params alters {options {}}} {
    dict create temp $temp params $params options $options alters $alters analysis op post {"echo osib_x@ = 1"}
}

test deck-1 {fill names the first field that the template lacks} -body {
    set fields [dict create bench modes subckt pad corner tt models "" netlist pad.sp vddio 3.3 vccd 1.8 temp 25 rails "" controls ""]
    fails_with "deck template header.sp needs field 'instance'" {osib::deck::fill header.sp $fields}
} -result ok

test deck-2 {fill puts every field in place} -body {
    set fields [dict create bench modes subckt pad corner tt models "" netlist pad.sp vddio 3.3 vccd 1.8 temp 25 rails "" controls "" instance Xdut]
    lrange [split [osib::deck::fill header.sp $fields] \n] 0 4
} -result {{* osib modes pad tt} {} {.include "pad.sp"} {.temp 25} {.param osib_vddio=3.3 osib_vccd=1.8}}

test deck-3 {a point with params: alterparam, reset, option temp, alters, analysis} -body {
    osib::deck::control [list [deck_point 25 {rval 1k} {{V1 dc=2} {V2 dc=0}}]]
} -result [join {
    .control
    {set num_threads=1}
    {* point 0}
    {alterparam rval=1k}
    reset
    {option temp=25}
    {alter V1 dc=2}
    {alter V2 dc=0}
    op
    option
    {echo osib_x0 = 1}
    .endc
    .end
} \n]

test deck-4 {a point with the previous point's params gets no reset} -body {
    set lines [split [osib::deck::control [list [deck_point 25 {rval 1k} {}] [deck_point 125 {rval 1k} {}]]] \n]
    lrange $lines [lsearch $lines "* point 1"] end
} -result {{* point 1} {option temp=125} op option {echo osib_x1 = 1} .endc .end}

test deck-5 {a changed param gets its own reset} -body {
    set lines [split [osib::deck::control [list [deck_point 25 {rval 1k} {}] [deck_point 25 {rval 2k} {}]]] \n]
    lrange $lines [lsearch $lines "* point 1"] end
} -result {{* point 1} {alterparam rval=2k} reset {option temp=25} op option {echo osib_x1 = 1} .endc .end}

test deck-6 {a point without params gets no reset} -body {
    set lines [split [osib::deck::control [list [deck_point 25 {} {{V1 dc=1}}]]] \n]
    lsearch -all -inline -regexp $lines {^(reset|alterparam)}
} -result {}

test deck-6b {a bench's own option follows reset and option temp at every point} -body {
    set lines [split [osib::deck::control [list [deck_point 25 {rval 1k} {{V1 dc=1}} {abstol 1e-12}] [deck_point 25 {rval 2k} {} {abstol 1e-12}]]] \n]
    lrange $lines [lsearch $lines "* point 0"] end
} -result {{* point 0} {alterparam rval=1k} reset {option temp=25} {option abstol=1e-12} {alter V1 dc=1} op option {echo osib_x0 = 1} {* point 1} {alterparam rval=2k} reset {option temp=25} {option abstol=1e-12} op option {echo osib_x1 = 1} .endc .end}

test deck-7 {bus pins map to node names with the bit after an underscore} -body {
    list [osib::deck::node DM\[2\]] [osib::deck::node PAD]
} -result {DM_2 PAD}

cleanupTests
