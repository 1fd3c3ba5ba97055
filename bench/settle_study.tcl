# ============================================================================
# settle_study.tcl    Time shares of each code step in a step run
# ============================================================================

source [file join [file dirname [file normalize [info script]]] measure_lib.tcl]

proc fail {message} {
    puts stderr "settle_study: $message"
    exit 1
}

# First time after the edge at which the output has covered a share of the
# step, or the hold when it never does.
proc crossing {points initial final share} {
    set level [expr {$initial + $share * ($final - $initial)}]
    set sense [expr {$final > $initial ? 1.0 : -1.0}]
    set previous ""
    foreach {t v} $points {
        if {$sense * ($v - $level) >= 0} {
            if {$previous eq ""} {
                return $t
            }
            lassign $previous ta va
            return [expr {$ta + ($level - $va) / ($v - $va) * ($t - $ta)}]
        }
        set previous [list $t $v]
    }
    return ""
}

# The output's 10 % and 90 % points of a step, from its last bit edge to
# the end of its hold, with the window that they were read from.
proc rise_points {time vod step dc} {
    set initial [lindex $dc [dict get $step from]]
    set final   [lindex $dc [dict get $step to]]
    set points  [::measure::window $time $vod [dict get $step edge] [dict get $step hold]]
    set start   [crossing $points $initial $final 0.1]
    set end     [crossing $points $initial $final 0.9]
    return [list $points $start $end]
}

proc shares {run margin} {
    set time  [dict get $run time]
    set vod   [dict get $run vod]
    set dc    [dict get $run dc]
    set lsb   [::measure::lsb_of $dc "the final values"]

    set rows {}
    foreach step [dict get $run steps] {
        set from    [dict get $step from]
        set to      [dict get $step to]
        set edge    [dict get $step edge]
        set hold    [dict get $step hold]
        set half    [::measure::step_band $from $to $dc $lsb]
        set final   [lindex $dc $to]
        set cut [expr {$hold - $margin}]
        if {!($cut > $edge)} {
            fail "margin of [format %.1f [expr {$margin * 1e12}]] ps leaves no window after the step $from-$to"
        }

        # delay, rise and settling before the next edge
        lassign [rise_points $time $vod $step $dc] points start end
        set whole  [::measure::settle $time $vod $edge $hold $final $half]
        set early  [::measure::settle $time $vod $edge $cut $final $half]

        # disturbance in the cut-off end of the window
        set tail 0.0
        foreach {t v} $points {
            if {$t > $cut} {
                set tail [expr {max($tail, abs($v - $final) / $half)}]
            }
        }
        lappend rows [list $from-$to \
            [expr {$start eq "" ? "never" : 1e12 * ($start - $edge)}] \
            [expr {$start eq "" || $end eq "" ? "never" : 1e12 * ($end - $start)}] \
            [expr {1e12 * [dict get $early t90]}] \
            [expr {1e12 * [dict get $whole t90]}] \
            $tail]
    }
    return $rows
}

# ----------------------------------------------------------------------------
# Bit 7's driver
# ----------------------------------------------------------------------------
# A run of step_gates.sp holds bit 7's tail-switch gate gt7, its dump gate
# gd7 and its units' drain drain7.  The gate columns ask for the driver
# table; step_nodes.sp writes drain7 without them and gets the shares alone.

set driver_columns {gt7 gd7 drain7}
set gate_columns   {gt7 gd7}

# The gates' span opens this long before d7's 50 % point.
set gate_lead 50e-12

proc has_driver {path} {
    set names   [::measure::read_names $path]
    set present [lmap name $::driver_columns {
        expr {[::measure::has_column $names $name] ? $name : [continue]}
    }]
    set gates [lmap name $present {expr {$name in $::gate_columns ? $name : [continue]}}]
    if {![llength $gates]} {
        return 0
    }
    set missing [lmap name $::driver_columns {expr {$name in $present ? [continue] : $name}}]
    if {[llength $missing]} {
        fail "$path holds [join $present { and }] but not [join $missing { or }]; the bit-7 table needs gt7, gd7 and drain7"
    }
    return 1
}

