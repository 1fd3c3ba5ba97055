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

proc study {folder margin} {
    set run   [::measure::read_step_run $folder]
    set time  [dict get $run time]
    set vod   [dict get $run vod]
    set dc    [dict get $run dc]
    set steps [dict get $run steps]
    set lsb   [::measure::lsb_of $dc "the final values"]
    if {![llength $steps]} {
        fail "no code step in [file join $folder step.dat]"
    }

    set rows {}
    foreach step $steps {
        set from    [dict get $step from]
        set to      [dict get $step to]
        set edge    [dict get $step edge]
        set hold    [dict get $step hold]
        set half    [::measure::step_band $from $to $dc $lsb]
        set initial [lindex $dc $from]
        set final   [lindex $dc $to]
        set cut [expr {$hold - $margin}]
        if {!($cut > $edge)} {
            fail "margin of [format %.1f [expr {$margin * 1e12}]] ps leaves no window after the step $from-$to"
        }

        # delay, rise and settling before the next edge
        set points [::measure::window $time $vod $edge $hold]
        set start  [crossing $points $initial $final 0.1]
        set end    [crossing $points $initial $final 0.9]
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
if {[catch {study $folder $margin} rows]} {
    fail [string map {\n { }} $rows]
}

puts [format "%-10s %10s %10s %14s %10s %12s" step "delay, ps" "rise, ps" "t90 early, ps" "t90, ps" "end, bands"]
foreach row $rows {
    lassign $row name delay rise early whole tail
    set delay [expr {$delay eq "never" ? $delay : [format %.1f $delay]}]
    set rise  [expr {$rise eq "never" ? $rise : [format %.1f $rise]}]
    puts [format "%-10s %10s %10s %14.1f %10.1f %12.2f" $name $delay $rise $early $whole $tail]
}
