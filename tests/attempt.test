# ============================================================================
# attempt.test    Tests of the table of one attempt's figures
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set here     [file dirname [file normalize [info script]]]
set root     [file dirname $here]
set cases    [file join $here cases attempt]
set complete [file join $cases complete]
set script   [file join $root bench attempt_study.tcl]

# Changed folders go to /tmp so that a test killed halfway leaves nothing
# in the work tree.
set scratch [file join /tmp attempt_test_[pid]]
file mkdir $scratch

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

# The complete folder with files replaced or, for an empty source, removed
proc variant {name args} {
    set folder [file join $::scratch $name]
    file delete -force $folder
    file copy $::complete $folder
    foreach {target source} $args {
        set path [file join $folder $target]
        if {$source eq ""} {
            file delete $path
        } else {
            file copy -force [file join $::cases $source] $path
        }
    }
    return $folder
}

# Exit status and first line on stderr of a run, or the table of a run
# that exits with 0
proc study {args} {
    set errors [file join $::scratch stderr.txt]
    set status [catch {exec [info nameofexecutable] $::script {*}$args 2> $errors} output options]
    set channel [open $errors r]
    set message [lindex [split [read $channel] \n] 0]
    close $channel
    if {!$status} {
        return $output
    }
    set code [dict get $options -errorcode]
    if {[lindex $code 0] ne "CHILDSTATUS"} {
        return -options $options $output
    }
    list [lindex $code 2] $message
}

# Values of the row whose label fills the first 26 columns
proc row {output label} {
    foreach line [split $output \n] {
        if {[string trimright [string range $line 0 25]] eq $label} {
            return [regexp -all -inline {\S+} [string range $line 26 end]]
        }
    }
    return "no row $label"
}

proc step_labels {output} {
    lmap line [split $output \n] {
        if {![regexp {^(t90 [0-9]+-[0-9]+, ps)} $line -> label]} {
            continue
        }
        set label
    }
}

# ----------------------------------------------------------------------------
# Complete folder
# ----------------------------------------------------------------------------

set table [study $complete]

test attempt-1.1 {header and t90 row in their columns} -body {
    lrange [split $table \n] 0 1
} -result [list \
    "figure                             tt         ss         ff     ff_hot    ss_cold ff_hot_low" \
    "t90, ps                         251.0      251.9      251.1      251.3      252.4      251.9"]

test attempt-1.2 {burst, supply and margin rows at every corner} -body {
    set labels {"burst current, mA" "of it into the pins, mA" "clamp drift, mV" "lowest VDDH, V"
                "power-down current, uA" "pair margin, mV"}
    join [lmap label $labels {row $table $label}] \n
} -result [join {
    {5.74 5.70 5.86 5.86 5.71 5.67}
    {0.70 0.64 0.77 0.75 0.67 0.63}
    {-117.7 -109.5 -121.4 -88.1 -107.7 -79.2}
    {1.144 1.010 1.271 1.267 1.007 1.023}
    {0.000 0.003 0.000 0.030 0.000 0.029}
    {124.1 94.8 148.0 71.9 208.4 -4.2}
} \n]

# At ss and ss_cold the 128-127 carry is the slowest step of all.
test attempt-1.3 {slowest step, carry and every step in sequence order} -body {
    join [list [row $table "slowest step"] [row $table "carry t90, ps"] \
        [step_labels $table] [row $table "t90 1-0, ps"]] \n
} -result [join {
    {0-255 0-1 0-255 0-1 0-1 0-1}
    {250.0 253.4 250.0 250.0 254.1 250.0}
    {{t90 0-255, ps} {t90 255-0, ps} {t90 0-127, ps} {t90 127-128, ps} {t90 128-127, ps} {t90 127-0, ps} {t90 0-1, ps} {t90 1-0, ps}}
    {64.5 75.1 56.0 248.7 68.6 248.1}
} \n]

# all:    0.2 0.3 0.4, mean 0.3, squares 0.02 / 2, sigma 0.1, +3 sigma 0.6;
#         dnl_128 -0.1 0.1 0.3, squares 0.08 / 2, 0.2
# ff_hot: 0.1 0.2 0.3 0.6, mean 0.3, squares 0.14 / 3, sigma 0.216,
#         +3 sigma 0.948; dnl_128 0 0.2 -0.2 0.4, squares 0.2 / 3, 0.258
# The all_but_* files share the all_ prefix and must not join the all row.
test attempt-1.4 {DNL rows against a hand calculation} -body {
    set labels {"tt, all devices (3)" "ff_hot, all devices (4)" "tt, units alone (3)"
                "tt, pair alone (2)"}
    join [lmap label $labels {row $table $label}] \n
} -result [join {
    {0.300 0.100 0.600 0.200}
    {0.300 0.216 0.948 0.258}
    {0.200 0.050 0.350 0.050}
    {0.120 0.028 0.205 0.028}
} \n]