# First time at which a flat list of time and value passes through zero,
# linearly interpolated, or empty when it never does.
proc first_zero {points} {
    set previous ""
    foreach {t v} $points {
        if {$previous ne "" && ($v > 0) != ($previous > 0)} {
            return [expr {$before + $previous / ($previous - $v) * ($t - $before)}]
        }
        set previous $v
        set before   $t
    }
    return ""
}

# First time at which a flat list of time and value leaves a level by more
# than a distance, interpolated to that distance, or empty when it never does.
proc first_departure {points level distance} {
    set previous ""
    foreach {t v} $points {
        if {abs($v - $level) > $distance} {
            if {$previous eq ""} {
                return $t
            }
            set target [expr {$v > $level ? $level + $distance : $level - $distance}]
            return [expr {$before + ($target - $previous) / ($v - $previous) * ($t - $before)}]
        }
        set previous $v
        set before   $t
    }
    return ""
}

# Largest distance of a flat list of time and value outside the range
# between its first and its last value
proc excursion {points} {
    set first [lindex $points 1]
    set last  [lindex $points end]
    set low   [expr {min($first, $last)}]
    set high  [expr {max($first, $last)}]
    set worst 0.0
    foreach {t v} $points {
        set worst [expr {max($worst, $v - $high, $low - $v)}]
    }
    return $worst
}

# Figures of one step that moves d7, whose 50 % point is at.  Times are in
# seconds and levels in volts; lead and ramp are empty when they never occur.
proc driver_step {run data step at} {
    set time  [dict get $run time]
    set vod   [dict get $run vod]
    set dc    [dict get $run dc]
    set from  [dict get $step from]
    set to    [dict get $step to]
    set hold  [dict get $step hold]
    set gt7   [dict get $data gt7]
    set gd7   [dict get $data gd7]
    set open  [expr {max($at - $::gate_lead, [lindex $time 0])}]

    # gate crossing
    set difference [lmap a $gt7 b $gd7 {expr {$a - $b}}]
    set cross [first_zero [::measure::window $time $difference $open $hold]]
    if {$cross eq ""} {
        fail "gt7 and gd7 never cross in the step $from-$to"
    }
    set level [::measure::value_at $time $gt7 $cross]

    # first gate to leave its level
    set distance [expr {0.1 * [::measure::value_at $time [dict get $data vdd] $open]}]
    set leaves {}
    foreach gate [list $gt7 $gd7] {
        set points [::measure::window $time $gate $open $hold]
        set leave  [first_departure $points [lindex $points 1] $distance]
        if {$leave ne ""} {
            lappend leaves $leave
        }
    }
    set lead [expr {[llength $leaves] ? [tcl::mathfunc::min {*}$leaves] - $at : ""}]

    # output
    lassign [rise_points $time $vod $step $dc] points start end
    set initial [lindex $dc $from]
    set final   [lindex $dc $to]
    set half    [::measure::step_band $from $to $dc [::measure::lsb_of $dc "the final values"]]
    if {!($half > 0)} {
        fail "no dc change in the step $from-$to"
    }
    set sense [expr {$final > $initial ? 1.0 : -1.0}]
    set beyond 0.0
    foreach {t v} $points {
        set beyond [expr {max($beyond, $sense * ($v - $final))}]
    }

    return [dict create name $from-$to rising [expr {($to & 128) != 0}] \
        gate  [expr {$cross - $at}] \
        cross $level \
        ramp  [expr {$start eq "" ? "" : $start - $cross}] \
        rise  [expr {$start eq "" || $end eq "" ? "" : $end - $start}] \
        lead  $lead \
        drain [excursion [::measure::window $time [dict get $data drain7] $at $hold]] \
        over  [expr {$beyond / $half}]]
}

