# ============================================================================
# burst.test    Tests of the burst supply figures
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set here   [file dirname [file normalize [info script]]]
set cases  [file join $here cases burst]
set script [file normalize [file join $here .. bench measure.tcl]]
source [file normalize [file join $here .. bench measure_lib.tcl]]
configure -tmpdir $cases

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

# Every trace runs from 0 to 5 ns, and window.dat holds two pulses of 2 ns
# from 1 ns on, so the window is 1 to 5 ns.
proc burst {trace {window window.dat}} {
    set path [file join $::cases $trace]
    set data [::measure::read_transient $path $::measure::burst_columns]
    ::measure::burst_figures $data [::measure::read_window [file join $::cases $window]] $path
}

proc figure {trace name} {
    format %.6f [dict get [burst $trace] $name]
}

# ----------------------------------------------------------------------------
# Supply and pin current
# ----------------------------------------------------------------------------

# idd is 4 mA at 1 ns, 6 mA at 1.5 ns, 4 mA at 2 and 3 ns, 5 mA at 4 and
# 5 ns: 2.5 + 2.5 + 4 + 4.5 + 5 = 18.5 mA ns over 4 ns, 4.625 mA.  Pin 0
# rises to 1 mA at 1.5 ns and crosses zero at 1.75 ns on its way to -1 mA
# at 2 ns: 0.25 + 0.125 = 0.375 mA ns, 0.09375 mA.  Before the window
# idd is 10 mA and pin 1 takes 0.75 mA ns; neither counts.
test burst-1.1 {idd_ma of a hand-made trace} -body {
    lmap name {ivdd_ma ipins_ma idd_ma} {figure hand.dat $name}
} -result {4.625000 0.093750 4.718750}

# 0.2 pC over 1.0 to 1.2 ns, from VDD in stage.dat and into pin 0 in
# pin.dat, on 5 mA: 5 mA + 0.2 pC / 4 ns = 5.05 mA.
test burst-1.2 {gate charge moved from the stage onto a pin stays in idd_ma} -body {
    set stage [dict get [burst stage.dat] idd_ma]
    set pin   [dict get [burst pin.dat] idd_ma]
    list [format %.6f $stage] [format %.6f $pin] [expr {$pin >= $stage}]
} -result {5.050000 5.050000 1}

test burst-1.3 {charge returned out of a pin does not lower idd_ma} -body {
    list [figure pin.dat idd_ma] [figure returned.dat idd_ma] [figure returned.dat ipins_ma]
} -result {5.050000 5.050000 0.050000}

# ----------------------------------------------------------------------------
# Clamp node, switched supply and pins
# ----------------------------------------------------------------------------

test burst-2.1 {clamp node ending 10 mV below its start drifts by -10 mV} -body {
    figure drift.dat drift_mv
} -result -10.000000

# A dip to 0.95 V at 0.5 ns lies before the window and does not count.
test burst-2.2 {lowest switched supply early in the burst} -body {
    figure vddh_early.dat vddh_min_v
} -result 1.020000

test burst-2.3 {lowest switched supply at the end of the burst} -body {
    figure vddh_late.dat vddh_min_v
} -result 1.030000

# Pin 3 rises at 1.1 and 3.1 ns with 0.5 mA over 0.2 ns each time, 50 fC an
# edge, on a 1.08 V supply: 50 fC / 1.08 V = 46.296 fF.  Its edge at 0.5 ns
# and the current out of it at 2.1 ns do not count.
test burst-2.4 {pin capacitance is the charge per rising edge over VDD} -body {
    list [figure cpin.dat cpin3_ff] [figure cpin.dat cpin0_ff]
} -result {46.296296 0.000000}

# ----------------------------------------------------------------------------
# Bad traces
# ----------------------------------------------------------------------------

test burst-3.1 {missing column fails} -body {
    burst no_vclamp.dat
} -returnCodes error -errorCode MEASURE -match glob -result {missing column vclamp in *no_vclamp.dat}

test burst-3.2 {garbled column fails} -body {
    burst garbled.dat
} -returnCodes error -errorCode MEASURE -match glob -result {non-numeric value 0.88V at line 4 of *garbled.dat}

test burst-3.3 {empty trace fails} -body {
    burst empty.dat
} -returnCodes error -errorCode MEASURE -match glob -result {empty file *empty.dat}

test burst-3.4 {window past the end of the trace fails} -body {
    burst pin.dat window_long.dat
} -returnCodes error -errorCode MEASURE -match glob -result {burst window from 1.0000 to 7.0000 ns lies outside*}

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

test burst-4.1 {command line prints every burst figure} -setup {
    set dir [makeDirectory run]
    file copy -force [file join $cases pin.dat] [file join $dir burst.dat]
    file copy -force [file join $cases window.dat] [file join $dir burst_window.dat]
} -body {
    set output [exec [info nameofexecutable] $script burst -dir $dir]
    lmap line [split $output \n] {lindex $line 0}
} -cleanup {
    removeDirectory run
} -result {idd_ma ivdd_ma ipins_ma drift_mv vddh_min_v cpin0_ff cpin1_ff cpin2_ff cpin3_ff cpin4_ff cpin5_ff cpin6_ff cpin7_ff}

test burst-4.2 {command line without the window file fails} -setup {
    set dir [makeDirectory no_window]
    file copy -force [file join $cases pin.dat] [file join $dir burst.dat]
} -body {
    list [catch {exec [info nameofexecutable] $script burst -dir $dir} message] \
         [string match "measure: missing file *burst_window.dat" $message]
} -cleanup {
    removeDirectory no_window
} -result {1 1}

cleanupTests