# ----------------------------------------------------------------------------
# Slowest step
# ----------------------------------------------------------------------------

test attempt-2.1 {the slower of two steps, slower first} -body {
    lindex [row [study [variant first corners/step_ff.txt step_first_slower.txt]] "slowest step"] 2
} -result 0-255

test attempt-2.2 {the slower of two steps, slower second} -body {
    lindex [row [study [variant second corners/step_ff.txt step_second_slower.txt]] "slowest step"] 2
} -result 0-1

test attempt-2.3 {a carry slower than every other step is never picked} -body {
    set output [study [variant carry corners/step_ff.txt step_carry_slowest.txt]]
    list [lindex [row $output "slowest step"] 2] [lindex [row $output "carry t90, ps"] 2]
} -result {0-255 301.3}

test attempt-2.4 {a step file holding only the carries fails} -body {
    study [variant carries corners/step_ff.txt step_only_carries.txt]
} -match glob -result {1 {attempt_study: no step in */corners/step_ff.txt}}

# ----------------------------------------------------------------------------
# Corner files
# ----------------------------------------------------------------------------

test attempt-3.1 {a missing corner file fails} -body {
    study [variant missing corners/ac_ss_cold.txt {}]
} -match glob -result {1 {attempt_study: missing file */corners/ac_ss_cold.txt}}

test attempt-3.2 {a step file without t90 lines fails} -body {
    study [variant no_steps corners/step_ss.txt step_no_steps.txt]
} -match glob -result {1 {attempt_study: no step in */corners/step_ss.txt}}

test attempt-3.3 {a file without one of its figures fails} -body {
    study [variant no_vddh corners/burst_ff_hot.txt burst_no_vddh.txt]
} -match glob -result {1 {attempt_study: no vddh_min_v in */corners/burst_ff_hot.txt}}

test attempt-3.4 {a step missing at one corner fails} -body {
    study [variant no_0_1 corners/step_ss.txt step_no_0_1.txt]
} -result {1 {attempt_study: no t90_0_1_ps at ss}}

test attempt-3.5 {a value with a spaced unit is no figure} -body {
    study [variant spaced corners/burst_tt.txt burst_idd_spaced.txt]
} -match glob -result {1 {attempt_study: no idd_ma in */corners/burst_tt.txt}}

test attempt-3.6 {a value with its unit attached is no figure} -body {
    study [variant unit corners/burst_tt.txt burst_idd_unit.txt]
} -match glob -result {1 {attempt_study: no idd_ma in */corners/burst_tt.txt}}

# Compared as a string, 260.4ps is above every t90 at ss.  The step is not
# in step_tt.txt, so no step row would have stopped on it.
test attempt-3.7 {a garbled step is not the slowest} -body {
    lindex [row [study [variant garbled corners/step_ss.txt step_garbled.txt]] "slowest step"] 1
} -result 0-1

# ----------------------------------------------------------------------------
# DNL samples
# ----------------------------------------------------------------------------

test attempt-4.1 {a group with a single sample fails} -body {
    study [variant single dnl/all_but_pair_5.txt {}]
} -result {1 {attempt_study: fewer than two samples}}

test attempt-4.2 {a sample without dnl_128 fails} -body {
    study [variant no_128 dnl/ff_hot_12.txt dnl_no_128.txt]
} -match glob -result {1 {attempt_study: no dnl_128 in */dnl/ff_hot_12.txt}}

test attempt-4.3 {an empty dnl folder fails} -body {
    set folder [variant empty_dnl]
    file delete {*}[glob -directory [file join $folder dnl] *]
    study $folder
} -result {1 {attempt_study: fewer than two samples}}

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

test attempt-5.1 {no folder fails with the usage} -body {
    study
} -result {1 {attempt_study: usage: tclsh bench/attempt_study.tcl FOLDER}}

test attempt-5.2 {two folders fail with the usage} -body {
    study $complete $complete
} -result {1 {attempt_study: usage: tclsh bench/attempt_study.tcl FOLDER}}

file delete -force $scratch
cleanupTests
