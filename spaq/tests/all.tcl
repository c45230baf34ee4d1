#!/usr/bin/env tclsh
# ==============================================================================
# all.tcl   Runs every Spaq tcltest file in one process
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set test_dir [file dirname [file normalize [info script]]]
configure -singleproc 1 -testdir $test_dir {*}$argv

# Counts of every file, taken before tcltest clears them. A skipped test
# counts as failed, because a check that cannot run must not pass.
set passed 0
set failed 0
proc ::tcltest::cleanupTestsHook {} {
    incr ::passed $::tcltest::numTests(Passed)
    incr ::failed $::tcltest::numTests(Failed)
    incr ::failed $::tcltest::numTests(Skipped)
}

foreach file [lsort [glob -directory $test_dir *.test]] {
    puts [file tail $file]
    if {[catch {uplevel #0 [list source $file]} message]} {
        puts "Test file error in [file tail $file]: $message"
        incr failed
        cleanupTests
    }
}

if {[info exists listed_misses]} {
    puts "Listed misses, not counted:"
    foreach miss $listed_misses {
        puts "  $miss"
    }
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
