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

    # Codes of the sampled DNL, each bit alone and each running sum
    variable carrier_codes   {0 1 2 3 4 7 8 15 16 31 32 63 64 127 128 255}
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

# Column names of a table, from its header line alone, as read_table reads
# them: lower case, with a node voltage written as v(name).
proc ::measure::read_names {path} {
    foreach line [split [read_text $path] \n] {
        if {[regexp {\S} $line]} {
            return [string tolower [regexp -all -inline {\S+} $line]]
        }
    }
    fail "empty file $path"
}

# Whether the names hold a column that ::measure::column finds by this name
proc ::measure::has_column {names name} {
    return [expr {$name in $names || "v($name)" in $names}]
}

# The sweep may step in a whole fraction of a code, taken from its first
# step, and only the whole codes 0 to 255 are returned.
proc ::measure::read_sweep {path} {
    set table [read_table $path]
    set codes [column $table v-sweep]
    set volts [column $table vod]
    if {[llength $codes] < 2} {
        fail "code 1 missing in $path"
    }
    if {abs([lindex $codes 0]) > 1e-6} {
        fail "code 0 missing or out of order in $path"
    }
    set step     [expr {[lindex $codes 1] - [lindex $codes 0]}]
    set per_code [expr {$step > 0 ? round(1.0 / $step) : 0}]
    if {$per_code < 1 || abs($per_code * $step - 1) > 1e-6} {
        fail "first step $step of $path is not a whole fraction of a code"
    }
    set last [expr {255 * $per_code}]

    set expected 0
    set whole    {}
    foreach code $codes volt $volts {
        set position [expr {$code * $per_code}]
        set rounded  [expr {round($position)}]
        if {abs($position - $rounded) > 1e-6 * $per_code} {
            fail "code [expr {double($code)}] is off the sweep's steps of 1/$per_code in $path"
        }
        if {$rounded < $expected} {
            fail "code [code_label $rounded $per_code] repeated or out of order in $path"
        }
        if {$rounded > $last} {
            fail "code [code_label $rounded $per_code] beyond 255 in $path"
        }
        if {$rounded > $expected} {
            fail "code [code_label $expected $per_code] missing or out of order in $path"
        }
        if {$rounded % $per_code == 0} {
            lappend whole $volt
        }
        incr expected
    }
    if {$expected <= $last} {
        fail "code [code_label $expected $per_code] missing in $path"
    }
    return $whole
}

proc ::measure::code_label {position per_code} {
    return [format %g [expr {double($position) / $per_code}]]
}

