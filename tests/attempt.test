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

# tau_min.spice holds the envelope study's 210.61 ps, so the table does not
# follow a change of the committed result.  The burst header is the real one.
set table [study $complete -taumin [file join $cases tau_min.spice]]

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

test attempt-1.5 {charge row after the pin current, off-pair row after the carrier} -body {
    set labels [lmap line [split $table \n] {string trimright [string range $line 0 25]}]
    lmap label {"of it into the pins, mA" "code-0 carrier, dBc"} {
        lindex $labels [expr {[lsearch -exact $labels $label] + 1}]
    }
} -result {{charge a unit toggle, fC} {off pairs at code 0, uA}}

# A pulse of the real header toggles 598 units: 0-43 43, 43-128 171,
# 128-213 85, 213-213 0, 213-128 85, 128-43 171, 43-0 43.  At 7 samples of
# 210.61 ps that is 4.0562e11 toggles a second, so a charge is the burst
# current above the static current times 2.4653 fC/mA.
#   tt          5.7396 - 4.7735 = 0.9661 mA    2.382 fC
#   ss          5.7012 - 4.8102 = 0.8910 mA    2.197 fC
#   ff          5.8614 - 4.7911 = 1.0703 mA    2.639 fC
#   ff_hot      5.8577 - 4.8088 = 1.0489 mA    2.586 fC
#   ss_cold     5.7109 - 4.8123 = 0.8986 mA    2.215 fC
#   ff_hot_low  5.6693 - 4.7604 = 0.9089 mA    2.241 fC
test attempt-1.6 {off pairs and charge a unit toggle at every corner} -body {
    join [list [row $table "off pairs at code 0, uA"] [row $table "charge a unit toggle, fC"]] \n
} -result [join {
    {2.47 0.83 6.12 18.64 0.52 57.31}
    {2.38 2.20 2.64 2.59 2.22 2.24}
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

test attempt-3.8 {a levels file without off_pair_ua fails} -body {
    study [variant no_off_pair corners/levels_ss.txt levels_no_off_pair.txt]
} -match glob -result {1 {attempt_study: no off_pair_ua in */corners/levels_ss.txt}}

test attempt-3.9 {a garbled static current fails} -body {
    study [variant garbled_supply corners/supply_ff.txt supply_idd_garbled.txt]
} -match glob -result {1 {attempt_study: no idd_ma in */corners/supply_ff.txt}}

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

set usage {attempt_study: usage: tclsh bench/attempt_study.tcl FOLDER ?-taumin PATH? ?-burst PATH?}

test attempt-5.1 {no folder fails with the usage} -body {
    study
} -result [list 1 $usage]

test attempt-5.2 {two folders fail with the usage} -body {
    study $complete $complete
} -result [list 1 $usage]

test attempt-5.3 {an unknown option fails with the usage} -body {
    study $complete -tau [file join $cases tau_min.spice]
} -result [list 1 $usage]

test attempt-5.4 {an option without its path fails with the usage} -body {
    study $complete -burst [file join $cases burst_short.spice] -taumin
} -result [list 1 $usage]

# The defaults are found from the script's place, not the working folder.
test attempt-5.5 {default tau_min and burst files} -body {
    set folder [pwd]
    cd $scratch
    set output [study $complete]
    cd $folder
    expr {$output eq [study $complete -taumin [file join $root envelope tau_min.spice] \
        -burst [file join $root bench stimulus burst.spice]]}
} -result 1

# ----------------------------------------------------------------------------
# Unit toggles
# ----------------------------------------------------------------------------
# At 1 ns a sample the real header's 598 units in 7 ns give 11.7057 fC/mA,
# tt 0.9661 mA 11.309 fC, ss 0.8910 mA 10.430 fC, ff 1.0703 mA 12.529 fC,
# ff_hot 1.0489 mA 12.278 fC, ss_cold 0.8986 mA 10.519 fC, ff_hot_low
# 0.9089 mA 10.639 fC.

test attempt-6.1 {the real burst header toggles 598 units a pulse} -body {
    row [study $complete -taumin [file join $cases tau_1000.spice]] "charge a unit toggle, fC"
} -result {11.31 10.43 12.53 12.28 10.52 10.64}

# 0, then 2 times 1, 3, 0: 0-1 1, 1-3 2, 3-0 3, so 6 units in 3 ns and
# 500 fC/mA, tt 0.9661 mA 483.05 fC.
test attempt-6.2 {a short header toggles 6 units a pulse of 3 samples} -body {
    row [study $complete -taumin [file join $cases tau_1000.spice] \
        -burst [file join $cases burst_short.spice]] "charge a unit toggle, fC"
} -result {483.05 445.50 535.15 524.45 449.30 454.45}

# 0, then 2 times 1, 3: each pulse starts from the 3 of the one before, so
# 3-1 2, 1-3 2, 4 units in 2 ns and again 500 fC/mA.
test attempt-6.3 {a pulse toggles from the last code of the pulse before} -body {
    row [study $complete -taumin [file join $cases tau_1000.spice] \
        -burst [file join $cases burst_open.spice]] "charge a unit toggle, fC"
} -result {483.05 445.50 535.15 524.45 449.30 454.45}

# At 1e-6 ps a sample, tt gives 1.13e-8 fC.
test attempt-6.4 {a charge that rounds to zero is printed} -body {
    row [study $complete -taumin [file join $cases tau_tiny.spice]] "charge a unit toggle, fC"
} -result {0.00 0.00 0.00 0.00 0.00 0.00}

# The longest sample that reads gives the least rate, 8.543e-287 toggles a
# second, and at tt 0.9661 mA 1.1309e298 fC.
test attempt-6.5 {the least rate is still positive and printed} -body {
    set value [lindex [row [study $complete -taumin [file join $cases tau_longest.spice]] \
        "charge a unit toggle, fC"] 0]
    expr {abs($value / 1.13089e298 - 1) < 1e-4}
} -result 1

test attempt-6.6 {a burst current equal to the static current gives zero} -body {
    lindex [row [study [variant static corners/burst_tt.txt burst_idd_static.txt] \
        -taumin [file join $cases tau_min.spice]] "charge a unit toggle, fC"] 0
} -result 0.00

# 4.7000 - 4.7735 = -0.0735 mA at 2.4653 fC/mA
test attempt-6.7 {a burst current below the static current gives a negative charge} -body {
    lindex [row [study [variant below corners/burst_tt.txt burst_idd_below.txt] \
        -taumin [file join $cases tau_min.spice]] "charge a unit toggle, fC"] 0
} -result -0.18

test attempt-6.8 {a missing tau file fails} -body {
    study $complete -taumin [file join $cases no_tau.spice]
} -match glob -result {1 {attempt_study: missing file */no_tau.spice}}

test attempt-6.9 {a tau file without tau_min_ps fails} -body {
    study $complete -taumin [file join $cases tau_no_min.spice]
} -match glob -result {1 {attempt_study: no readable tau_min_ps in */tau_no_min.spice}}

test attempt-6.10 {a missing burst file fails} -body {
    study $complete -burst [file join $cases no_burst.spice]
} -match glob -result {1 {attempt_study: missing file */no_burst.spice}}

test attempt-6.11 {a burst header without its codes fails} -body {
    study $complete -burst [file join $cases burst_no_codes.spice]
} -match glob -result {1 {attempt_study: no burst codes in */burst_no_codes.spice}}

test attempt-6.12 {a burst header without a repeated pulse fails} -body {
    study $complete -burst [file join $cases burst_single.spice]
} -match glob -result {1 {attempt_study: no repeated pulse in the burst codes of */burst_single.spice}}

test attempt-6.13 {a burst code past 255 fails} -body {
    study $complete -burst [file join $cases burst_code_256.spice]
} -match glob -result {1 {attempt_study: burst code "256" is not a code from 0 to 255 in */burst_code_256.spice}}

test attempt-6.14 {a pulse without toggles fails} -body {
    study $complete -burst [file join $cases burst_still.spice]
} -match glob -result {1 {attempt_study: no unit toggles in the burst pulse of */burst_still.spice}}

test attempt-6.15 {an empty tau path fails} -body {
    study $complete -taumin ""
} -result {1 {attempt_study: no tau_min file given}}

file delete -force $scratch
cleanupTests
