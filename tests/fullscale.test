# ============================================================================
# fullscale.test    Full-scale current against the bias reference
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
configure -tmpdir [file join $here cases]

# ----------------------------------------------------------------------------
# Check
# ----------------------------------------------------------------------------
# The array current must equal IBIAS / 3 x 255 within 1 %, where the three
# reference units carry IBIAS.  The levels bench prints the error.

proc fullscale_error {log} {
    set found {}
    foreach line [split $log \n] {
        if {[regexp {^fs_error_pct = (\S+)$} $line -> value]} {
            lappend found $value
        }
    }
    if {[llength $found] != 1} {
        error "fs_error_pct printed [llength $found] times"
    }
    set value [lindex $found 0]
    # string is double accepts nan and inf
    if {![string is double -strict $value] || [string match -nocase *n* $value]} {
        error "fs_error_pct is not a number: $value"
    }
    return $value
}

proc fullscale_within {error_pct} {
    expr {abs($error_pct) <= 1.0}
}

proc run_levels {corner} {
    set folder [file join $::root build test levels $corner]
    file delete -force $folder
    exec tclsh [file join $::root bench deck.tcl] levels $corner $folder
    set spiceinit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
    file copy $spiceinit [file join $folder .spiceinit]
    set channel [open [file join $folder .spiceinit] a]
    puts $channel "set num_threads=1"
    close $channel
    set ::env(PDK) ihp-sg13g2
    set ::env(SPICE_USERINIT_DIR) $folder
    return [exec sh -c "cd [list $folder] && ngspice -b run.sp 2>&1"]
}

# ----------------------------------------------------------------------------
# The check itself
# ----------------------------------------------------------------------------

test fullscale-1.1 {0.99 % passes, 1.01 % fails, in both signs} -body {
    lmap value {0.99 1.01 -0.99 -1.01} {fullscale_within $value}
} -result {1 0 1 0}

test fullscale-1.2 {missing figure fails} -body {
    fullscale_error "idd_ma = 4.7\n"
} -returnCodes error -result {fs_error_pct printed 0 times}

test fullscale-1.3 {garbled figure fails} -body {
    fullscale_error "fs_error_pct = nan\n"
} -returnCodes error -match glob -result {fs_error_pct is not a number*}

test fullscale-1.4 {figure printed twice fails} -body {
    fullscale_error "fs_error_pct = 0.1\nfs_error_pct = 0.2\n"
} -returnCodes error -result {fs_error_pct printed 2 times}

# ----------------------------------------------------------------------------
# The stage at tt
# ----------------------------------------------------------------------------

test fullscale-2.1 {array current is IBIAS / 3 x 255 within 1 % at tt} -body {
    fullscale_within [fullscale_error [run_levels tt]]
} -result 1

cleanupTests