# A table that the deck writes as one row
proc ::measure::single_row {path} {
    set table [read_table $path]
    set rows  [llength [dict get $table rows]]
    if {$rows != 1} {
        fail "$rows rows instead of 1 in $path"
    }
    return $table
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
# waveform, so ngspice's uneven time steps need no resampling.  The phasor
# is {sine cosine} over the last two whole periods of the run.
proc ::measure::phasor {time values freq path} {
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
    return [list [expr {-$imag / $period}] [expr {$real / $period}]]
}

proc ::measure::fundamental {time values freq path} {
    lassign [phasor $time $values $freq $path] in_phase quadrature
    return [expr {hypot($in_phase, $quadrature)}]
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

# Settling time in ns into 1 % of the value at the end of the window
proc ::measure::settle_ns {time values start end} {
    set final [value_at $time $values $end]
    set band  [expr {0.01 * abs($final)}]
    return [expr {1e9 * [dict get [settle $time $values $start $end $final $band] t90]}]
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

# Half-width of a step's settling band: 0.5 LSB for the major carries,
# 10 % of the change for every other step.
proc ::measure::step_band {from to dc lsb} {
    variable carries
    foreach code [list $from $to] {
        if {[lindex $dc $code] eq ""} {
            fail "no final value at code $code"
        }
    }
    if {[list $from $to] in $carries} {
        return [expr {0.5 * $lsb}]
    }
    return [expr {0.1 * abs([lindex $dc $to] - [lindex $dc $from])}]
}

# Waveform, final values and steps of a step run
proc ::measure::read_step_run {dir} {
    variable bit_names
    set data  [read_transient [file join $dir step.dat] [list vod vdd {*}$bit_names]]
    set dc    [read_finals [file join $dir step_dc.dat]]
    set time  [dict get $data time]
    set bits  [lmap name $bit_names {dict get $data $name}]
    set steps [find_steps $time [dict get $data vdd] $bits]
    return [dict create time $time vod [dict get $data vod] dc $dc steps $steps]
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
        set half    [step_band $from $to $dc $lsb]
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

# ----------------------------------------------------------------------------
# Carrier's amplitude from each bit and its running sum
# ----------------------------------------------------------------------------
# The segments share only the loads, so each bit adds its own phasor, but
# the loads and the pair compress the sum by about 2 % at full code.  The
# running sums 2^j - 1 give that compression as a complex gain against the
# magnitude of the summed bits, relative to the gain at bit 0, and every
# code is code 0 plus the gain at its sum times the sum.  The 16 measured
# codes are reproduced exactly, and a gain linear in the magnitude at
# every code.

proc ::measure::complex_gain {knots magnitude} {
    set count [llength $knots]
    for {set i 1} {$i < $count - 1} {incr i} {
        if {$magnitude <= [lindex $knots $i 0]} {
            break
        }
    }
    lassign [lindex $knots [expr {$i - 1}]] m0 x0 y0
    lassign [lindex $knots $i] m1 x1 y1
    set t [expr {($magnitude - $m0) / ($m1 - $m0)}]
    return [list [expr {$x0 + $t * ($x1 - $x0)}] [expr {$y0 + $t * ($y1 - $y0)}]]
}

proc ::measure::complex_times {a b} {
    lassign $a ax ay
    lassign $b bx by
    return [list [expr {$ax * $bx - $ay * $by}] [expr {$ax * $by + $ay * $bx}]]
}

proc ::measure::complex_over {a b} {
    lassign $a ax ay
    lassign $b bx by
    set norm [expr {$bx * $bx + $by * $by}]
    if {!($norm > 0)} {
        fail "division by a zero phasor"
    }
    return [list [expr {($ax * $bx + $ay * $by) / $norm}] [expr {($ay * $bx - $ax * $by) / $norm}]]
}

proc ::measure::complex_size {a} {
    return [expr {hypot([lindex $a 0], [lindex $a 1])}]
}

proc ::measure::complex_minus {a b} {
    return [list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]]
}

# Returns the magnitudes of codes 0 to 255 and the gain at full code.
proc ::measure::carrier_model {phasors} {
    variable carrier_codes
    if {[llength $phasors] % 2} {
        fail "phasors are not CODE {SINE COSINE} pairs"
    }
    set measured [dict create]
    foreach {code phasor} $phasors {
        if {$code ni $carrier_codes} {
            fail "code $code is not one of [join $carrier_codes {, }]"
        }
        if {[dict exists $measured $code]} {
            fail "code $code measured twice"
        }
        if {[llength $phasor] != 2 || ![is_number [lindex $phasor 0]] || ![is_number [lindex $phasor 1]]} {
            fail "phasor of code $code is not two numbers"
        }
        dict set measured $code $phasor
    }
    foreach code $carrier_codes {
        if {![dict exists $measured $code]} {
            fail "no phasor for code $code"
        }
    }

    # bits and the gain curve, lowest bit first
    set base  [dict get $measured 0]
    set first [complex_minus [dict get $measured 1] $base]
    set shares [list $first]
    set total  $first
    set knots  [list {0.0 1.0 0.0} [list [complex_size $first] 1.0 0.0]]
    if {!([lindex $knots 1 0] > 0)} {
        fail "bit 0 adds no carrier"
    }
    # Each bit lies between the running sum below it and the one that it
    # completes, so its share and that sum's knot are solved together.
    set previous [complex_size $first]
    for {set j 1} {$j < 8} {incr j} {
        set alone [complex_minus [dict get $measured [expr {1 << $j}]] $base]
        set code  [expr {(2 << $j) - 1}]
        set sum   [complex_minus [dict get $measured $code] $base]
        if {!([complex_size $sum] > $previous)} {
            fail "the running sum at code $code does not grow"
        }
        set previous [complex_size $sum]
        set share $alone
        for {set pass 0} {$pass < 50} {incr pass} {
            set next [list [expr {[lindex $total 0] + [lindex $share 0]}] [expr {[lindex $total 1] + [lindex $share 1]}]]
            set knot [list [complex_size $next] {*}[complex_over $sum $next]]
            if {!([lindex $knot 0] > [lindex $knots end 0])} {
                fail "the summed bits do not grow at bit $j"
            }
            set share [complex_over $alone [complex_gain [list {*}$knots $knot] [complex_size $share]]]
        }
        lappend shares $share
        set total [list [expr {[lindex $total 0] + [lindex $share 0]}] [expr {[lindex $total 1] + [lindex $share 1]}]]
        lappend knots [list [complex_size $total] {*}[complex_over $sum $total]]
    }

    # every code
    set magnitudes {}
    for {set c 0} {$c <= 255} {incr c} {
        set x 0.0
        set y 0.0
        for {set k 0} {$k < 8} {incr k} {
            if {($c >> $k) & 1} {
                set x [expr {$x + [lindex $shares $k 0]}]
                set y [expr {$y + [lindex $shares $k 1]}]
            }
        }
        set gain [complex_gain $knots [expr {hypot($x, $y)}]]
        lassign [complex_times $gain [list $x $y]] x y
        lappend magnitudes [expr {hypot([lindex $base 0] + $x, [lindex $base 1] + $y)}]
    }

    lassign [lindex $knots end] - gain_x gain_y
    return [dict create magnitudes $magnitudes gain [list $gain_x $gain_y]]
}

proc ::measure::carrier_figures {phasors} {
    variable rf_codes
    variable rf_steps
    set model   [carrier_model $phasors]
    set volts   [dict get $model magnitudes]
    set figures [dnl_figures $volts]
    dict set figures compression_pct [expr {100 * (1 - [complex_size [dict get $model gain]])}]

    # the steps that the 4 GHz corner bench measures, for comparison
    set amplitudes [dict create]
    foreach c $rf_codes {
        dict set amplitudes $c [lindex $volts $c]
    }
    set steps [dnlrf_figures $amplitudes]
    foreach c $rf_steps {
        dict set figures dnl_$c [dict get $steps dnl_$c]
    }
    dict set figures steps_lsb  [dict get $steps dnl_lsb]
    dict set figures steps_code [dict get $steps dnl_code]
    return $figures
}

proc ::measure::read_carrier {dir freq} {
    variable carrier_codes
    set phasors {}
    foreach code $carrier_codes {
        set path [file join $dir carrier_$code.dat]
        set data [read_transient $path vod]
        lappend phasors $code [phasor [dict get $data time] [dict get $data vod] $freq $path]
    }
    return $phasors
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

# Start-up runs from time 0 to the first power-down, wake-up from each
# falling PD edge to the next rising one.  Both settle into 1 % of the
# output's value at 99 % of their window, which stays clear of the next
# edge, and so does the clamp node after each wake-up.  Entry takes until
# the supply current stays below 1 uA.  The power-down proper starts when
# PD comes within 0.1 % of the supply and ends at 99 % of its length or
# where PD leaves that band, whichever comes first, so a short pulse keeps
# its falling edge out.  The supply current is averaged over its first
# microsecond and over the rest, each where the power-down is long enough.
# NBIAS changes at entry by its value 50 ns after the PD edge and droops by
# its value at 99 % of the window, each against its value just before.  With
# more than one power-down, the wake-up after the longest is also given
# against the one after the shortest.
namespace eval ::measure {
    variable entry_settle_s 50e-9
    variable first_window_s 1e-6
}

proc ::measure::wake_figures {time vod vdd pd nbias idd vclamp} {
    variable entry_settle_s
    variable first_window_s
    lassign [logic_edges $time $vdd $pd] rising falling
    if {![llength $rising]} {
        fail "no power-down pulse"
    }
    set stop    [lindex $time end]
    set figures [dict create]

    # start-up
    set start [lindex $time 0]
    set end   [expr {$start + 0.99 * ([lindex $rising 0] - $start)}]
    dict set figures startup_ns [settle_ns $time $vod $start $end]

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
        if {$down - $up <= $entry_settle_s} {
            fail "power-down pulse $count is not longer than [expr {1e9 * $entry_settle_s}] ns"
        }

        # PD within 0.1 % of the supply
        set settled ""
        set leaving ""
        foreach t $time supply $vdd v $pd {
            if {$t > $up && $t < $down && $v >= 0.999 * $supply} {
                if {$settled eq ""} {
                    set settled $t
                }
                set leaving $t
            }
        }
        if {$settled eq ""} {
            fail "PD of pulse $count never comes within 0.1 % of the supply"
        }
        set last  [expr {min($up + 0.99 * ($down - $up), $leaving)}]
        set entry [settle $time $idd $up $last 0.0 1e-6]
        dict set figures entry_ns_$count [expr {1e9 * [dict get $entry t90]}]

        # power-down current
        set split [expr {$settled + $first_window_s}]
        if {$split <= $last} {
            dict set figures ipd_first_ua_$count \
                [expr {1e6 * [integral $time $idd $settled $split] / $first_window_s}]
            if {$last - $split >= $first_window_s} {
                dict set figures ipd_late_ua_$count \
                    [expr {1e6 * [integral $time $idd $split $last] / ($last - $split)}]
            }
        }

        # wake-up of the output and of the clamp node
        set end $stop
        foreach candidate $rising {
            if {$candidate > $down} {
                set end $candidate
                break
            }
        }
        set end [expr {$down + 0.99 * ($end - $down)}]
        dict set figures wake_ns_$count  [settle_ns $time $vod $down $end]
        dict set figures clamp_ns_$count [settle_ns $time $vclamp $down $end]

        # bias node
        set before [value_at $time $nbias [expr {$up - 0.01 * ($down - $up)}]]
        set at     [value_at $time $nbias [expr {$up + $entry_settle_s}]]
        set after  [value_at $time $nbias $last]
        dict set figures nbias_entry_pct_$count [expr {100.0 * ($before - $at) / $before}]
        dict set figures droop_pct_$count [expr {100.0 * ($before - $after) / $before}]
        lappend lengths [expr {$down - $up}] $count
    }

    # longest against shortest power-down
    if {$count > 1} {
        set order    [lsort -real -stride 2 -index 0 $lengths]
        set shortest [dict get $figures wake_ns_[lindex $order 1]]
        set longest  [dict get $figures wake_ns_[lindex $order end]]
        if {!($shortest > 0)} {
            fail "no wake-up time after the shortest power-down"
        }
        dict set figures wake_ratio [expr {$longest / $shortest}]
    }
    return $figures
}

# ----------------------------------------------------------------------------
# Start-up from a given state
# ----------------------------------------------------------------------------
# The output settles into 1 % of its operating point, which the deck finds
# first and writes to startup_op.dat; a run that ends outside that band has
# started into another state and fails.

proc ::measure::read_operating_point {path} {
    set table [single_row $path]
    set vod [lindex [column $table vod] 0]
    if {![is_number $vod] || $vod == 0} {
        fail "no output at the operating point in $path"
    }
    return $vod
}

proc ::measure::startup_figures {time vod target} {
    set band  [expr {0.01 * abs($target)}]
    set final [lindex $vod end]
    if {abs($final - $target) > $band} {
        fail [format "output ends %.2f %% from its operating point" \
            [expr {100.0 * ($final - $target) / abs($target)}]]
    }
    set start [lindex $time 0]
    set stop  [lindex $time end]
    return [dict create startup_ns [expr {1e9 * [dict get [settle $time $vod $start $stop $target $band] t90]}]]
}

# ----------------------------------------------------------------------------
# Small-signal bandwidth
# ----------------------------------------------------------------------------

# Frequency column of a sweep, at least two points and increasing
proc ::measure::frequencies {table path} {
    set freq [column $table frequency]
    if {[llength $freq] < 2} {
        fail "too few points in $path"
    }
    set previous 0
    set row 0
    foreach f $freq {
        incr row
        if {!($f > $previous)} {
            fail "frequency not increasing at data row $row of $path"
        }
        set previous $f
    }
    return $freq
}

proc ::measure::read_ac {path} {
    set table [read_table $path]
    set freq  [frequencies $table $path]
    set gain  [column $table gain]
    set row 0
    foreach g $gain {
        incr row
        if {$g < 0} {
            fail "negative magnitude at data row $row of $path"
        }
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
# Bias loop gain
# ----------------------------------------------------------------------------

proc ::measure::read_loop {path} {
    set table [read_table $path]
    set freq  [frequencies $table $path]
    set real  [column $table loop_re]
    set imag  [column $table loop_im]
    return [dict create frequency $freq real $real imag $imag]
}

# The loop gain is the return ratio, positive at low frequency for a loop
# that feeds back negatively.  Its phase is unwrapped from the lowest
# frequency; the first unity crossing and the first -3 dB point are
# interpolated in decibels against the logarithm of frequency.
proc ::measure::loop_figures {freq real imag} {
    set magnitude {}
    set phase     {}
    set previous  ""
    foreach x $real y $imag {
        set size [expr {hypot($x, $y)}]
        if {!($size > 0)} {
            fail "zero loop gain in the sweep"
        }
        set angle [expr {atan2($y, $x) * 180 / acos(-1)}]
        if {$previous ne ""} {
            while {$angle - $previous > 180} { set angle [expr {$angle - 360}] }
            while {$angle - $previous < -180} { set angle [expr {$angle + 360}] }
        }
        lappend magnitude [expr {20 * log10($size)}]
        lappend phase $angle
        set previous $angle
    }

    set dc_db [lindex $magnitude 0]
    if {!($dc_db > 0)} {
        fail "loop gain below 1 at the lowest frequency"
    }
    if {abs([lindex $phase 0]) > 45} {
        fail "loop gain not positive at the lowest frequency, phase [format %.1f [lindex $phase 0]] degrees"
    }

    set pole  ""
    set unity ""
    set f0 [lindex $freq 0]
    set m0 $dc_db
    set p0 [lindex $phase 0]
    foreach f [lrange $freq 1 end] m [lrange $magnitude 1 end] p [lrange $phase 1 end] {
        if {$pole eq "" && $m <= $dc_db - 3} {
            set share [expr {($m0 - ($dc_db - 3)) / ($m0 - $m)}]
            set pole  [expr {exp(log($f0) + $share * (log($f) - log($f0)))}]
        }
        if {$unity eq "" && $m <= 0} {
            set share  [expr {$m0 / ($m0 - $m)}]
            set unity  [expr {exp(log($f0) + $share * (log($f) - log($f0)))}]
            set margin [expr {180 + $p0 + $share * ($p - $p0)}]
        }
        if {$pole ne "" && $unity ne ""} {
            break
        }
        set f0 $f
        set m0 $m
        set p0 $p
    }
    if {$unity eq ""} {
        fail "loop gain stays above 1 up to the highest frequency"
    }
    if {$pole eq ""} {
        fail "loop gain stays within 3 dB up to the highest frequency"
    }
    return [dict create loop_gain_db $dc_db pole_khz [expr {$pole / 1e3}] \
        unity_mhz [expr {$unity / 1e6}] phase_margin_deg $margin]
}

# ----------------------------------------------------------------------------
# Envelope bursts
# ----------------------------------------------------------------------------
# The active current adds the charge that the code drivers push into the D
# pins to the supply current, so a gate moved from the stage's own drivers
# onto a pin stays in the figure.  Current out of a pin is not credited: it
# is the same gate charge draining to ground on the falling edge.

namespace eval ::measure {
    variable burst_columns {
        idd vdd vclamp vddh
        ipin0 ipin1 ipin2 ipin3 ipin4 ipin5 ipin6 ipin7
        d0 d1 d2 d3 d4 d5 d6 d7
    }
}

# The deck writes one row: start of the first pulse, pulse period and
# pulse count.
proc ::measure::read_window {path} {
    set table [single_row $path]
    set start  [lindex [column $table start]  0]
    set period [lindex [column $table period] 0]
    set pulses [lindex [column $table pulses] 0]
    if {!($start >= 0)} {
        fail "negative start $start in $path"
    }
    if {!($period > 0)} {
        fail "pulse period $period is not positive in $path"
    }
    if {$pulses != round($pulses) || $pulses < 1} {
        fail "pulse count $pulses is not a whole number of at least 1 in $path"
    }
    return [dict create start $start period $period pulses [expr {round($pulses)}]]
}

proc ::measure::integral {time values start stop} {
    set sum 0.0
    set points [window $time $values $start $stop]
    foreach {ta va} [lrange $points 0 end-2] {tb vb} [lrange $points 2 end] {
        set sum [expr {$sum + 0.5 * ($va + $vb) * ($tb - $ta)}]
    }
    return $sum
}

# Integral of max(0, v) over the piecewise-linear trace, with a segment
# that crosses zero cut at its crossing.
proc ::measure::positive_integral {time values start stop} {
    set sum 0.0
    set points [window $time $values $start $stop]
    foreach {ta va} [lrange $points 0 end-2] {tb vb} [lrange $points 2 end] {
        if {$va >= 0 && $vb >= 0} {
            set sum [expr {$sum + 0.5 * ($va + $vb) * ($tb - $ta)}]
        } elseif {$va > 0} {
            set sum [expr {$sum + 0.5 * $va * $va / ($va - $vb) * ($tb - $ta)}]
        } elseif {$vb > 0} {
            set sum [expr {$sum + 0.5 * $vb * $vb / ($vb - $va) * ($tb - $ta)}]
        }
    }
    return $sum
}

# The window runs from the start of the first pulse to the end of the
# last, which is also the end of the trace; each pulse ends with a sample
# at code 0.  The drift compares the clamp node at these two instants, so
# both readings follow a quiet stretch at code 0.
proc ::measure::burst_figures {data window path} {
    set time   [dict get $data time]
    set start  [dict get $window start]
    set period [dict get $window period]
    set stop   [expr {$start + [dict get $window pulses] * $period}]

    # window inside the trace
    set slack [expr {1e-6 * $period}]
    if {$start < [lindex $time 0] - $slack || $stop > [lindex $time end] + $slack} {
        set span [format "%.4f to %.4f ns" [expr {1e9 * $start}] [expr {1e9 * $stop}]]
        fail "burst window from $span lies outside the trace of $path"
    }
    set start    [expr {max($start, [lindex $time 0])}]
    set stop     [expr {min($stop, [lindex $time end])}]
    set duration [expr {$stop - $start}]

    # supply and pins
    set ivdd   [expr {[integral $time [dict get $data idd] $start $stop] / $duration}]
    set supply [expr {[integral $time [dict get $data vdd] $start $stop] / $duration}]
    if {!($supply > 0)} {
        fail "supply of $supply V in $path"
    }
    set ipins   0.0
    set charges {}
    for {set k 0} {$k < 8} {incr k} {
        set charge [positive_integral $time [dict get $data ipin$k] $start $stop]
        set ipins  [expr {$ipins + $charge / $duration}]
        lappend charges $charge
    }
    set figures [dict create \
        idd_ma   [expr {1e3 * ($ivdd + $ipins)}] \
        ivdd_ma  [expr {1e3 * $ivdd}] \
        ipins_ma [expr {1e3 * $ipins}]]

    # clamp node and switched supply
    set first [value_at $time [dict get $data vclamp] $start]
    set last  [value_at $time [dict get $data vclamp] $stop]
    dict set figures drift_mv [expr {1e3 * ($last - $first)}]
    set levels [lmap {t v} [window $time [dict get $data vddh] $start $stop] {set v}]
    dict set figures vddh_min_v [tcl::mathfunc::min {*}$levels]

    # pin capacitance
    for {set k 0} {$k < 8} {incr k} {
        lassign [logic_edges $time [dict get $data vdd] [dict get $data d$k]] rising
        set count 0
        foreach at $rising {
            if {$at >= $start && $at <= $stop} {
                incr count
            }
        }
        if {!$count} {
            fail "no rising edge of d$k in the burst window of $path"
        }
        dict set figures cpin${k}_ff [expr {1e15 * [lindex $charges $k] / ($count * $supply)}]
    }
    return $figures
}

# ----------------------------------------------------------------------------
# Signoff commands and study tables
# ----------------------------------------------------------------------------
# A bench that signoff runs as a command reads its run from these variables
# and the kit's .spiceinit, and builds its deck on signoff's header.

proc ::measure::signoff_run {} {
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_SEED PDK_ROOT} {
        if {![info exists ::env($name)]} {
            fail "$name is not set"
        }
    }
    set init [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
    foreach path [list $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST) $init] {
        if {![file isfile $path]} {
            fail "missing file $path"
        }
    }
    return [dict create dir $::env(SIGNOFF_DIR) sampled [expr {$::env(SIGNOFF_SEED) ne ""}] \
        header $::env(SIGNOFF_HEADER) netlist $::env(SIGNOFF_NETLIST) init $init]
}

# The header brings the corner's models, temperature, seed and supply, so
# the bench's own model sections and supply give way.
proc ::measure::signoff_deck {here lines header netlist} {
    set deck [list [lindex $lines 0] ".include $header" ".include $netlist"]
    foreach line [lrange $lines 1 end] {
        if {[regexp {^\.lib\s} $line] || [regexp {^\.param\s+vdd\s*=} $line]} {
            continue
        }
        if {[regexp {^\.include\s+(\S+)$} $line -> path]} {
            set line ".include [file normalize [file join $here $path]]"
        }
        lappend deck $line
    }
    return $deck
}

proc ::measure::write_spiceinit {init dir} {
    set channel [open $init r]
    set text [read $channel]
    close $channel
    set channel [open [file join $dir .spiceinit] w]
    puts -nonewline $channel $text
    puts $channel "set num_threads=1"
    close $channel
}

# Figures of a printed run, NAME = VALUE lines with a numeric value only
proc ::measure::read_figures {path} {
    set result [dict create]
    foreach line [split [read_text $path] \n] {
        if {[regexp {^([a-z0-9_]+) = (\S+)$} $line -> name value] && [is_number $value]} {
            dict set result $name $value
        }
    }
    return $result
}

# Mean and sample standard deviation
proc ::measure::spread {values} {
    set count [llength $values]
    if {$count < 2} {
        fail "fewer than two samples"
    }
    set mean [expr {[::tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [list $mean [expr {sqrt($sum / ($count - 1))}]]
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
    variable burst_columns
    set usage "usage: measure.tcl step|dnl|dnl_carrier|dnlrf|swing|leak|ac|loop|wake|startup|burst ?-dir DIR? ?options?"

    # options
    if {![llength $arguments]} {
        fail $usage
    }
    set arguments [lassign $arguments kind]
    switch -- $kind {
        step                 { set allowed {-dir -taumin} }
        dnl - ac - loop      { set allowed {-dir} }
        wake - startup       { set allowed {-dir} }
        burst                { set allowed {-dir} }
        dnl_carrier          { set allowed {-dir -freq} }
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
            set run [read_step_run $dir]
            set tau [read_tau [dict get $options -taumin]]
            return [step_figures [dict get $run time] [dict get $run vod] [dict get $run steps] \
                [dict get $run dc] $tau]
        }
        dnl {
            return [dnl_figures [read_sweep [file join $dir dnl.dat]]]
        }
        dnl_carrier {
            return [carrier_figures [read_carrier $dir $freq]]
        }
        wake {
            set columns {vod vdd pd nbias idd vclamp}
            set data [read_transient [file join $dir wake.dat] $columns]
            return [wake_figures {*}[lmap name [linsert $columns 0 time] {dict get $data $name}]]
        }
        startup {
            set target [read_operating_point [file join $dir startup_op.dat]]
            set data   [read_transient [file join $dir startup.dat] {vod}]
            return [startup_figures [dict get $data time] [dict get $data vod] $target]
        }
        burst {
            set path   [file join $dir burst.dat]
            set window [read_window [file join $dir burst_window.dat]]
            set data   [read_transient $path $burst_columns]
            return [burst_figures $data $window $path]
        }
        loop {
            set data [read_loop [file join $dir loop.dat]]
            return [loop_figures {*}[lmap name {frequency real imag} {dict get $data $name}]]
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
