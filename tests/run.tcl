# Runs every tests/test_*.tcl in this interpreter and exits 1 on any failure

package require tcltest

# Each file ends with cleanupTests, which calls this hook before it clears
# the counters, so we add them up here.
set passed 0
set failed 0
proc tcltest::cleanupTestsHook {} {
    variable numTests
    incr ::passed $numTests(Passed)
    incr ::failed $numTests(Failed)
}

# A file that stops with an error counts as one failure
foreach file [lsort [glob -directory [file dirname [file normalize [info script]]] test_*.tcl]] {
    if {[catch {uplevel #0 [list source $file]} message]} {
        puts "[file tail $file]: error: $message"
        incr failed
        tcltest::cleanupTests
    }
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
