#!/usr/bin/env tclsh8.6
# V-T time step before and after the fine region, from the cache of a main
# job: the fastest edge of each driver model at each column, its fine run
# and its run at a step ten times smaller, against the same wave of the
# V-T bench before the fine region (the window over 500, no region).
#
#   tclsh8.6 probes/step.tcl OLD_TREE [modes]
#
# OLD_TREE is a work tree of a commit before the fine region (cfa22cb), so
# that its decks and their cache keys are the old bench's own. Both trees
# read this project's build/cache, and nothing is simulated: a deck that
# the cache lacks stops the probe. The window scale of each wave is the one
# that the new locate runs took, which the old bench took too where its
# window was short in a column.
set here [file dirname [file dirname [file normalize [info script]]]]
lassign $argv old_tree modes
if {$old_tree eq ""} {
    puts stderr "usage: tclsh8.6 probes/step.tcl OLD_TREE \[modes\]"
    exit 2
}
if {$modes eq ""} {
    set modes {strong strong_slow opendrain}
}

# TREES
# Each tree loads its own osib into an interpreter of its own, with the
# working folder at this project so that both read its build/cache.
proc tree {path} {
    set slave [interp create]
    $slave eval [list lappend auto_path [file join $path lib]]
    $slave eval {package require osib}
    return $slave
}
set new [tree $here]
$new eval [list source [file join $here probes plan.tcl]]
set old [tree [file normalize $old_tree]]
$old eval [list source [file join $here probes plan.tcl]]
cd $here

proc entry_of {slave chunk} {
    $slave eval [list cached_entry $chunk]
}

# NEW BENCH
# The fine and reference waves of the fastest edge, from the plan that
# run_all made
proc new_edges {slave setup names} {
    set replan [$slave eval [list replan $setup $names]]
    set plan [dict get $replan plan]
    set reference [lindex [dict get $plan reference] 0]
    set name [dict get $reference wave name]
    set run [lindex [dict get $plan fine] [lsearch -exact [lmap run [dict get $plan fine] {dict get $run wave name}] $name]]
    set fine {}
    set finer {}
    foreach {role chunk} [dict get $replan chunks] {
        if {[string match *.vt.*.$name [dict get $chunk label]]} {
            set fine [lindex [$slave eval [list osib::bench::runs_result [entry_of $slave $chunk] [list $run]]] 0]
        } elseif {$role eq "step"} {
            set finer [lindex [$slave eval [list osib::bench::runs_result [entry_of $slave $chunk] [list $reference]]] 0]
        }
    }
    dict create name $name scale [dict get $replan scale $name] fine [lrange $fine 0 1] finer [lrange $finer 0 1] stop [dict get $reference stop]
}

# OLD BENCH
# The V-T chunk of the old bench at the same window scale
proc old_wave {slave setup name scale} {
    set waves [$slave eval [list osib::bench::vt_waves $setup]]
    if {$scale != 1} {
        set waves [lmap wave $waves {expr {[dict get $wave name] eq $name ? $wave : [continue]}}]
    }
    set chunk [$slave eval [list osib::bench::vt_chunk $setup $waves $scale]]
    set result [$slave eval [list osib::bench::vt_result [entry_of $slave $chunk] $waves]]
    lrange [dict get $result $name] 0 1
}

# The wave against the finer run over the finer run's span, each as a
# table of its own samples
proc errors {slave wave finer} {
    $slave eval [list osib::measure::step_errors {*}$wave {*}$wave {*}$finer]
}

puts [format "%-12s %-6s %-9s %10s %10s %10s %10s %10s" model column edge "dt ns" "before dt" "before v" "after dt" "after v"]
set options [$new eval [list osib::bench::common_options]]
set new_base [$new eval [list osib::bench::base gpiov2 $options]]
set old_base [$old eval [list osib::bench::base gpiov2 [$old eval [list osib::bench::common_options]]]]
foreach mode $modes {
    set new_setups [lmap column [$new eval [list osib::bench::columns $new_base {typ min max}]] {$new eval [list osib::bench::configure $column $mode]}]
    set names [$new eval [list short_names $new_setups]]
    foreach new_column [$new eval [list osib::bench::columns $new_base {typ min max}]] old_column [$old eval [list osib::bench::columns $old_base {typ min max}]] {
        set new_setup [$new eval [list osib::bench::configure $new_column $mode]]
        set old_setup [$old eval [list osib::bench::configure $old_column $mode]]
        set edges [new_edges $new $new_setup $names]
        set name [dict get $edges name]
        set before [errors $new [old_wave $old $old_setup $name [dict get $edges scale]] [dict get $edges finer]]
        set after [errors $new [dict get $edges fine] [dict get $edges finer]]
        set dt [$new eval [list osib::measure::edge_dt {*}[dict get $edges finer]]]
        puts [format "%-12s %-6s %-9s %10.4f %9.3f%% %9.3f%% %9.4f%% %9.4f%%" $mode [dict get $new_setup column] $name [expr {1e9 * $dt}] \
            [expr {100 * [dict get $before ramp]}] [expr {100 * [dict get $before wave]}] [expr {100 * [dict get $after ramp]}] [expr {100 * [dict get $after wave]}]]
    }
}
