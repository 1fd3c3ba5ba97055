# ============================================================================
# power.test    Tests of the power-down and bias-loop tables
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set here   [file dirname [file normalize [info script]]]
set root   [file dirname $here]
set script [file join $root bench power_study.tcl]

# Folders go to /tmp so that a test killed halfway leaves nothing in the
# work tree.
set scratch [file join /tmp power_test_[pid]]
file mkdir $scratch

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

# Figures of each run, with a value that tells the corner apart: 1 at tt
# and 2 at ff_hot, added to a base that tells the figure apart.
set runs {
    wake {
        startup_ns 100 wake_ns_1 200 wake_ns_2 300 wake_ns_3 400
        clamp_ns_1 500 clamp_ns_2 600 clamp_ns_3 700
        ipd_first_ua_3 0.5 ipd_late_ua_3 0.05
        nbias_entry_pct_1 10 nbias_entry_pct_2 20 nbias_entry_pct_3 30
        droop_pct_3 40
    }
    loop      {loop_gain_db 50 pole_khz 10 unity_mhz 3 phase_margin_deg 80}
    startup_1 {startup_ns 1000}
    startup_2 {startup_ns 2000}
    wake_header_on     {nbias_entry_pct_1 0.01}
    wake_mos_reference {wake_ns_3 800}
    wake_long_switch   {wake_ns_3 900}
    wake_before        {wake_ns_3 1100}
    hold_leak               {reference_na 0.1 bias_na 6 bias_switch_na 0.2 bias_capacitor_na 1.3}
    hold_leak_mos_reference {reference_na 27}
}

proc folder {name {skip ""} {garble ""}} {
    set path [file join $::scratch $name]
    file delete -force $path
    file mkdir $path
    foreach {run figures} $::runs {
        foreach corner {tt ff_hot} offset {1 2} {
            if {"${run}_$corner" eq $skip} {
                continue
            }
            set channel [open [file join $path ${run}_$corner.txt] w]
            foreach {figure base} $figures {
                set value [expr {$base + $offset}]
                if {"$figure" eq $garble} {
                    set value 1.2.3
                }
                puts $channel "$figure = $value"
            }
            close $channel
        }
    }
    return $path
}

# Table of a run that exits with 0, or exit status and the error line,
# which exec appends after the rows printed before it
proc study {args} {
    set status [catch {exec [info nameofexecutable] $::script {*}$args} output options]
    if {!$status} {
        return $output
    }
    list [lindex [dict get $options -errorcode] 2] [lindex [split $output \n] end]
}

proc row {output label} {
    foreach line [split $output \n] {
        if {[string trimright [string range $line 0 37]] eq $label} {
            return [string range $line 38 end]
        }
    }
    return "no row $label"
}

# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

test power-1.1 {each corner's figure in its column, in the given order} -body {
    set path [folder complete]
    list [string trim [row [study $path tt ff_hot] "wake-up after 20 us, ns"]] \
         [string trim [row [study $path ff_hot tt] "wake-up after 20 us, ns"]]
} -result {{401.0      402.0} {402.0      401.0}}

test power-1.2 {loop, start-up, probes and held nodes read their own runs} -body {
    set output [study [folder complete] tt ff_hot]
    lmap label {"phase margin, degrees" "start-up from state 2, ns" "wake-up after 20 us, both, ns"
                "reference node, MOS NI cap, nA"} {string trim [row $output $label]}
} -result {{81.0       82.0} {2001.0     2002.0} {1101.0     1102.0} {28.00      29.00}}

test power-1.3 {missing run fails} -body {
    study [folder missing loop_ff_hot] tt ff_hot
} -match glob -result {1 {power_study: *loop_ff_hot.txt*}}

test power-1.4 {garbled figure fails} -body {
    study [folder garbled "" wake_ns_3] tt ff_hot
} -match glob -result {1 {power_study: no wake_ns_3 in *wake_tt.txt}}

test power-1.5 {no corner given fails} -body {
    study [folder complete]
} -match glob -result {1 {power_study: usage:*}}

file delete -force $scratch
cleanupTests