proc driver {run path} {
    set data  [::measure::read_transient $path [list vdd d7 {*}$::driver_columns]]
    set time  [dict get $run time]
    set edges [lmap edge [::measure::bit_edges $time [dict get $data vdd] [list [dict get $data d7]]] {
        lindex $edge 0
    }]

    set rows {}
    foreach step [dict get $run steps] {
        set from [dict get $step from]
        set to   [dict get $step to]
        if {!(($from ^ $to) & 128)} {
            continue
        }
        set first [dict get $step first]
        set last  [dict get $step edge]
        set ats   [lmap at $edges {expr {$at >= $first && $at <= $last ? $at : [continue]}}]
        if {[llength $ats] != 1} {
            fail "d7 crosses half the supply [llength $ats] times in the step $from-$to"
        }
        lappend rows [driver_step $run $data $step [lindex $ats 0]]
    }
    if {![llength $rows]} {
        fail "no step of d7 in $path"
    }
    return $rows
}

# Least or greatest of a figure over the rows that a test accepts, as the
# value and the step, or empty.  The first of equal values wins.
proc extreme {rows key sense {test {1}}} {
    set best ""
    foreach row $rows {
        dict with row {}
        set value [dict get $row $key]
        if {$value eq "" || ![expr $test]} {
            continue
        }
        if {$best eq "" || $sense * $value > $sense * [lindex $best 0]} {
            set best [list $value $name]
        }
    }
    return $best
}

proc driver_summary {rows} {
    set lines {}
    foreach {label key sense test scale unit digits} {
        "least crossing, d7 rising"  cross -1 {$rising}  1    V     3
        "least crossing, d7 falling" cross -1 {!$rising} 1    V     3
        "greatest drain excursion"   drain  1 {1}        1e3  mV    1
        "greatest overshoot"         over   1 {1}        1    bands 2
        "least lead"                 lead  -1 {1}        1e12 ps    1
    } {
        set best [extreme $rows $key $sense $test]
        if {$best eq ""} {
            lappend lines [format "%-26s %12s" $label none]
        } else {
            lassign $best value name
            set text [format "%.*f %s" $digits [expr {$scale * $value}] $unit]
            lappend lines [format "%-26s %12s  (%s)" $label $text $name]
        }
    }
    return $lines
}

proc study {folder margin} {
    set run  [::measure::read_step_run $folder]
    set path [file join $folder step.dat]
    ::measure::lsb_of [dict get $run dc] "the final values"
    if {![llength [dict get $run steps]]} {
        fail "no code step in $path"
    }
    set rows [shares $run $margin]
    set drivers {}
    if {[has_driver $path]} {
        set drivers [driver $run $path]
    }
    return [list $rows $drivers]
}

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

set usage "usage: tclsh bench/settle_study.tcl FOLDER ?-margin PS?"
if {[llength $argv] ni {1 3}} {
    fail $usage
}
set folder [lindex $argv 0]
set margin 10e-12
if {[llength $argv] == 3} {
    if {[lindex $argv 1] ne "-margin" || ![::measure::is_number [lindex $argv 2]]
            || [lindex $argv 2] < 0} {
        fail $usage
    }
    set margin [expr {[lindex $argv 2] * 1e-12}]
}
if {[catch {study $folder $margin} result]} {
    fail [string map {\n { }} $result]
}
lassign $result rows drivers

puts [format "%-10s %10s %10s %14s %10s %12s" step "delay, ps" "rise, ps" "t90 early, ps" "t90, ps" "end, bands"]
foreach row $rows {
    lassign $row name delay rise early whole tail
    set delay [expr {$delay eq "never" ? $delay : [format %.1f $delay]}]
    set rise  [expr {$rise eq "never" ? $rise : [format %.1f $rise]}]
    puts [format "%-10s %10s %10s %14.1f %10.1f %12.2f" $name $delay $rise $early $whole $tail]
}

if {![llength $drivers]} {
    exit 0
}
proc ps {value} {
    expr {$value eq "" ? "never" : [format %.1f [expr {1e12 * $value}]]}
}
puts ""
puts [format "%-10s %10s %10s %10s %10s %10s %10s %12s" step "gate, ps" "cross, V" "ramp, ps" \
    "rise, ps" "lead, ps" "drain, mV" "over, bands"]
foreach row $drivers {
    dict with row {}
    puts [format "%-10s %10s %10.3f %10s %10s %10s %10.1f %12.2f" $name [ps $gate] $cross \
        [ps $ramp] [ps $rise] [ps $lead] [expr {1e3 * $drain}] $over]
}
puts ""
puts [join [driver_summary $drivers] \n]
