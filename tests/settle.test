# ============================================================================
# settle.test    Tests of the time shares of each code step
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set here   [file dirname [file normalize [info script]]]
set root   [file dirname $here]
set script [file join $root bench settle_study.tcl]

# Run folders go to /tmp so that a test killed halfway leaves nothing in
# the work tree.
set scratch [file join /tmp settle_test_[pid]]
file mkdir $scratch

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

# Value at t of a flat list of time and value, held beyond both ends
proc piecewise {points t} {
    lassign $points before level
    if {$t <= $before} {
        return $level
    }
    foreach {time value} [lrange $points 2 end] {
        if {$t <= $time} {
            return [expr {$level + ($value - $level) * double($t - $before) / ($time - $before)}]
        }
        set before $time
        set level  $value
    }
    return $level
}

proc write_lines {path lines} {
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# Each event is {time code} in ps: the bits that change cross 50 % of VDD
# at that time on a 4 ps linear edge. vod is a flat list of time in ps and
# level in mV, and the final value of code k is k mV, so the LSB is 1 mV.
# The grid is 1 ps from 0 to stop.
proc write_run {name events vod stop {codes ""}} {
    set folder [file join $::scratch $name]
    file delete -force $folder
    file mkdir $folder

    # bit waveforms
    set bits {}
    for {set bit 0} {$bit < 8} {incr bit} {
        set points {0 0}
        set state  0
        foreach event $events {
            lassign $event at code
            set next [expr {($code >> $bit) & 1}]
            if {$next != $state} {
                lappend points [expr {$at - 2}] $state [expr {$at + 2}] $next
                set state $next
            }
        }
        lappend bits $points
    }

    # transient
    set lines [list "time vod vdd d0 d1 d2 d3 d4 d5 d6 d7"]
    for {set t 0} {$t <= $stop} {incr t} {
        set row [list [format %.6e [expr {$t * 1e-12}]] \
            [format %.9g [expr {1e-3 * [piecewise $vod $t]}]] 1.2]
        foreach points $bits {
            lappend row [format %.6g [expr {1.2 * [piecewise $points $t]}]]
        }
        lappend lines [join $row " "]
    }
    write_lines [file join $folder step.dat] $lines

    # final values
    if {$codes eq ""} {
        set codes [lsort -integer -unique [concat 0 255 [lmap event $events {lindex $event 1}]]]
    }
    set lines [list "v-sweep vod"]
    foreach code $codes {
        lappend lines "$code [format %.9g [expr {1e-3 * $code}]]"
    }
    write_lines [file join $folder step_dc.dat] $lines
    return $folder
}

# Table of a run that exits with 0, or its exit status and first line on
# stderr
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

proc row {output step} {
    foreach line [split $output \n] {
        if {[lindex $line 0] eq $step} {
            return [lrange $line 1 end]
        }
    }
    return "no row $step"
}

# Delay and rise within 0.2 ps of their hand values, then the rest as printed
proc shares {fields delay rise} {
    lassign $fields measured_delay measured_rise
    list [expr {abs($measured_delay - $delay) <= 0.2 ? "ok" : $measured_delay}] \
         [expr {abs($measured_rise - $rise) <= 0.2 ? "ok" : $measured_rise}] \
         {*}[lrange $fields 2 end]
}

set usage {1 {settle_study: usage: tclsh bench/settle_study.tcl FOLDER ?-margin PS?}}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

# 0 to 200 mV from 120 to 170 ps for the edge at 100 ps, then 200 to
# 40 mV from 515 to 555 ps for the edge at 500 ps.
set ramps [write_run ramps {{100 200} {500 40}} {
    0 0  120 0  170 200  515 200  555 40
} 900]

# The 0-100 step settles at 160 ps and a bump of 25 mV, 2.5 half-bands,
# starts 8 ps before the next step's first edge at 400 ps. That step
# raises d7 at 400 ps and moves d2, d3 and d5 at 440 ps.
set disturbed [write_run disturbed {{100 100} {400 228} {440 200}} {
    0 0  120 0  160 100  392 100  394 125  402 125  404 100  460 100  510 200
} 700]

# 10 mV of a 200 mV step
set stalled [write_run stalled {{100 200}} {0 0  120 0  130 10} 500]

# The carry from low to low + 1 with skewed bits: at 0.05 mV/ps from 440 ps
# to 0.3 mV above low + 1, then from 740 ps to 0.3 mV below low.
proc carry_run {name low} {
    set high [expr {$low + 1}]
    set both [expr {$low | $high}]
    write_run $name [list [list 100 $low] [list 400 $both] [list 420 $high] \
                          [list 700 $both] [list 720 $low]] [list \
        0 0  120 0  170 $low  440 $low  466 [expr {$high + 0.3}] \
        740 [expr {$high + 0.3}]  772 [expr {$low - 0.3}]] 1000
}
set carry [carry_run carry 127]
set minor [carry_run minor 63]

# ----------------------------------------------------------------------------
# Delay, rise and t90
# ----------------------------------------------------------------------------

set ramps_table [study $ramps]

# 10 % is 20 mV at 125 ps and 90 % is 180 mV at 165 ps.
test settle-1.1 {rising ramp: delay, rise and t90 against the hand values} -body {
    shares [row $ramps_table 0-200] 25 40
} -result {ok ok 65.0 65.0 0.00}

# 10 % is 184 mV at 519 ps and 90 % is 56 mV at 551 ps.
test settle-1.2 {falling ramp: delay, rise and t90 against the hand values} -body {
    shares [row $ramps_table 200-40] 19 32
} -result {ok ok 51.0 51.0 0.00}

# 10 % is 110 mV at 465 ps and 90 % is 190 mV at 505 ps. From the first
# bit edge the delay would read 65 ps.
test settle-1.3 {skewed bits: the step is timed from its last bit edge} -body {
    shares [row [study $disturbed] 100-200] 25 40
} -result {ok ok 65.0 65.0 0.00}

# ----------------------------------------------------------------------------
# Disturbance before the next edge
# ----------------------------------------------------------------------------

# The hold ends at the next step's first edge, 400 ps, not its last at
# 440 ps. 10 % is 10 mV at 124 ps and 90 % is 90 mV at 156 ps.
test settle-2.1 {margin beyond the disturbance: early t90 settles, full t90 holds} -body {
    shares [row [study $disturbed] 0-100] 24 32
} -result {ok ok 56.0 300.0 2.50}

# The cut falls at 395 ps and 393 ps, inside the bump.
test settle-2.2 {margin within the disturbance: early t90 reads its whole window} -body {
    list [row [study $disturbed -margin 5] 0-100] [row [study $disturbed -margin 7] 0-100]
} -result {{24.0 32.0 295.0 300.0 2.50} {24.0 32.0 293.0 300.0 2.50}}

# ----------------------------------------------------------------------------
# Step that never starts
# ----------------------------------------------------------------------------

# 10 mV stays 190 mV, 9.5 half-bands, from the final value.
test settle-3.1 {step short of 10 % prints never for delay and rise} -body {
    row [study $stalled] 0-200
} -result {never never 390.0 400.0 9.50}

# ----------------------------------------------------------------------------
# Major carry band
# ----------------------------------------------------------------------------

# The ±0.5 LSB band is 127.5 to 128.5 mV, entered at 450 ps, and 126.5 to
# 127.5 mV, entered at 756 ps. Both ends lie 0.3 mV, 0.6 half-bands, from
# the final value, outside the 10 % band of 0.1 mV.
test settle-4.1 {carries 127-128 and 128-127 use the 0.5 LSB band} -body {
    set table [study $carry]
    list [shares [row $table 127-128] 22 16] [shares [row $table 128-127] 28 16]
} -result {{ok ok 30.0 30.0 0.60} {ok ok 36.0 36.0 0.60}}

# The same waveforms on 63-64 and 64-63 never enter the 10 % band of
# 0.1 mV, so each t90 reads its hold of 280 ps, less 10 ps when cut.
test settle-4.2 {other one-LSB steps use the 10 % band} -body {
    set table [study $minor]
    list [shares [row $table 63-64] 22 16] [shares [row $table 64-63] 28 16]
} -result {{ok ok 270.0 280.0 3.00} {ok ok 270.0 280.0 3.00}}

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

test settle-5.1 {margin longer than a hold fails} -body {
    study $ramps -margin 450
} -result {1 {settle_study: margin of 450.0 ps leaves no window after the step 0-200}}

test settle-5.2 {negative margin fails with the usage} -body {
    study $ramps -margin -5
} -result $usage

test settle-5.3 {non-numeric margin fails with the usage} -body {
    lmap margin {abc 5ps NaN} {study $ramps -margin $margin}
} -result [list $usage $usage $usage]

test settle-5.4 {wrong argument count or option fails with the usage} -body {
    list [study] [study $ramps -margin] [study $ramps -margin 5 extra] [study $ramps -gap 5]
} -result [list $usage $usage $usage $usage]

# ----------------------------------------------------------------------------
# Bad run folders
# ----------------------------------------------------------------------------

test settle-6.1 {missing step.dat fails} -body {
    set folder [write_run no_step {{100 200}} {0 0  120 0  170 200} 300]
    file delete [file join $folder step.dat]
    study $folder
} -match glob -result {1 {settle_study: missing file */no_step/step.dat}}

test settle-6.2 {missing step_dc.dat fails} -body {
    set folder [write_run no_finals {{100 200}} {0 0  120 0  170 200} 300]
    file delete [file join $folder step_dc.dat]
    study $folder
} -match glob -result {1 {settle_study: missing file */no_finals/step_dc.dat}}

test settle-6.3 {final values without a code of the sequence fail} -body {
    study [write_run no_code {{100 200}} {0 0  120 0  170 200} 300 {0 255}]
} -result {1 {settle_study: no final value at code 200}}

test settle-6.5 {run without a code step fails} -body {
    study [write_run no_steps {} {0 0  300 0} 300]
} -match glob -result {1 {settle_study: no code step in */no_steps/step.dat}}

# Line 52 holds the sample at 50 ps.
test settle-6.4 {garbled line in step.dat fails} -body {
    set folder [write_run garbled {{100 200}} {0 0  120 0  170 200} 300]
    set path   [file join $folder step.dat]
    set channel [open $path r]
    set lines   [split [string trimright [read $channel] \n] \n]
    close $channel
    lset lines 51 [lreplace [lindex $lines 51] 1 1 0V]
    write_lines $path $lines
    study $folder
} -match glob -result {1 {settle_study: non-numeric value 0V at line 52 of */garbled/step.dat}}

file delete -force $scratch
cleanupTests
