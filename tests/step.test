# ============================================================================
# step.test    Tests of the step bench's corner and sample decks
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set here    [file dirname [file normalize [info script]]]
set root    [file dirname $here]
set scratch [file join /tmp step_test_[pid]]
file mkdir [file join $scratch bin]

# The bench's procedures, with failures raised as errors
interp create bench
bench eval [list set argv0 test]
bench eval [list source [file join $root bench step.tcl]]
bench eval {proc fail {message} {error $message}}

proc step_lines {} {
    set channel [open [file join $::root bench step.sp] r]
    set lines [split [read $channel] \n]
    close $channel
    return $lines
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# ----------------------------------------------------------------------------
# Sample deck
# ----------------------------------------------------------------------------

test sample-1.1 {the sample stimulus lists its codes} -body {
    bench eval [list stimulus_codes [file join $root bench stimulus step_sample.spice]]
} -result {0 255 0 1 0 127 128 127 0}

test sample-1.2 {the sample deck takes the short stimulus, its finals and its length} -body {
    set deck [bench eval [list sample_deck [step_lines] {0 255 0 1 0 127 128 127 0}]]
    list [expr {[lsearch -exact $deck ".include stimulus/step_sample.spice"] >= 0}] \
        [lsearch -exact $deck ".include stimulus/step.spice"] \
        [lsearch -inline -regexp $deck {^foreach code }] \
        [lsearch -inline -regexp $deck {^tran }]
} -result {1 -1 {foreach code 0 1 127 128 255} {tran 1p 2.1n 0 2p}}

# One code more makes one hold more: 0.1 ns + 9 x 0.25 ns.
test sample-1.3 {the transient ends with the last hold} -body {
    set deck [bench eval [list sample_deck [step_lines] {0 1 0 2 0 4 0 255 0 3}]]
    lsearch -inline -regexp $deck {^tran }
} -result {tran 1p 2.35n 0 2p}

test sample-1.4 {a bench without the stimulus include fails} -body {
    set lines [lsearch -all -inline -not -exact [step_lines] ".include stimulus/step.spice"]
    bench eval [list sample_deck $lines {0 255 0}]
} -returnCodes error -result {step.sp lacks the stimulus include, the final-value loop or the transient}

test sample-1.5 {a bench without its hold in ns fails} -body {
    set lines [lsearch -all -inline -not -regexp [step_lines] {^\.param hold }]
    bench eval [list sample_deck $lines {0 255 0}]
} -returnCodes error -result {step.sp sets no hold in ns}

test sample-1.6 {a stimulus without its code list fails} -body {
    set path [write_file [file join $scratch bare.spice] "* no list here\nVP0 p0 0 0\n"]
    bench eval [list stimulus_codes $path]
} -returnCodes error -result "no code list in $scratch/bare.spice"

test sample-1.7 {a missing stimulus fails} -body {
    bench eval [list stimulus_codes [file join $scratch none.spice]]
} -returnCodes error -match glob -result {*none.spice*}

# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------
# A stand-in ngspice that writes nothing lets the bench write its deck and
# then fail on the missing data.

set fake [write_file [file join $scratch bin ngspice] "#!/bin/sh\nexit 0\n"]
file attributes $fake -permissions 0755

proc bench_run {seed} {
    set dir [file join $::scratch run_$seed]
    file delete -force $dir
    file mkdir $dir
    foreach name {header.spice cells.spice} {
        close [open [file join $dir $name] w]
    }
    set status [catch {exec env PATH=[file join $::scratch bin]:$::env(PATH) \
        SIGNOFF_DIR=$dir SIGNOFF_HEADER=[file join $dir header.spice] \
        SIGNOFF_NETLIST=[file join $dir cells.spice] SIGNOFF_SEED=$seed \
        PDK_ROOT=$::env(PDK_ROOT) tclsh [file join $::root bench step.tcl] 2>@1} output]
    set channel [open [file join $dir step.sp] r]
    set deck [read $channel]
    close $channel
    list $status [regexp {stimulus/step_sample\.spice} $deck] [regexp -line {^\.lib } $deck] \
        [string match "*missing file*step.dat*" $output]
}

test bench-1.1 {a sample run takes the short sequence and fails without data} -body {
    bench_run 4
} -result {1 1 0 1}

test bench-1.2 {a corner run takes the whole sequence and fails without data} -body {
    bench_run ""
} -result {1 0 0 1}

test bench-1.3 {a run without its header fails} -body {
    set status [catch {exec env SIGNOFF_DIR=$scratch SIGNOFF_HEADER=[file join $scratch none.spice] \
        SIGNOFF_NETLIST=$fake SIGNOFF_SEED=1 PDK_ROOT=$::env(PDK_ROOT) \
        tclsh [file join $root bench step.tcl] 2>@1} output]
    list $status [string match "*missing file*none.spice*" $output]
} -result {1 1}

test bench-1.4 {a run without SIGNOFF_SEED fails} -body {
    set status [catch {exec env -u SIGNOFF_SEED SIGNOFF_DIR=$scratch \
        SIGNOFF_HEADER=$fake SIGNOFF_NETLIST=$fake PDK_ROOT=$::env(PDK_ROOT) \
        tclsh [file join $root bench step.tcl] 2>@1} output]
    list $status [string match "*SIGNOFF_SEED is not set*" $output]
} -result {1 1}

interp delete bench
file delete -force $scratch
cleanupTests
