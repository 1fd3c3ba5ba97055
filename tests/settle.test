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
# The grid is 1 ps from 0 to stop. Extra columns follow d7, each a name and
# a flat list of time in ps and level in mV.
proc write_run {name events vod stop {codes ""} {extra {}}} {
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
    set lines [list [join [list time vod vdd d0 d1 d2 d3 d4 d5 d6 d7 {*}[dict keys $extra]]]]
    for {set t 0} {$t <= $stop} {incr t} {
        set row [list [format %.6e [expr {$t * 1e-12}]] \
            [format %.9g [expr {1e-3 * [piecewise $vod $t]}]] 1.2]
        foreach points $bits {
            lappend row [format %.6g [expr {1.2 * [piecewise $points $t]}]]
        }
        foreach points [dict values $extra] {
            lappend row [format %.9g [expr {1e-3 * [piecewise $points $t]}]]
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

# A run with bit 7's gates gt7 and gd7 and its units' drain drain7. Each
# step is {time code figures} in ps, and the figures of a step default to
# {lead 0 slow 0 drift 0 drain 0 over 0}.
#
# The output leaves its level 15 ps after the edge and reaches the final
# value plus over mV in the step's direction 40 ps later, then returns to
# the final value in another 40 ps; a negative over stops short and stays.
#
# In a step of d7 the gate that turns off (gd7 when d7 rises, gt7 when it
# falls) falls from 1200 to 0 mV in 10 ps from lead ps after d7's 50 %
# point, and the other rises from 0 to 1200 mV in 20 ps from slow ps after
# that. They cross (20 + slow) / 3 ps after the first gate starts, where gt7
# is at 400 - 40 slow mV, and the first gate has left its level by 120 mV,
# 10 % of VDD, 1 ps after it starts. A drift moves the second gate from 0
# to drift mV between 20 and 9 ps before d7's 50 % point.
#
# drain7 sits at 300 mV while d7 is low and at 280 mV while it is high. In
# a step of d7 it goes from 10 ps after the edge to drain mV outside that
# range at 30 ps, below it when d7 rises and above it when it falls, or
# inside it when drain is negative, and to its new level at 80 ps.
proc driver_run {name steps stop {columns {gt7 gd7 drain7}}} {
    set code   0
    set level  0
    set vod    {0 0}
    set gates  [dict create gt7 {0 0} gd7 {0 1200}]
    set drain  {0 300}
    set held   300
    set events {}
    foreach step $steps {
        lassign $step at to figures
        set figures [dict merge {lead 0 slow 0 drift 0 drain 0 over 0} $figures]
        lappend events [list $at $to]

        # output
        set sense [expr {$to > $code ? 1 : -1}]
        set peak  [expr {$to + $sense * [dict get $figures over]}]
        lappend vod [expr {$at + 15}] $level [expr {$at + 55}] $peak
        set level $peak
        if {[dict get $figures over] >= 0} {
            lappend vod [expr {$at + 95}] $to
            set level $to
        }

        # bit 7
        if {($code ^ $to) & 128} {
            set rising [expr {($to & 128) != 0}]
            set first  [expr {$rising ? "gd7" : "gt7"}]
            set second [expr {$rising ? "gt7" : "gd7"}]
            set start  [expr {$at + [dict get $figures lead]}]
            set begin  [expr {$start + [dict get $figures slow]}]
            set drift  [dict get $figures drift]
            dict lappend gates $first $start 1200 [expr {$start + 10}] 0
            if {$drift != 0} {
                dict lappend gates $second [expr {$at - 20}] 0 [expr {$at - 9}] $drift
            }
            dict lappend gates $second $begin $drift [expr {$begin + 20}] 1200

            set next    [expr {$rising ? 280 : 300}]
            set outside [dict get $figures drain]
            set extreme [expr {$rising ? min($held, $next) - $outside : max($held, $next) + $outside}]
            lappend drain [expr {$at + 10}] $held [expr {$at + 30}] $extreme [expr {$at + 80}] $next
            set held $next
        }
        set code $to
    }

    set extra [dict create]
    foreach column $columns {
        dict set extra $column [expr {$column eq "drain7" ? $drain : [dict get $gates $column]}]
    }
    write_run $name $events $vod $stop "" $extra
}

# Rows of the bit-7 table by step, and its summary lines
proc driver_table {output} {
    set rows [dict create]
    set inside 0
    foreach line [split $output \n] {
        if {[string match "step *gate, ps*" $line]} {
            set inside 1
        } elseif {$line eq ""} {
            set inside 0
        } elseif {$inside} {
            dict set rows [lindex $line 0] [lrange $line 1 end]
        }
    }
    return $rows
}

proc driver_summary {output} {
    lmap line [split $output \n] {
        expr {[regexp {^(least|greatest) } $line] ? $line : [continue]}
    }
}

# Fields of a bit-7 row against hand values: ok within the tolerance, the
# printed field otherwise. A hand value of "-" skips the field.
proc near {fields hands tolerances} {
    lmap field $fields hand $hands tolerance $tolerances {
        if {$hand eq "-"} {
            continue
        }
        expr {[string is double -strict $field] && abs($field - $hand) <= $tolerance ? "ok" : $field}
    }
}

# gate, cross, ramp, rise, lead, drain, over
set tolerances {0.1 0.001 0.1 0.1 0.1 0.1 0.01}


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

# ----------------------------------------------------------------------------
# Bit 7's driver
# ----------------------------------------------------------------------------

# d7 rises at 100 ps and falls at 500 ps; the step 0-43 at 900 ps leaves
# d7 alone. The band of both steps of d7 is 12.8 mV.
#
# 0-128: gd7 falls from 102 ps and gt7 rises from 104 ps; they cross
# 22 / 3 ps after 102 ps, at 109.333 ps, with gt7 at 320 mV, and gd7 has
# left 1200 mV by 120 mV at 103 ps. The output ramps from 0 at 115 ps to
# 134.4 mV at 155 ps, 3.36 mV/ps: 10 % (12.8 mV) at 118.810 ps, 90 %
# (115.2 mV) at 149.286 ps, 6.4 mV or 0.50 band beyond 128 mV. drain7 dips
# to 275 mV, 5 mV below the 280 to 300 mV between 100 and 500 ps.
#
# 128-0: gt7 falls from 493 ps and gd7 rises from 498 ps; they cross
# 25 / 3 ps after 493 ps, at 501.333 ps, with gt7 at 200 mV, and gt7 has
# left 1200 mV by 120 mV at 494 ps. The output ramps from 128 mV at 515 ps
# to -1.92 mV at 555 ps, 3.248 mV/ps: 10 % (115.2 mV) at 518.941 ps, 90 %
# (12.8 mV) at 550.468 ps, 1.92 mV or 0.15 band beyond 0. drain7 rises to
# 312 mV, 12 mV above the 280 to 300 mV between 500 and 900 ps.
set driver [driver_run driver {
    {100 128 {lead 2 slow 2 drain 5 over 6.4}}
    {500 0 {lead -7 slow 5 drain 12 over 1.92}}
    {900 43 {}}
} 1300]
set driver_output [study $driver]

test settle-7.1 {bit-7 steps: gate, crossing, ramp, rise, lead, drain and overshoot against the hand values} -body {
    set rows [driver_table $driver_output]
    list [near [dict get $rows 0-128] {9.333 0.320 9.476 30.476 3.0 5.0 0.50} $tolerances] \
         [near [dict get $rows 128-0] {1.333 0.200 17.608 31.527 -6.0 12.0 0.15} $tolerances]
} -result {{ok ok ok ok ok ok ok} {ok ok ok ok ok ok ok}}

test settle-7.2 {bit-7 table: one row for each step of d7 in sequence order} -body {
    dict keys [driver_table $driver_output]
} -result {0-128 128-0}

test settle-7.3 {bit-7 summary: least crossings by direction, greatest drain and overshoot, least lead} -body {
    driver_summary $driver_output
} -result {{least crossing, d7 rising       0.320 V  (0-128)}\
 {least crossing, d7 falling      0.200 V  (128-0)}\
 {greatest drain excursion        12.0 mV  (128-0)}\
 {greatest overshoot           0.50 bands  (0-128)}\
 {least lead                      -6.0 ps  (128-0)}}

# The first table is the one that the same run without the gate columns
# prints, and the rise of the bit-7 table repeats its rise.
test settle-7.4 {bit-7 run: the first table is unchanged} -body {
    set bare   [study [driver_run driver_bare {
        {100 128 {lead 2 slow 2 drain 5 over 6.4}}
        {500 0 {lead -7 slow 5 drain 12 over 1.92}}
        {900 43 {}}
    } 1300 {}]]
    set lines [split $driver_output \n]
    list [expr {[join [lrange $lines 0 [llength [split $bare \n]]-1] \n] eq $bare}] \
         [lindex $lines [llength [split $bare \n]]] \
         [lindex [row $bare 0-128] 1] [lindex [dict get [driver_table $driver_output] 0-128] 3]
} -result {1 {} 30.5 30.5}

# ----------------------------------------------------------------------------
# Bit 7's thresholds
# ----------------------------------------------------------------------------

# drain7 dips 0.4 mV below 280 mV in 0-128 and rises to 0.4 mV short of
# 300 mV in 128-0.
test settle-8.1 {drain just outside its range reads the distance, just inside reads 0} -body {
    set rows [driver_table [study [driver_run drain_edges {
        {100 128 {drain 0.4}} {500 0 {drain -0.4}}
    } 900]]]
    list [lindex [dict get $rows 0-128] 5] [lindex [dict get $rows 128-0] 5]
} -result {0.4 0.0}

# 0.3 mV beyond 128 mV is 0.023 band; 128-0 stops 0.3 mV short of 0.
test settle-8.2 {output just beyond the final value reads the overshoot, short of it reads 0} -body {
    set rows [driver_table [study [driver_run over_edges {
        {100 128 {over 0.3}} {500 0 {over -0.3}}
    } 900]]]
    list [near [dict get $rows 0-128] {- - - - - - 0.0234} $tolerances] [lindex [dict get $rows 128-0] 6]
} -result {ok 0.00}

# In 0-128 gt7 drifts by 122 mV from 80 to 91 ps and passes 120 mV at
# 80 + 11 * 120 / 122 = 90.820 ps. In 128-0 gd7 drifts by 118 mV from 480 to
# 491 ps, and gt7 leaves its level by 120 mV at 501 ps.
test settle-8.3 {gate leaving by just over 10 % before the midpoint leads, just under is not counted} -body {
    set rows [driver_table [study [driver_run lead_edges {
        {100 128 {slow 4 drift 122}} {500 0 {slow 4 drift 118}}
    } 900]]]
    list [near [dict get $rows 0-128] {- - - - -9.180 - -} $tolerances] \
         [near [dict get $rows 128-0] {- - - - 1.0 - -} $tolerances]
} -result {ok ok}

# The gates cross 49 ps before d7's 50 % point at 500 ps in the first run
# and 55 ps before it in the second.
test settle-8.4 {gates crossing just inside the span are timed, just outside it fail} -body {
    set gates {}
    foreach {name cross} {span_in 451 span_out 445} {
        set folder [write_run $name {{100 128} {500 0}} {0 0  115 0  155 128} 900 "" [list \
            gt7    [list 0 0  104 0  124 1200  [expr {$cross - 5}] 1200  [expr {$cross + 5}] 0] \
            gd7    [list 0 1200  100 1200  110 0  [expr {$cross - 5}] 0  [expr {$cross + 5}] 1200] \
            drain7 {0 300}]]
        set output [study $folder]
        lappend gates [expr {[string match {1 *} $output] ? $output : [lindex [dict get [driver_table $output] 128-0] 0]}]
    }
    set gates
} -result {-49.0 {1 {settle_study: gt7 and gd7 never cross in the step 128-0}}}

# ----------------------------------------------------------------------------
# Bit 7's summary in both orders
# ----------------------------------------------------------------------------

# Crossings of 280 mV (slow 3) and 360 mV (slow 1), drain excursions of 1
# to 4 mV, overshoots of 0.1 to 0.4 band (12.8 mV bands for 128, 25.5 mV
# for 255) and leads of -7 to -1 ps, in one order and then the other.
test settle-9.1 {summary picks the first step of a pair} -body {
    driver_summary [study [driver_run order_first {
        {100 128 {slow 3 drain 4 over 5.12 lead -8}}
        {500 0 {slow 1 drain 2 over 3.84 lead -2}}
        {900 255 {slow 1 drain 3 over 5.1 lead -4}}
        {1300 0 {slow 3 drain 1 over 2.55 lead -6}}
    } 1700]]
} -result {{least crossing, d7 rising       0.280 V  (0-128)}\
 {least crossing, d7 falling      0.280 V  (255-0)}\
 {greatest drain excursion         4.0 mV  (0-128)}\
 {greatest overshoot           0.40 bands  (0-128)}\
 {least lead                      -7.0 ps  (0-128)}}

test settle-9.2 {summary picks the second step of a pair} -body {
    driver_summary [study [driver_run order_second {
        {100 128 {slow 1 drain 1 over 1.28 lead -2}}
        {500 0 {slow 3 drain 2 over 2.56 lead -4}}
        {900 255 {slow 3 drain 3 over 7.65 lead -6}}
        {1300 0 {slow 1 drain 4 over 10.2 lead -8}}
    } 1700]]
} -result {{least crossing, d7 rising       0.280 V  (0-255)}\
 {least crossing, d7 falling      0.280 V  (128-0)}\
 {greatest drain excursion         4.0 mV  (255-0)}\
 {greatest overshoot           0.40 bands  (255-0)}\
 {least lead                      -7.0 ps  (255-0)}}

# ----------------------------------------------------------------------------
# Bit 7's columns
# ----------------------------------------------------------------------------

set bit7_steps {{100 128 {}} {500 0 {}}}

test settle-10.1 {gate columns without all three driver columns fail} -body {
    lmap columns {{gt7 gd7} {gt7 drain7} {gd7 drain7} gt7} {
        study [driver_run partial $bit7_steps 900 $columns]
    }
} -match glob -result {{1 {settle_study: */partial/step.dat holds gt7 and gd7 but not drain7; the bit-7 table needs gt7, gd7 and drain7}}\
 {1 {settle_study: */partial/step.dat holds gt7 and drain7 but not gd7; the bit-7 table needs gt7, gd7 and drain7}}\
 {1 {settle_study: */partial/step.dat holds gd7 and drain7 but not gt7; the bit-7 table needs gt7, gd7 and drain7}}\
 {1 {settle_study: */partial/step.dat holds gt7 but not gd7 or drain7; the bit-7 table needs gt7, gd7 and drain7}}}

# Line 52 holds the sample at 50 ps; gt7 is its twelfth field.
test settle-10.2 {garbled value in the gt7 column fails} -body {
    set folder [driver_run garbled_gate $bit7_steps 900]
    set path   [file join $folder step.dat]
    set channel [open $path r]
    set lines   [split [string trimright [read $channel] \n] \n]
    close $channel
    lset lines 51 [lreplace [lindex $lines 51] 11 11 1.2.0]
    write_lines $path $lines
    study $folder
} -match glob -result {1 {settle_study: non-numeric value 1.2.0 at line 52 of */garbled_gate/step.dat}}

# gt7 stays high and gd7 low after d7 rises, so 128-0 has no crossing.
test settle-10.3 {gates that never cross in a step of d7 fail with the step named} -body {
    study [write_run stuck {{100 128} {500 0}} {0 0  115 0  155 128  515 128  555 0} 900 "" {
        gt7 {0 0  104 0  124 1200}  gd7 {0 1200  100 1200  110 0}  drain7 {0 300}
    }]
} -result {1 {settle_study: gt7 and gd7 never cross in the step 128-0}}

test settle-10.4 {old-format run prints exactly the old table} -body {
    study $ramps
} -result {step        delay, ps   rise, ps  t90 early, ps    t90, ps   end, bands
0-200            25.0       40.0           65.0       65.0         0.00
200-40           19.0       32.0           51.0       51.0         0.00}

# step_nodes.sp writes drain7 and the dump gate as dump7, without gt7 and gd7.
test settle-10.5 {run with drain7 but no gate columns prints the old table alone} -body {
    expr {[study [write_run nodes {{100 200} {500 40}} {
        0 0  120 0  170 200  515 200  555 40
    } 900 "" {tail7 {0 900} dump7 {0 1200 500 0} drain7 {0 300 200 280}}]] eq [study $ramps]}
} -result 1

test settle-10.6 {gate columns in a run without a step of d7 fail} -body {
    study [driver_run no_bit7 {{100 43 {}} {500 0 {}}} 900]
} -match glob -result {1 {settle_study: no step of d7 in */no_bit7/step.dat}}

# d7 rises, falls and rises again within one 100 ps group of edges.
test settle-10.7 {d7 crossing more than once in one step fails} -body {
    study [write_run bounce {{100 128} {150 0} {180 128}} {0 0  200 0  240 128} 600 "" {
        gt7 {0 0  104 0  124 1200}  gd7 {0 1200  100 1200  110 0}  drain7 {0 300}
    }]
} -result {1 {settle_study: d7 crosses half the supply 3 times in the step 0-128}}

file delete -force $scratch
cleanupTests
