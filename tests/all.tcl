package require Tcl 8.6
package require tcltest 2
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] lib]
package require osib

# PEER PARSERS
# The venv is made here as the main job makes it, so that a fresh clone
# needs nothing run before the tests.
if {[catch {osib::peers::setup} message]} {
    puts "osib: $message"
    exit 1
}

# Scratch folders go under build/, which git ignores
set scratch [file join [file dirname $here] build tests]
file mkdir $scratch
configure -testdir $here -tmpdir $scratch -singleproc 1 {*}$argv
set passed 0
set failed 0
set skipped 0
# The last call carries the totals of every file
proc tcltest::cleanupTestsHook {} {
    variable numTests
    set ::passed $numTests(Passed)
    set ::failed $numTests(Failed)
    set ::skipped $numTests(Skipped)
}
# runAllTests returns true when a test failed or a file stopped with an
# error (a syntax error, say), which runs none of that file's later tests.
# tcltest prints such a file as "Test file error" and keeps no list of them.
# With failed tests the return value cannot tell whether a file stopped too,
# so the line then names the failures alone.
set troubled [runAllTests]
set summary "$passed passed, $failed failed, $skipped skipped"
if {$troubled && $failed == 0} {
    append summary ", a test file stopped with an error"
}
puts $summary
exit [expr {$failed > 0 || $passed == 0 || $troubled}]
