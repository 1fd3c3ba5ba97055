# ============================================================================
# measure_lib.tcl    DCA bench figures from ngspice wrdata files
# ============================================================================

namespace eval ::measure {
    variable carrier_hz      4e9
    variable group_s         100e-12

    # Linear interpolation at 16 samples a period already loses about 1 %
    # of the carrier amplitude, so coarser files are refused.
    variable min_per_period  16

    variable rf_codes        {0 1 2 3 4 5 6 7 8 15 16 31 32 63 64 127 128 254 255}
    variable rf_steps        {1 2 3 4 5 6 7 8 16 32 64 128 255}
    variable carries         {{127 128} {128 127}}
    variable bit_names       {d0 d1 d2 d3 d4 d5 d6 d7}
    variable number          {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
}

# ----------------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------------

proc ::measure::fail {message} {
    return -code error -errorcode MEASURE $message
}

proc ::measure::is_number {text} {
    variable number
    return [regexp "^${number}\$" $text]
}

proc ::measure::read_text {path} {
    if {![file isfile $path]} {
        fail "missing file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc ::measure::describe_row {fields expected} {
    if {[llength $fields] != $expected} {
        return "[llength $fields] fields instead of $expected"
    }
    foreach field $fields {
        if {[string match -nocase *nan* $field]} {
            return "NaN"
        }
        if {![is_number $field]} {
            return "non-numeric value $field"
        }
    }
    return "unparsed line"
}

# Rows made only of digits, signs, points and exponents are parsed as Tcl
# lists, because one pattern match per row takes seconds on a long run.
proc ::measure::read_table {path} {
    set lines [split [read_text $path] \n]
    set first [lsearch -regexp $lines {\S}]
    if {$first < 0} {
        fail "empty file $path"
    }

    # header
    set names [string tolower [regexp -all -inline {\S+} [lindex $lines $first]]]
    if {[is_number [lindex $names 0]]} {
        fail "no header line in $path"
    }
    if {[llength [lsort -unique $names]] != [llength $names]} {
        fail "repeated column name in $path"
    }
    set count [llength $names]
    set body  [join [lrange $lines $first+1 end] \n]
    set clean [expr {![regexp {[^-+.0-9eE \t\r\n]} $body]}]
    set large [regexp {[eE][-+]?0*[0-9]{3}} $body]

    # data rows
    set rows {}
    set line_number [expr {$first + 1}]
    foreach line [lrange $lines $first+1 end] {
        incr line_number
        if {[string trim $line] eq ""} {
            continue
        }
        if {!$clean && [regexp {[^-+.0-9eE \t\r]} $line]} {
            set fields [regexp -all -inline {\S+} $line]
            fail "[describe_row $fields $count] at line $line_number of $path"
        }
        if {[llength $line] != $count} {
            fail "[llength $line] fields instead of $count at line $line_number of $path"
        }
        foreach field $line {
            if {![string is double -strict $field]} {
                fail "non-numeric value $field at line $line_number of $path"
            }
            if {$large && abs($field) > 1e300} {
                fail "value $field out of range at line $line_number of $path"
            }
        }
        lappend rows $line
    }

    if {![llength $rows]} {
        fail "no data rows in $path"
    }
    return [dict create path $path names $names rows $rows]
}

# A name also matches its node voltage, so d0 finds a column written as v(d0).
proc ::measure::column {table name} {
    set names [dict get $table names]
    set index [lsearch -exact $names $name]
    if {$index < 0} {
        set index [lsearch -exact $names "v($name)"]
    }
    if {$index < 0} {
        fail "missing column $name in [dict get $table path]"
    }
    return [lmap row [dict get $table rows] {lindex $row $index}]
}

proc ::measure::read_transient {path names} {
    set table [read_table $path]
    set time  [column $table time]
    set data  [dict create time $time]
    foreach name $names {
        dict set data $name [column $table $name]
    }

    if {[llength $time] < 2} {
        fail "too few points in $path"
    }
    set previous [lindex $time 0]
    set row 1
    foreach t [lrange $time 1 end] {
        incr row
        if {$t <= $previous} {
            fail "time not increasing at data row $row of $path"
        }
        set previous $t
    }
    return $data
}

proc ::measure::read_sweep {path} {
    set table [read_table $path]
    set codes [column $table v-sweep]
    set volts [column $table vod]

    set expected 0
    foreach code $codes {
        set rounded [expr {round($code)}]
        if {abs($code - $rounded) > 1e-6} {
            fail "code $code is not an integer in $path"
        }
        if {$rounded < $expected} {
            fail "code $rounded repeated or out of order in $path"
        }
        if {$rounded > 255} {
            fail "code $rounded beyond 255 in $path"
        }
        if {$rounded > $expected} {
            fail "code $expected missing or out of order in $path"
        }
        incr expected
    }
    if {$expected < 256} {
        fail "code $expected missing in $path"
    }
    return $volts
}

proc ::measure::read_tau {path} {
    if {$path eq ""} {
        return ""
    }
    if {![file isfile $path]} {
        fail "missing file $path"
    }

    # .param name = value lines of a SPICE include
    set tau ""
    foreach line [split [read_text $path] \n] {
        set line [string trim $line]
        if {$line eq "" || [string match {[*#]*} $line]} {
            continue
        }
        if {![regexp {^\.param\s+(\S+)\s*=\s*(\S+)$} $line -> name value]} {
            fail "unreadable line \"$line\" in $path"
        }
        if {$name eq "tau_min_ps"} {
            if {$tau ne ""} {
                fail "tau_min_ps given twice in $path"
            }
            set tau $value
        }
    }

    if {![is_number $tau] || !($tau > 0) || $tau > 1e300} {
        fail "no readable tau_min_ps in $path"
    }
    return [expr {double($tau)}]
}

# Final values of the step bench, at any codes in any order.  Returns 256
# entries, empty where a code was not given.
proc ::measure::read_finals {path} {
    set table  [read_table $path]
    set codes  [column $table v-sweep]
    set volts  [column $table vod]
    set finals [lrepeat 256 ""]
    foreach code $codes volt $volts {
        set rounded [expr {round($code)}]
        if {abs($code - $rounded) > 1e-6 || $rounded < 0 || $rounded > 255} {
            fail "code $code is not a code from 0 to 255 in $path"
        }
        if {[lindex $finals $rounded] ne ""} {
            fail "code $rounded given twice in $path"
        }
        lset finals $rounded $volt
    }
    return $finals
}

# ----------------------------------------------------------------------------
# Waveforms
# ----------------------------------------------------------------------------

proc ::measure::locate {time t} {
    set low  0
    set high [expr {[llength $time] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $time $middle] <= $t} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

proc ::measure::value_at {time values t} {
    set index [locate $time $t]
    lassign [lrange $time   $index $index+1] t0 t1
    lassign [lrange $values $index $index+1] v0 v1
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# Returns a flat list of time and value, with both ends interpolated.
proc ::measure::window {time values start stop} {
    set points [list $start [value_at $time $values $start]]
    set count  [llength $time]
    for {set index [expr {[locate $time $start] + 1}]} {$index < $count} {incr index} {
        set t [lindex $time $index]
        if {$t >= $stop} {
            break
        }
        if {$t > $start} {
            lappend points $t [lindex $values $index]
        }
    }
    lappend points $stop [value_at $time $values $stop]
    return $points
}

proc ::measure::span {time freq} {
    set period [expr {1.0 / $freq}]
    return [list $period [lindex $time 0] [lindex $time end] [expr {1e-6 * $period}]]
}

# The fundamental is integrated in closed form over the piecewise-linear
# waveform, so ngspice's uneven time steps need no resampling.
proc ::measure::fundamental {time values freq path} {
    variable min_per_period
    lassign [span $time $freq] period first last slack

    # last two whole periods
    set stop  [expr {min($last, floor($last / $period + 1e-6) * $period)}]
    set start [expr {$stop - 2 * $period}]
    if {$start < $first - $slack} {
        fail "$path is shorter than two carrier periods"
    }
    set start [expr {max($start, $first)}]
    set points [window $time $values $start $stop]
    if {[llength $points] / 2 < 2 * $min_per_period} {
        fail "too few points in the last two carrier periods of $path"
    }

    # Fourier coefficient
    set omega [expr {2 * acos(-1) * $freq}]
    set real  0.0
    set imag  0.0
    foreach {ta va} [lrange $points 0 end-2] {tb vb} [lrange $points 2 end] {
        set slope [expr {($vb - $va) / ($tb - $ta) / $omega**2}]
        set xa    [expr {$omega * ($ta - $start)}]
        set xb    [expr {$omega * ($tb - $start)}]
        set mean  [expr {($xa + $xb) / 2}]
        set chord [expr {sin(($xb - $xa) / 2)}]
        set real  [expr {$real - 2 * $slope * sin($mean) * $chord
                         + ($vb * sin($xb) - $va * sin($xa)) / $omega}]
        set imag  [expr {$imag - 2 * $slope * cos($mean) * $chord
                         + ($vb * cos($xb) - $va * cos($xa)) / $omega}]
    }
    return [expr {hypot($real, $imag) / $period}]
}

proc ::measure::swing {time values freq path} {
    variable min_per_period
    lassign [span $time $freq] period first last slack

    # last three periods
    set start [expr {$last - 3 * $period}]
    if {$start < $first - $slack} {
        fail "$path is shorter than three carrier periods"
    }
    set start [expr {max($start, $first)}]
    set points [window $time $values $start $last]
    if {[llength $points] / 2 < 3 * $min_per_period} {
        fail "too few points in the last three carrier periods of $path"
    }

    # peak to peak
    set levels [lmap {t v} $points {set v}]
    return [expr {[tcl::mathfunc::max {*}$levels] - [tcl::mathfunc::min {*}$levels]}]
}

# ----------------------------------------------------------------------------
# Code steps
# ----------------------------------------------------------------------------

proc ::measure::decode {vdd bits} {
    set codes  [lrepeat [llength $vdd] 0]
    set weight 1
    foreach bit $bits {
        set codes  [lmap code $codes v $bit supply $vdd {
            expr {$v > $supply / 2.0 ? $code + $weight : $code}
        }]
        set weight [expr {2 * $weight}]
    }
    return $codes
}

# Returns {time interval} pairs sorted by time, where interval is the index
# of the sample before the 50 % crossing.
proc ::measure::bit_edges {time vdd bits} {
    set edges {}
    foreach bit $bits {
        set index -1
        foreach t $time v $bit supply $vdd {
            set level [expr {$v - $supply / 2.0}]
            if {$index >= 0 && ($level > 0) != ($previous > 0)} {
                set at [expr {$before + $previous / ($previous - $level) * ($t - $before)}]
                lappend edges [list $at $index]
            }
            set previous $level
            set before   $t
            incr index
        }
    }
    return [lsort -real -index 0 $edges]
}

proc ::measure::find_steps {time vdd bits} {
    variable group_s
    set codes [decode $vdd $bits]

    # group bit edges
    set groups {}
    set group  {}
    foreach edge [bit_edges $time $vdd $bits] {
        if {[llength $group] && [lindex $edge 0] - [lindex $group end 0] >= $group_s} {
            lappend groups $group
            set group {}
        }
        lappend group $edge
    }
    if {[llength $group]} {
        lappend groups $group
    }

    # steps
    set steps {}
    foreach group $groups {
        set intervals [lsort -integer [lmap edge $group {lindex $edge 1}]]
        set from  [lindex $codes [lindex $intervals 0]]
        set to    [lindex $codes [expr {[lindex $intervals end] + 1}]]
        set first [lindex $group 0 0]
        set edge  [lindex $group end 0]
        if {$from == $to} {
            set at [format %.1f [expr {$first * 1e12}]]
            fail "bits leave and return to code $from at $at ps"
        }
        lappend steps [dict create from $from to $to first $first edge $edge]
    }

    # holds
    set result {}
    foreach step $steps next [lrange $steps 1 end] {
        if {$next eq ""} {
            dict set step hold [lindex $time end]
        } else {
            dict set step hold [dict get $next first]
        }
        lappend result $step
    }
    return $result
}

# Returns t90 in seconds and the peak distance from the final value in
# half-widths of the band. The band edge itself counts as inside.
proc ::measure::settle {time vod edge hold final half} {
    if {!($half > 0)} {
        fail "band of zero width"
    }
    set points [window $time $vod $edge $hold]
    set count  [expr {[llength $points] / 2}]

    # last sample outside
    set last  -1
    set peak  0.0
    set index 0
    foreach {t v} $points {
        set distance [expr {abs($v - $final)}]
        if {$distance > $half} {
            set last $index
        }
        set peak [expr {max($peak, $distance)}]
        incr index
    }

    # return into the band
    if {$last < 0} {
        set t90 0.0
    } elseif {$last == $count - 1} {
        set t90 [expr {$hold - $edge}]
    } else {
        set at [expr {2 * $last}]
        lassign [lrange $points $at $at+3] ta va tb vb
        set level [expr {$va > $final ? $final + $half : $final - $half}]
        set t90   [expr {$ta + ($level - $va) / ($vb - $va) * ($tb - $ta) - $edge}]
    }
    return [dict create t90 $t90 peak [expr {$peak / $half}]]
}

proc ::measure::lsb_of {volts what} {
    if {[llength $volts] != 256} {
        fail "$what holds [llength $volts] codes instead of 256"
    }
    foreach code {0 255} {
        if {[lindex $volts $code] eq ""} {
            fail "$what has no value at code $code"
        }
    }
    set lsb [expr {([lindex $volts 255] - [lindex $volts 0]) / 255.0}]
    if {!($lsb > 0)} {
        fail "LSB of $what is not positive ($lsb V)"
    }
    return $lsb
}

proc ::measure::step_figures {time vod steps dc {tau ""}} {
    variable carries
    set lsb [lsb_of $dc "the final values"]
    if {![llength $steps]} {
        fail "no code step found"
    }

    # each step
    set worst     [dict create]
    set overshoot [dict create]
    set normal    {}
    set carry  {}
    set peaks  {}
    foreach step $steps {
        set from    [dict get $step from]
        set to      [dict get $step to]
        set initial [lindex $dc $from]
        set final   [lindex $dc $to]
        foreach code [list $from $to] {
            if {[lindex $dc $code] eq ""} {
                fail "no final value at code $code"
            }
        }
        if {[list $from $to] in $carries} {
            set half [expr {0.5 * $lsb}]
        } else {
            set half [expr {0.1 * abs($final - $initial)}]
        }
        if {!($half > 0)} {
            fail "no dc change from code $from to code $to"
        }

        set result [settle $time $vod [dict get $step edge] [dict get $step hold] $final $half]
        set ps     [expr {1e12 * [dict get $result t90]}]
        set name   t90_${from}_${to}_ps
        if {![dict exists $worst $name] || $ps > [dict get $worst $name]} {
            dict set worst $name $ps
        }

        # overshoot beyond the final value, as a share of the step
        set sense [expr {$final > $initial ? 1.0 : -1.0}]
        set beyond 0.0
        foreach {t v} [window $time $vod [dict get $step edge] [dict get $step hold]] {
            set beyond [expr {max($beyond, $sense * ($v - $final))}]
        }
        set pct  [expr {100.0 * $beyond / abs($final - $initial)}]
        set name overshoot_${from}_${to}_pct
        if {![dict exists $overshoot $name] || $pct > [dict get $overshoot $name]} {
            dict set overshoot $name $pct
        }
        if {[list $from $to] in $carries} {
            lappend carry $ps
        } else {
            lappend normal $ps
            lappend peaks [dict get $result peak]
        }
    }

    # worst cases
    if {![llength $normal]} {
        fail "no code step other than the major carries"
    }
    if {![llength $carry]} {
        fail "no major-carry step"
    }
    set figures [dict create \
        t90_ps   [tcl::mathfunc::max {*}$normal] \
        carry_ps [tcl::mathfunc::max {*}$carry]]
    set figures [dict merge $figures $worst $overshoot]
    dict set figures peak_ratio [tcl::mathfunc::max {*}$peaks]
    if {$tau ne ""} {
        dict set figures settle_pct [expr {100.0 * [dict get $figures t90_ps] / $tau}]
        dict set figures carry_pct  [expr {100.0 * [dict get $figures carry_ps] / $tau}]
    }
    return $figures
}

# ----------------------------------------------------------------------------
# Linearity and leakage
# ----------------------------------------------------------------------------

proc ::measure::dnl_figures {volts} {
    set lsb   [lsb_of $volts "the dc sweep"]
    set first [lindex $volts 0]
    set dnl_worst 0.0
    set inl_worst 0.0
    set code      1
    for {set k 1} {$k <= 255} {incr k} {
        set dnl [expr {([lindex $volts $k] - [lindex $volts $k-1]) / $lsb - 1}]
        set inl [expr {([lindex $volts $k] - $first) / $lsb - $k}]
        if {abs($dnl) > $dnl_worst} {
            set dnl_worst [expr {abs($dnl)}]
            set code $k
        }
        set inl_worst [expr {max($inl_worst, abs($inl))}]
    }
    return [dict create \
        dnl_lsb  $dnl_worst \
        inl_lsb  $inl_worst \
        dnl_code $code \
        lsb_mv   [expr {1e3 * $lsb}]]
}

proc ::measure::dnlrf_figures {amplitudes} {
    variable rf_codes
    variable rf_steps
    foreach code $rf_codes {
        if {![dict exists $amplitudes $code]} {
            fail "no amplitude for code $code"
        }
    }

    set a0   [dict get $amplitudes 0]
    set a255 [dict get $amplitudes 255]
    set lsb  [expr {($a255 - $a0) / 255.0}]
    if {!($lsb > 0)} {
        fail "LSB of the carrier amplitude is not positive ($lsb V)"
    }

    set steps [dict create]
    set worst 0.0
    set code  [lindex $rf_steps 0]
    foreach c $rf_steps {
        set below [expr {$c - 1}]
        set dnl [expr {([dict get $amplitudes $c] - [dict get $amplitudes $below]) / $lsb - 1}]
        dict set steps dnl_$c $dnl
        if {abs($dnl) > $worst} {
            set worst [expr {abs($dnl)}]
            set code  $c
        }
    }

    set figures [dict create dnl_lsb $worst dnl_code $code]
    set figures [dict merge $figures $steps]
    dict set figures a0_mv   [expr {1e3 * $a0}]
    dict set figures a255_mv [expr {1e3 * $a255}]
    return $figures
}

proc ::measure::leak_figures {a0 a255} {
    if {!($a0 > 0) || !($a255 > 0)} {
        fail "zero carrier amplitude at code 0 or 255"
    }
    return [dict create carrier_dbc [expr {20 * log10($a0 / $a255)}]]
}

# ----------------------------------------------------------------------------
# Power-down and wake-up
# ----------------------------------------------------------------------------

# Crossings of a logic column at half the supply, as lists of rising and
# falling times.
proc ::measure::logic_edges {time vdd values} {
    set rising  {}
    set falling {}
    set previous ""
    foreach t $time supply $vdd v $values {
        set x [expr {$v - $supply / 2}]
        if {$previous ne "" && ($previous < 0) != ($x < 0)} {
            set at [expr {$previous_t + (0 - $previous) / ($x - $previous) * ($t - $previous_t)}]
            if {$x > $previous} {
                lappend rising $at
            } else {
                lappend falling $at
            }
        }
        set previous   $x
        set previous_t $t
    }
    return [list $rising $falling]
}

# Start-up runs from time 0 to the first power-down; wake-up from each
# falling PD edge to the next rising one.  Both settle into 1 % of the
# output's value at 99 % of their window, which stays clear of the next
# edge.  Entry ends when the supply current stays below 1 uA.  The droop of
# NBIAS compares its value just before power-down with the value at 99 % of
# the power-down window.
proc ::measure::wake_figures {time vod vdd pd nbias idd} {
    lassign [logic_edges $time $vdd $pd] rising falling
    if {![llength $rising]} {
        fail "no power-down pulse"
    }
    set stop    [lindex $time end]
    set figures [dict create]

    # start-up
    set start [lindex $time 0]
    set end   [expr {$start + 0.99 * ([lindex $rising 0] - $start)}]
    set final [value_at $time $vod $end]
    set band  [expr {0.01 * abs($final)}]
    dict set figures startup_ns [expr {1e9 * [dict get [settle $time $vod $start $end $final $band] t90]}]

    # entries and wake-ups
    set count 0
    foreach up $rising {
        incr count
        set down ""
        foreach candidate $falling {
            if {$candidate > $up} {
                set down $candidate
                break
            }
        }
        if {$down eq ""} {
            fail "power-down pulse $count never ends"
        }
        set last  [expr {$up + 0.99 * ($down - $up)}]
        set entry [settle $time $idd $up $last 0.0 1e-6]
        dict set figures entry_ns_$count [expr {1e9 * [dict get $entry t90]}]

        set end $stop
        foreach candidate $rising {
            if {$candidate > $down} {
                set end $candidate
                break
            }
        }
        set end   [expr {$down + 0.99 * ($end - $down)}]
        set final [value_at $time $vod $end]
        set band  [expr {0.01 * abs($final)}]
        dict set figures wake_ns_$count [expr {1e9 * [dict get [settle $time $vod $down $end $final $band] t90]}]

        set before [value_at $time $nbias [expr {$up - 0.01 * ($down - $up)}]]
        set after  [value_at $time $nbias $last]
        dict set figures droop_pct_$count [expr {100.0 * ($before - $after) / $before}]
    }
    return $figures
}

# ----------------------------------------------------------------------------
# Small-signal bandwidth
# ----------------------------------------------------------------------------

proc ::measure::read_ac {path} {
    set table [read_table $path]
    set freq  [column $table frequency]
    set gain  [column $table gain]
    if {[llength $freq] < 2} {
        fail "too few points in $path"
    }
    set previous 0
    set row 0
    foreach f $freq g $gain {
        incr row
        if {$f <= $previous} {
            fail "frequency not increasing at data row $row of $path"
        }
        if {$g < 0} {
            fail "negative magnitude at data row $row of $path"
        }
        set previous $f
    }
    return [dict create frequency $freq gain $gain]
}

# The reference is the gain at the lowest frequency; the crossing is
# interpolated linearly in decibels against the logarithm of frequency.
proc ::measure::ac_figures {freq gain} {
    set reference [lindex $gain 0]
    if {!($reference > 0)} {
        fail "no gain at the lowest frequency"
    }
    set reference_db [expr {20 * log10($reference)}]
    set target_db    [expr {$reference_db - 3}]

    set previous_f  [lindex $freq 0]
    set previous_db $reference_db
    foreach f [lrange $freq 1 end] g [lrange $gain 1 end] {
        set db [expr {$g > 0 ? 20 * log10($g) : -1e3}]
        if {$db <= $target_db} {
            set share [expr {($previous_db - $target_db) / ($previous_db - $db)}]
            set edge  [expr {exp(log($previous_f) + $share * (log($f) - log($previous_f)))}]
            return [dict create gain_db $reference_db bw_ghz [expr {$edge / 1e9}]]
        }
        set previous_f  $f
        set previous_db $db
    }
    fail "gain stays within 3 dB up to the highest frequency"
}

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

proc ::measure::default_dir {} {
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        return $::env(SIGNOFF_DIR)
    }
    return [pwd]
}

proc ::measure::file_amplitude {path freq} {
    set data [read_transient $path vod]
    return [fundamental [dict get $data time] [dict get $data vod] $freq $path]
}

proc ::measure::format_value {value} {
    if {[string is entier -strict $value]} {
        return $value
    }
    return [format %.6g [expr {$value + 0.0}]]
}

proc ::measure::main {arguments} {
    variable carrier_hz
    variable rf_codes
    variable bit_names
    set usage "usage: measure.tcl step|dnl|dnlrf|swing|leak|ac|wake ?-dir DIR? ?options?"

    # options
    if {![llength $arguments]} {
        fail $usage
    }
    set arguments [lassign $arguments kind]
    switch -- $kind {
        step                 { set allowed {-dir -taumin} }
        dnl - ac - wake      { set allowed {-dir} }
        dnlrf - swing - leak { set allowed {-dir -freq} }
        default              { fail "unknown kind $kind, $usage" }
    }
    if {[llength $arguments] % 2} {
        fail "option [lindex $arguments end] needs a value"
    }
    set options [dict create -dir [default_dir] -taumin "" -freq $carrier_hz]
    foreach {option value} $arguments {
        if {$option ni $allowed} {
            fail "unknown option $option for $kind"
        }
        dict set options $option $value
    }
    set dir  [dict get $options -dir]
    set freq [dict get $options -freq]
    if {![is_number $freq] || !($freq > 0)} {
        fail "carrier frequency $freq is not a positive number"
    }

    # figures
    switch -- $kind {
        step {
            set data  [read_transient [file join $dir step.dat] [list vod vdd {*}$bit_names]]
            set dc    [read_finals [file join $dir step_dc.dat]]
            set tau   [read_tau [dict get $options -taumin]]
            set time  [dict get $data time]
            set bits  [lmap name $bit_names {dict get $data $name}]
            set steps [find_steps $time [dict get $data vdd] $bits]
            return [step_figures $time [dict get $data vod] $steps $dc $tau]
        }
        dnl {
            return [dnl_figures [read_sweep [file join $dir dnl.dat]]]
        }
        wake {
            set data [read_transient [file join $dir wake.dat] {vod vdd pd nbias idd}]
            return [wake_figures {*}[lmap name {time vod vdd pd nbias idd} {dict get $data $name}]]
        }
        ac {
            set data [read_ac [file join $dir ac.dat]]
            return [ac_figures [dict get $data frequency] [dict get $data gain]]
        }
        dnlrf {
            set amplitudes [dict create]
            foreach code $rf_codes {
                dict set amplitudes $code [file_amplitude [file join $dir dnlrf_$code.dat] $freq]
            }
            return [dnlrf_figures $amplitudes]
        }
        swing {
            set path [file join $dir swing.dat]
            set data [read_transient $path vod]
            set vpp  [swing [dict get $data time] [dict get $data vod] $freq $path]
            return [dict create vpp_mv [expr {1e3 * $vpp}]]
        }
        leak {
            return [leak_figures \
                [file_amplitude [file join $dir leak_0.dat]   $freq] \
                [file_amplitude [file join $dir leak_255.dat] $freq]]
        }
    }
}
