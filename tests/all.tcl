# ============================================================================
# all.tcl    Runs every test file and returns the failure count
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

configure -testdir [file dirname [file normalize [info script]]] {*}$argv

# The hook runs before cleanupTests clears the totals, so it keeps the count.
set failed 0
proc ::tcltest::cleanupTestsHook {} {
    variable numTests
    set ::failed $numTests(Failed)
}

set broken [runAllTests]

if {$failed > 0} {
    exit [expr {min($failed, 255)}]
}
exit [expr {$broken ? 1 : 0}]
