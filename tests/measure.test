# ============================================================================
# measure.test    Tests of the DCA bench figures
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set here   [file dirname [file normalize [info script]]]
set script [file normalize [file join $here .. bench measure.tcl]]
source [file normalize [file join $here .. bench measure_lib.tcl]]
configure -tmpdir [file join $here cases]

set ln10 [expr {log(10.0)}]

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

proc within {actual expected relative} {
    if {abs($actual - $expected) <= $relative * abs($expected)} {
        return 1
    }
    return "$actual instead of $expected"
}

proc write_table {path names rows} {
    set channel [open $path w]
    puts $channel " [join [lmap name $names {format %-15s $name}] { }]"
    foreach row $rows {
        puts $channel " [join [lmap value $row {format %15.8e $value}] { }]"
    }
    close $channel
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc read_lines {path} {
    set channel [open $path r]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    return $lines
}

proc run_measure {args} {
    set errors [file join [temporaryDirectory] stderr.txt]
    if {[catch {exec [info nameofexecutable] $::script {*}$args 2> $errors} output options]} {
        set status [lindex [dict get $options -errorcode] 2]
        set output [lindex [split $output \n] 0]
    } else {
        set status 0
    }
    set message [string trim [join [read_lines $errors] \n]]
    file delete $errors
    return [list $status $output $message]
}

proc figures {output} {
    set result [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\S+) = (\S+)$} $line -> name value]} {
            dict set result $name $value
        }
    }
    return $result
}

# A failed run reads as its exit status and whether stderr holds one line
# that matches the pattern.
proc failure {pattern args} {
    lassign [run_measure {*}$args] status output message
    list $status [expr {[llength [split $message \n]] == 1}] [string match $pattern $message]
}

proc range {first last} {
    set values {}
    for {set k $first} {$k <= $last} {incr k} {
        lappend values $k
    }
    return $values
}

# Each entry of shifts moves its code and every code above it, in volts.
proc ramp {shifts} {
    lmap k [range 0 255] {
        set volts [expr {1e-3 * $k}]
        foreach {code shift} $shifts {
            if {$k >= $code} {
                set volts [expr {$volts + $shift}]
            }
        }
        set volts
    }
}

proc write_sweep {path volts {codes ""}} {
    if {$codes eq ""} {
        set codes [range 0 [expr {[llength $volts] - 1}]]
    }
    write_table $path {v-sweep vod} [lmap code $codes volts $volts {list $code $volts}]
}

# ----------------------------------------------------------------------------
# Synthetic carriers
# ----------------------------------------------------------------------------

# Time steps vary between 0.5 and 1.5 times the mean, as ngspice's do.
proc uneven_grid {stop step} {
    set times {}
    set t     0.0
    set index 0
    while {$t < $stop} {
        lappend times $t
        set t [expr {$t + $step * (0.5 + fmod($index * 0.618034, 1.0))}]
        incr index
    }
    lappend times $stop
}

proc sine {amplitude {phase 0.0} {offset 0.0} {stop 1e-9} {step 2e-12}} {
    set omega [expr {2 * acos(-1) * 4e9}]
    set time  [uneven_grid $stop $step]
    set vod   [lmap t $time {expr {$offset + $amplitude * sin($omega * $t + $phase)}}]
    return [list $time $vod]
}

proc write_sine {path args} {
    lassign [sine {*}$args] time vod
    write_table $path {time vod} [lmap t $time v $vod {list $t $v}]
}

proc amplitude {args} {
    lassign [sine {*}$args] time vod
    ::measure::fundamental $time $vod 4e9 sine
}

# ----------------------------------------------------------------------------
# Synthetic code steps
# ----------------------------------------------------------------------------

proc first_order {segment t} {
    lassign $segment start from to tau
    expr {$to + ($from - $to) * exp(-($t - $start) / $tau)}
}

proc vod_at {segments initial t} {
    set value $initial
    foreach segment $segments {
        if {[lindex $segment 0] > $t} {
            break
        }
        set value [first_order $segment $t]
    }
    return $value
}

# Bits ramp over 10 ps centred on their edge, so the 50 % point is exact.
proc bit_level {edges t} {
    set level 0.0
    foreach {at state} $edges {
        set share [expr {min(1.0, max(0.0, ($t - $at) / 10e-12 + 0.5))}]
        set level [expr {$level + ($state - $level) * $share}]
    }
    expr {1.2 * $level}
}

# Each event is {time code tau ?skews?}. The bits move from the previous
# code to this one at time, each bit late by its skew, and vod settles from
# the last bit edge on as a first-order step to the dc value of the code.
# The code is 0 at time zero and the time step is 1 ps.
proc step_waveforms {dc events stop} {
    set edges    [dict create]
    set segments {}
    set code     0
    foreach event $events {
        lassign $event at target tau skews
        set last $at
        for {set bit 0} {$bit < 8} {incr bit} {
            set state [expr {($target >> $bit) & 1}]
            if {$state == (($code >> $bit) & 1)} {
                continue
            }
            set edge $at
            if {[dict exists $skews $bit]} {
                set edge [expr {$at + [dict get $skews $bit]}]
            }
            dict lappend edges $bit $edge $state
            set last [expr {max($last, $edge)}]
        }
        set level [vod_at $segments [lindex $dc 0] $last]
        lappend segments [list $last $level [lindex $dc $target] $tau]
        set code $target
    }

    set time [lmap index [range 0 [expr {round($stop / 1e-12)}]] {expr {$index * 1e-12}}]
    set vod  [lmap t $time {vod_at $segments [lindex $dc 0] $t}]
    set vdd  [lrepeat [llength $time] 1.2]
    set bits [lmap bit [range 0 7] {
        set list [expr {[dict exists $edges $bit] ? [dict get $edges $bit] : {}}]
        lmap t $time {bit_level $list $t}
    }]
    return [dict create time $time vod $vod vdd $vdd bits $bits]
}

proc step_run {dc events stop {tau ""}} {
    set data  [step_waveforms $dc $events $stop]
    set time  [dict get $data time]
    set steps [::measure::find_steps $time [dict get $data vdd] [dict get $data bits]]
    ::measure::step_figures $time [dict get $data vod] $steps $dc $tau
}

proc step_rows {data} {
    lmap t [dict get $data time] v [dict get $data vod] s [dict get $data vdd] \
         index [range 0 [expr {[llength [dict get $data time]] - 1}]] {
        concat $t $v $s [lmap bit [dict get $data bits] {lindex $bit $index}]
    }
}

set step_names {time vod vdd d0 d1 d2 d3 d4 d5 d6 d7}

# The dc curve jumps by 2 mV at the major carry, so the carry changes by
# 3 mV and LSB = 257 mV / 255 = 1.00784 mV. The carry band is then
# 0.50392 mV and a first-order carry settles in tau * ln(3 / 0.50392),
# which is 1.784 tau against ln 10 = 2.303 tau for a 10 % band.
set carry_dc [ramp {128 2e-3}]
set carry_ln [expr {log(3.0 / (0.5 * 257.0 / 255.0))}]

set bench_events {
    {0.4e-9  43 20e-12}
    {0.9e-9 127 10e-12}
    {1.4e-9 128 40e-12}
    {1.9e-9 127 30e-12}
    {2.4e-9  43 15e-12}
}
set bench [step_waveforms $carry_dc $bench_events 2.9e-9]
set bench_rows [step_rows $bench]

set bench_dir [makeDirectory step_bench]
write_table [file join $bench_dir step.dat] $step_names $bench_rows
write_sweep [file join $bench_dir step_dc.dat] $carry_dc

proc bench_copy {name} {
    set dir [makeDirectory $name]
    file copy -force [file join $::bench_dir step.dat] [file join $::bench_dir step_dc.dat] $dir
    return $dir
}

# ----------------------------------------------------------------------------
# t90 of one step
# ----------------------------------------------------------------------------

# Steps from 0 V to 1 V at 100 ps on a 0.5 ps grid, held until 1 ns. The
# band is 0.9 V to 1.1 V.
set grid [lmap index [range 0 2000] {expr {$index * 0.5e-12}}]

proc settle_ps {shape} {
    set vod [lmap t $::grid {apply [list t $shape] $t}]
    set result [::measure::settle $::grid $vod 100e-12 1e-9 1.0 0.1]
    expr {1e12 * [dict get $result t90]}
}

test t90-1.1 {first-order step settles in tau ln 10} -body {
    within [settle_ps {
        expr {$t < 100e-12 ? 0.0 : 1 - exp(-($t - 100e-12) / 50e-12)}
    }] [expr {50 * $ln10}] 0.01
} -result 1

test t90-1.2 {resting 9.9 % short of the final value reads the entry} -body {
    # 0.901 * (1 - exp(-t / tau)) reaches 0.9 at t = tau ln 901.
    within [settle_ps {
        expr {$t < 100e-12 ? 0.0 : 0.901 * (1 - exp(-($t - 100e-12) / 50e-12))}
    }] [expr {50 * log(901.0)}] 0.01
} -result 1

test t90-1.3 {resting 10.1 % short of the final value reads the whole hold} -body {
    format %.3f [settle_ps {
        expr {$t < 100e-12 ? 0.0 : 0.899 * (1 - exp(-($t - 100e-12) / 50e-12))}
    }]
} -result 900.000

test t90-1.4 {glitch through the 90 % level before the edge does not count} -body {
    within [settle_ps {
        if {$t >= 50e-12 && $t < 90e-12} {
            return 0.95
        }
        expr {$t < 100e-12 ? 0.0 : 1 - exp(-($t - 100e-12) / 100e-12)}
    }] [expr {100 * $ln10}] 0.01
} -result 1

test t90-1.5 {step still outside the band at the next edge reads the whole hold} -body {
    format %.3f [settle_ps {
        expr {$t < 100e-12 ? 0.0 : 1 - exp(-($t - 100e-12) / 2e-9)}
    }]
} -result 900.000

test t90-1.6 {ringing step reads its last entry, not its first} -body {
    # Enters at 119 ps, leaves above 1.1 V at 132 ps, returns at 150 ps.
    set time {0 100e-12 120e-12 140e-12 160e-12 1e-9}
    set vod  {0 0       0.95    1.2     1.0     1.0}
    set result [::measure::settle $time $vod 100e-12 1e-9 1.0 0.1]
    format %.6f [expr {1e12 * [dict get $result t90]}]
} -result 50.000000

test t90-1.7 {step inside the band everywhere after the edge reads zero} -body {
    format %.3f [settle_ps {expr {$t < 100e-12 ? 0.0 : 0.95}}]
} -result 0.000

test t90-1.8 {peak ratio is the largest distance in half-widths} -body {
    set time {0 100e-12 120e-12 140e-12 160e-12 1e-9}
    set vod  {0.5 0.5   0.95    1.3     1.0     1.0}
    format %.6f [dict get [::measure::settle $time $vod 100e-12 1e-9 1.0 0.1] peak]
} -result 5.000000

# ----------------------------------------------------------------------------
# Steps of a code sequence
# ----------------------------------------------------------------------------

test step-1.1 {bench sequence gives each step its own t90} -body {
    set figures [step_run $carry_dc $bench_events 2.9e-9]
    list [within [dict get $figures t90_0_43_ps]   [expr {20 * $ln10}] 0.01] \
         [within [dict get $figures t90_43_127_ps] [expr {10 * $ln10}] 0.01] \
         [within [dict get $figures t90_127_43_ps] [expr {15 * $ln10}] 0.01] \
         [within [dict get $figures peak_ratio]    10.0                 0.001]
} -result {1 1 1 1}

test step-1.2 {carries use the 0.5 LSB band and stay out of t90_ps} -body {
    set figures [step_run $carry_dc $bench_events 2.9e-9]
    list [within [dict get $figures t90_ps]         [expr {20 * $ln10}]     0.01] \
         [within [dict get $figures carry_ps]       [expr {40 * $carry_ln}] 0.01] \
         [within [dict get $figures t90_127_128_ps] [expr {40 * $carry_ln}] 0.01] \
         [within [dict get $figures t90_128_127_ps] [expr {30 * $carry_ln}] 0.01]
} -result {1 1 1 1}

foreach {name order} {
    2.1 {10e-12 30e-12}
    2.2 {30e-12 10e-12}
} {
    test step-$name "worst of two steps with t90 in order $order" -body {
        lassign $order first second
        set events [list \
            [list 0.4e-9  43 $first] \
            [list 0.9e-9 200 $second] \
            {1.4e-9 127 10e-12} \
            {1.9e-9 128 10e-12}]
        within [dict get [step_run $carry_dc $events 2.4e-9] t90_ps] [expr {30 * $ln10}] 0.01
    } -result 1

    test step-$name.repeat "repeated step reports its worst, order $order" -body {
        lassign $order first second
        set events [list \
            [list 0.4e-9  43 $first] \
            {0.9e-9   0 10e-12} \
            [list 1.4e-9  43 $second] \
            {1.9e-9 127 10e-12} \
            {2.4e-9 128 10e-12}]
        within [dict get [step_run $carry_dc $events 2.9e-9] t90_0_43_ps] [expr {30 * $ln10}] 0.01
    } -result 1
}

set skew_events {
    {0.4e-9   3 20e-12 {1 60e-12}}
    {0.9e-9 127 10e-12}
    {1.4e-9 128 10e-12 {7 80e-12}}
}

test step-3.1 {skewed bit edges form one step timed at the last edge} -body {
    set data [step_waveforms $carry_dc $skew_events 1.9e-9]
    set steps [::measure::find_steps [dict get $data time] [dict get $data vdd] [dict get $data bits]]
    lmap step $steps {
        list [dict get $step from] [dict get $step to] \
             [format %.3f [expr {1e12 * [dict get $step edge]}]]
    }
} -result {{0 3 460.000} {3 127 900.000} {127 128 1480.000}}

test step-3.2 {t90 of a skewed step counts from the last bit edge} -body {
    set figures [step_run $carry_dc $skew_events 1.9e-9]
    list [within [dict get $figures t90_0_3_ps] [expr {20 * $ln10}] 0.01] \
         [dict exists $figures t90_0_1_ps] [dict exists $figures t90_127_0_ps]
} -result {1 0 0}

test step-3.3 {bit edges 150 ps apart make two steps} -body {
    set events {{0.4e-9 3 20e-12 {1 150e-12}} {0.9e-9 127 10e-12} {1.4e-9 128 10e-12}}
    set data [step_waveforms $carry_dc $events 1.9e-9]
    set steps [::measure::find_steps [dict get $data time] [dict get $data vdd] [dict get $data bits]]
    lmap step [lrange $steps 0 1] {list [dict get $step from] [dict get $step to]}
} -result {{0 1} {1 3}}

test step-3.4 {unsettled step holds until the first bit edge of the next} -body {
    # Code 43 to 127 raises bits 2, 4 and 6, and bit 6 comes 60 ps late.
    set events {
        {0.4e-9  43 2e-9}
        {0.9e-9 127 10e-12 {6 60e-12}}
        {1.4e-9 128 10e-12}
    }
    format %.3f [dict get [step_run $carry_dc $events 1.9e-9] t90_0_43_ps]
} -result 500.000

# First-order steps never pass their final value.
test step-3.9 {first-order steps read no overshoot} -body {
    set figures [step_run $carry_dc $bench_events 2.9e-9]
    lmap name {overshoot_0_43_pct overshoot_127_43_pct} {format %.6f [dict get $figures $name]}
} -result {0.000000 0.000000}

# A falling step from code 127 to 43 that dips 30 % of its step below the
# final value before it returns.
test step-3.10 {a dip below the final value reads as its share of the step} -body {
    set events {{0.4e-9 128 10e-12} {0.9e-9 127 10e-12} {1.4e-9 43 10e-12}}
    set data  [step_waveforms $carry_dc $events 1.9e-9]
    set time  [dict get $data time]
    set step  [expr {[lindex $carry_dc 127] - [lindex $carry_dc 43]}]
    set vod   [lmap t $time v [dict get $data vod] {
        expr {abs($t - 1.5e-9) < 2e-12 ? [lindex $carry_dc 43] - 0.3 * $step : $v}
    }]
    set steps [::measure::find_steps $time [dict get $data vdd] [dict get $data bits]]
    format %.3f [dict get [::measure::step_figures $time $vod $steps $carry_dc] overshoot_127_43_pct]
} -result 30.000

test step-3.11 {final values at a subset of codes in any order are read} -body {
    set path [makeFile " v-sweep vod\n 255 0.25\n 0 0.0\n 43 0.043\n" finals_subset.dat]
    set finals [::measure::read_finals $path]
    list [llength $finals] [lindex $finals 43] [lindex $finals 44]
} -result {256 0.043 {}}

test step-3.12 {a code given twice in the final values fails} -body {
    set path [makeFile " v-sweep vod\n 0 0.0\n 43 0.043\n 43 0.044\n 255 0.25\n" finals_twice.dat]
    ::measure::read_finals $path
} -returnCodes error -match glob -result {code 43 given twice*}

test step-3.13 {a step to a code without a final value fails} -body {
    set dc [lrepeat 256 ""]
    lset dc 0 0.0
    lset dc 255 0.255
    step_run $dc {{0.4e-9 43 20e-12}} 0.9e-9
} -returnCodes error -match glob -result {*}

test step-4.1 {settle_pct is 100 t90_ps / tau_min_ps} -body {
    set figures [step_run $carry_dc $bench_events 2.9e-9 250.0]
    list [expr {[dict get $figures settle_pct] == 100.0 * [dict get $figures t90_ps] / 250.0}] \
         [expr {[dict get $figures carry_pct] == 100.0 * [dict get $figures carry_ps] / 250.0}]
} -result {1 1}

test step-4.2 {sequence without a carry fails} -body {
    step_run $carry_dc {{0.4e-9 43 20e-12}} 0.9e-9
} -returnCodes error -result {no major-carry step}

# ----------------------------------------------------------------------------
# Step command line
# ----------------------------------------------------------------------------

test step-5.1 {command line prints the step figures} -body {
    lassign [run_measure step -dir $bench_dir] status output
    set figures [figures $output]
    list $status [dict keys $figures] \
         [within [dict get $figures t90_ps]   [expr {20 * $ln10}]     0.01] \
         [within [dict get $figures carry_ps] [expr {40 * $carry_ln}] 0.01]
} -result {0 {t90_ps carry_ps t90_0_43_ps t90_43_127_ps t90_127_128_ps t90_128_127_ps t90_127_43_ps overshoot_0_43_pct overshoot_43_127_pct overshoot_127_128_pct overshoot_128_127_pct overshoot_127_43_pct peak_ratio} 1 1}

test step-5.2 {tau file adds settle_pct and carry_pct} -body {
    set tau [makeFile "* envelope result\n.param tau_min_ps = 250\n.param tau_min_channel = 15\n" tau_good.spice]
    set printed [figures [lindex [run_measure step -dir $bench_dir -taumin $tau] 1]]
    set exact   [step_run $carry_dc $bench_events 2.9e-9 250.0]
    lmap name {settle_pct carry_pct} {
        expr {[dict get $printed $name] eq [::measure::format_value [dict get $exact $name]]}
    }
} -result {1 1}

test step-5.3 {a named tau file that is missing fails} -body {
    failure "*missing file*no_tau.txt*" step -dir $bench_dir -taumin [file join $bench_dir no_tau.txt]
} -result {1 1 1}

test step-5.4 {SIGNOFF_DIR is the default folder} -body {
    set ::env(SIGNOFF_DIR) $bench_dir
    lindex [run_measure step] 0
} -cleanup {
    unset ::env(SIGNOFF_DIR)
} -result 0

test step-6.1 {missing step.dat fails} -body {
    failure "*missing file*step.dat*" step -dir [makeDirectory step_empty]
} -result {1 1 1}

test step-6.2 {missing column d5 fails} -body {
    set dir [bench_copy step_no_d5]
    set names [lreplace $step_names 8 8]
    write_table [file join $dir step.dat] $names [lmap row $bench_rows {lreplace $row 8 8}]
    failure "*missing column d5*" step -dir $dir
} -result {1 1 1}

test step-6.3 {garbled line fails} -body {
    set dir [bench_copy step_garbled]
    set lines [read_lines [file join $dir step.dat]]
    set lines [linsert $lines 100 " 9.90000000e-11  1.0e-3 1.2 oops 0 0 0 0 0 0 0"]
    write_text [file join $dir step.dat] [join $lines \n]\n
    failure "*non-numeric value oops at line 101*" step -dir $dir
} -result {1 1 1}

test step-6.4 {tau file without tau_min_ps fails} -body {
    failure "*no readable tau_min_ps*" step -dir $bench_dir -taumin [makeFile ".param tau_max_ps = 400\n" tau_other.spice]
} -result {1 1 1}

test step-6.5 {tau file with a non-numeric tau_min_ps fails} -body {
    failure "*no readable tau_min_ps*" step -dir $bench_dir -taumin [makeFile ".param tau_min_ps = fast\n" tau_word.spice]
} -result {1 1 1}

test step-6.6 {garbled tau file fails} -body {
    failure "*unreadable line*" step -dir $bench_dir -taumin [makeFile ".param tau_min_ps 250\n" tau_garbled.spice]
} -result {1 1 1}

test step-6.7 {missing step_dc.dat fails} -body {
    set dir [bench_copy step_no_dc]
    file delete [file join $dir step_dc.dat]
    failure "*missing file*step_dc.dat*" step -dir $dir
} -result {1 1 1}

test step-6.8 {unknown option fails} -body {
    failure "*unknown option -freq*" step -dir $bench_dir -freq 4e9
} -result {1 1 1}

# ----------------------------------------------------------------------------
# Reading files
# ----------------------------------------------------------------------------

foreach {name text pattern} {
    1.1 ""                                         "empty file*"
    1.2 " time vod\n"                              "no data rows*"
    1.3 " time vod\n 0.0e+00 1.0\n 1.0e-12 nan\n"  "NaN at line 3*"
    1.4 " time vod\n 0.0e+00 1.0\n 1.0e-12\n"      "1 fields instead of 2 at line 3*"
    1.5 " time vod\n 0.0e+00 1.0\n 0x10 1.0\n"     "non-numeric value 0x10*"
    1.6 " time vod\n 0.0e+00 1.0\n 1.0e-12 1e999\n" "value 1e999 out of range*"
    1.7 " 0.0e+00 1.0\n 1.0e-12 1.0\n"             "no header line*"
    1.8 " time vod\n 0.0e+00 1.0\n"                "too few points*"
    1.9 " time vod\n 0.0e+00 1.0\n 2.0e-12 1.0\n 1.0e-12 1.0\n" "time not increasing at data row 3*"
    1.10 " time vod\n 0.0e+00 1.0\n 1.0e-12 1.0\n 1.0e-12 1.0\n" "time not increasing at data row 3*"
    1.11 " time v(a)\n 0.0e+00 1.0\n 1.0e-12 1.0\n" "missing column vod*"
    1.12 " time vod vod\n 0.0e+00 1.0 1.0\n"       "repeated column name*"
} {
    test read-$name "unreadable transient fails: $pattern" -body {
        ::measure::read_transient [makeFile $text read_$name.dat] vod
    } -returnCodes error -match glob -result $pattern
}

test read-2.1 {node voltage column answers to its node name} -body {
    set data [::measure::read_transient [makeFile " time v(d0)\n 0.0e+00 1.0\n 1.0e-12 0.5\n" read_2.1.dat] d0]
    dict get $data d0
} -result {1.0 0.5}

# ----------------------------------------------------------------------------
# DC linearity
# ----------------------------------------------------------------------------

proc dnl {volts name} {
    dict get [::measure::dnl_figures $volts] $name
}

test dnl-1.1 {perfect ramp gives zero DNL and INL} -body {
    list [format %.9f [dnl [ramp {}] dnl_lsb]] [format %.9f [dnl [ramp {}] inl_lsb]] \
         [format %.6f [dnl [ramp {}] lsb_mv]]
} -result {0.000000000 0.000000000 1.000000}

test dnl-1.2 {step error of 0.3 mV at code 100} -body {
    # LSB = 255.3 mV / 255 = 1.001176 mV, and code 100 steps 1.3 mV, so
    # DNL(100) = 1.3 / 1.001176 - 1 = 0.298472 LSB. INL peaks at code 100
    # with (100.3 - 100 * 1.001176) / 1.001176 = 0.182139 LSB.
    set figures [::measure::dnl_figures [ramp {100 0.3e-3}]]
    list [format %.6f [dict get $figures dnl_lsb]] [dict get $figures dnl_code] \
         [format %.6f [dict get $figures inl_lsb]]
} -result {0.298472 100 0.182139}

# A step e at code 50 on a 1 mV ramp gives DNL(50) = 254 e / (255 + e),
# so e = 255 d / (254 - d) mV gives DNL d.
foreach {name target above} {2.1 0.76 1 2.2 0.74 0} {
    test dnl-$name "DNL of $target reads as $target" -body {
        set shift [expr {1e-3 * 255 * $target / (254 - $target)}]
        set worst [dnl [ramp [list 50 $shift]] dnl_lsb]
        list [format %.9f $worst] [expr {$worst > 0.75}]
    } -result [list [format %.9f $target] $above]
}

foreach {name shifts code} {
    3.1 {40 0.3e-3 200 0.5e-3} 200
    3.2 {40 0.5e-3 200 0.3e-3} 40
} {
    test dnl-$name "worst of two step errors is at code $code" -body {
        set figures [::measure::dnl_figures [ramp $shifts]]
        list [format %.6f [dict get $figures dnl_lsb]] [dict get $figures dnl_code]
    } -result [list [format %.6f [expr {1.5 * 255 / 255.8 - 1}]] $code]
}

test dnl-4.1 {command line prints the dc linearity figures} -body {
    set dir [makeDirectory dnl_good]
    write_sweep [file join $dir dnl.dat] [ramp {100 0.3e-3}]
    lassign [run_measure dnl -dir $dir] status output
    list $status $output
} -result [list 0 "dnl_lsb = 0.298472\ninl_lsb = 0.182139\ndnl_code = 100\nlsb_mv = 1.00118"]

set codes_missing    [lreplace [range 0 255] 17 17]
set codes_repeated   [lreplace [range 0 255] 18 18 17]
set codes_reversed   [lreverse [range 0 255]]
foreach {name volts codes pattern} [list \
    5.1 [lrange [ramp {}] 0 254] $codes_missing  "*code 17 missing*" \
    5.2 [ramp {}]                $codes_repeated "*code 17 repeated or out of order*" \
    5.3 [lmap v [ramp {}] {expr {-$v}}] {}       "*LSB*is not positive*" \
    5.4 [ramp {}]                $codes_reversed "*code 0 missing or out of order*"    \
    5.5 [lrange [ramp {}] 0 254] [range 0 254]   "*code 255 missing*" \
] {
    test dnl-$name "bad sweep fails: $pattern" -body {
        set dir [makeDirectory dnl_$name]
        write_sweep [file join $dir dnl.dat] $volts $codes
        failure $pattern dnl -dir $dir
    } -result {1 1 1}
}

test dnl-5.6 {garbled sweep fails} -body {
    set dir [makeDirectory dnl_garbled]
    write_sweep [file join $dir dnl.dat] [ramp {}]
    set lines [read_lines [file join $dir dnl.dat]]
    write_text [file join $dir dnl.dat] [join [lreplace $lines 10 10 " 9.00000000e+00  9.0e-3 extra"] \n]\n
    failure "*3 fields instead of 2 at line 11*" dnl -dir $dir
} -result {1 1 1}

test dnl-5.7 {dead output fails} -body {
    ::measure::dnl_figures [lrepeat 256 0.0]
} -returnCodes error -match glob -result {LSB of the dc sweep is not positive*}

# ----------------------------------------------------------------------------
# Carrier amplitude
# ----------------------------------------------------------------------------

test fundamental-1.1 {sine of 200 mV reads 200 mV} -body {
    # Over two whole periods T, (2 / T) * integral of A sin(wt) exp(-jwt)
    # is -jA, so the magnitude is A = 0.2 V with no dependence on phase.
    within [amplitude 0.2] 0.2 0.001
} -result 1

test fundamental-1.2 {phase and dc offset leave the amplitude} -body {
    within [amplitude 0.2 0.7 0.05] 0.2 0.001
} -result 1

test fundamental-1.3 {twice the amplitude reads twice} -body {
    within [expr {[amplitude 0.4 1.1] / [amplitude 0.2 1.1]}] 2.0 0.001
} -result 1

test fundamental-1.4 {file shorter than two periods fails} -body {
    amplitude 0.2 0.0 0.0 0.4e-9
} -returnCodes error -match glob -result {*shorter than two carrier periods*}

test fundamental-1.5 {coarse time steps fail} -body {
    amplitude 0.2 0.0 0.0 1e-9 20e-12
} -returnCodes error -match glob -result {too few points*}

proc dnlrf_bench {name {skip ""}} {
    set dir [makeDirectory $name]
    foreach code $::measure::rf_codes {
        if {$code == $skip} {
            continue
        }
        set amplitude [expr {1e-3 * ($code + 0.2 + ($code == 64 ? 0.5 : 0.0))}]
        write_sine [file join $dir dnlrf_$code.dat] $amplitude
    }
    return $dir
}

test dnlrf-1.1 {code 64 half an LSB high reads DNL 0.5} -body {
    # A(c) = c + 0.2 mV with 0.5 mV more at code 64. LSB = (255.2 - 0.2) / 255
    # = 1 mV, and DNL(64) = (64.7 - 63.2) / 1 - 1 = 0.5. Code 65 is not
    # measured, so no step below code 64 sees the error.
    lassign [run_measure dnlrf -dir [dnlrf_bench dnlrf_good]] status output
    set figures [figures $output]
    list $status \
         [format %.4f [dict get $figures dnl_lsb]] [dict get $figures dnl_code] \
         [format %.4f [dict get $figures dnl_64]]  [expr {abs([dict get $figures dnl_128]) < 1e-4}] \
         [within [dict get $figures a0_mv] 0.2 0.001] [within [dict get $figures a255_mv] 255.2 0.001]
} -result {0 0.5000 64 0.5000 1 1 1}

test dnlrf-1.2 {every measured code has its line} -body {
    set amplitudes [dict create]
    foreach code $::measure::rf_codes {
        dict set amplitudes $code [expr {1e-3 * $code}]
    }
    lsearch -all -inline [dict keys [::measure::dnlrf_figures $amplitudes]] dnl_*
} -result {dnl_lsb dnl_code dnl_1 dnl_2 dnl_3 dnl_4 dnl_5 dnl_6 dnl_7 dnl_8 dnl_16 dnl_32 dnl_64 dnl_128 dnl_255}

test dnlrf-1.3 {missing code file fails} -body {
    failure "*missing file*dnlrf_31.dat*" dnlrf -dir [dnlrf_bench dnlrf_no_31 31]
} -result {1 1 1}

test leak-1.1 {3 mV against 300 mV is -40 dBc} -body {
    # 20 log10(3 / 300) = 20 * -2 = -40 dBc.
    set dir [makeDirectory leak_good]
    write_sine [file join $dir leak_0.dat]   3e-3 1.3 0.02
    write_sine [file join $dir leak_255.dat] 0.3
    lassign [run_measure leak -dir $dir] status output
    list $status [within [dict get [figures $output] carrier_dbc] -40.0 0.0005]
} -result {0 1}

test leak-1.2 {missing code-255 file fails} -body {
    set dir [makeDirectory leak_no_255]
    write_sine [file join $dir leak_0.dat] 3e-3
    failure "*missing file*leak_255.dat*" leak -dir $dir
} -result {1 1 1}

# ----------------------------------------------------------------------------
# Swing
# ----------------------------------------------------------------------------

proc swing_of {time vod} {
    ::measure::swing $time $vod 4e9 swing
}

test swing-1.1 {sine of 200 mV swings 400 mV} -body {
    within [swing_of {*}[sine 0.2 0.3 0.01 2e-9 1e-12]] 0.4 0.001
} -result 1

test swing-1.2 {peak before the last three periods is not counted} -body {
    lassign [sine 0.2 0.0 0.0 2e-9 1e-12] time vod
    set vod [lmap t $time v $vod {expr {abs($t - 0.5e-9) < 10e-12 ? 1.0 : $v}}]
    list [expr {[tcl::mathfunc::max {*}$vod] == 1.0}] [within [swing_of $time $vod] 0.4 0.001]
} -result {1 1}

test swing-1.3 {file shorter than the window fails} -body {
    swing_of {*}[sine 0.2 0.0 0.0 0.5e-9 1e-12]
} -returnCodes error -match glob -result {*shorter than three carrier periods*}

test swing-1.4 {command line prints vpp_mv} -body {
    set dir [makeDirectory swing_good]
    write_sine [file join $dir swing.dat] 0.2 0.0 0.0 2e-9 1e-12
    lassign [run_measure swing -dir $dir] status output
    list $status [within [dict get [figures $output] vpp_mv] 400.0 0.001]
} -result {0 1}

# ----------------------------------------------------------------------------
# Small-signal bandwidth
# ----------------------------------------------------------------------------

# Magnitude of a gain a0 with real poles at the given frequencies, on a
# grid of 40 points a decade from 10 MHz to 100 GHz.
proc pole_response {a0 poles} {
    set freq {}
    set gain {}
    for {set step 0} {$step <= 160} {incr step} {
        set f [expr {1e7 * 10 ** ($step / 40.0)}]
        set g $a0
        foreach pole $poles {
            set g [expr {$g / hypot(1.0, $f / $pole)}]
        }
        lappend freq $f
        lappend gain $g
    }
    list $freq $gain
}

proc write_ac {dir a0 poles} {
    lassign [pole_response $a0 $poles] freq gain
    write_table [file join $dir ac.dat] {frequency gain} [lmap f $freq g $gain {list $f $g}]
}

# One pole at 7 GHz: -3.01 dB at 7 GHz, so the 3 dB point lies 0.2 %
# below it; the grid's interpolation error is below 0.5 %.
test ac-1.1 {single pole reads its own frequency} -body {
    lassign [pole_response 0.8 {7e9}] freq gain
    set figures [::measure::ac_figures $freq $gain]
    list [within [dict get $figures bw_ghz] 7.0 0.01] \
         [within [dict get $figures gain_db] [expr {20 * log10(0.8 / hypot(1.0, 1e7 / 7e9))}] 1e-9]
} -result {1 1}

# Two equal poles at p: the 3 dB point is p times sqrt(sqrt(2) - 1), 0.6436 p.
test ac-1.2 {two equal poles read 0.644 of the pole} -body {
    lassign [pole_response 1.0 {10e9 10e9}] freq gain
    within [dict get [::measure::ac_figures $freq $gain] bw_ghz] 6.436 0.01
} -result 1

test ac-1.3 {a factor of two in the pole is seen} -body {
    lassign [pole_response 1.0 {5e9}] freq low
    lassign [pole_response 1.0 {10e9}] freq high
    list [within [dict get [::measure::ac_figures $freq $low] bw_ghz] 5.0 0.01] \
         [within [dict get [::measure::ac_figures $freq $high] bw_ghz] 10.0 0.01]
} -result {1 1}

test ac-1.4 {gain just inside 3 dB at the highest frequency fails} -body {
    set freq {1e7 1e11}
    set gain [list 1.0 [expr {10 ** (-2.99 / 20)}]]
    ::measure::ac_figures $freq $gain
} -returnCodes error -match glob -result {*within 3 dB*}

# The crossing sits 3/3.01 of the way up four decades: 97.3 GHz.
test ac-1.5 {gain just past 3 dB at the highest frequency is its edge} -body {
    set freq {1e7 1e11}
    set gain [list 1.0 [expr {10 ** (-3.01 / 20)}]]
    within [dict get [::measure::ac_figures $freq $gain] bw_ghz] [expr {1e-2 * 10 ** (4 * 3 / 3.01)}] 1e-9
} -result 1

test ac-1.6 {command line prints gain_db and bw_ghz} -body {
    set dir [makeDirectory ac_good]
    write_ac $dir 0.8 {7e9}
    lassign [run_measure ac -dir $dir] status output
    set figures [figures $output]
    list $status [dict keys $figures] [within [dict get $figures bw_ghz] 7.0 0.01]
} -result {0 {gain_db bw_ghz} 1}

test ac-2.1 {missing ac.dat fails} -body {
    failure "*missing file*ac.dat*" ac -dir [makeDirectory ac_empty]
} -result {1 1 1}

test ac-2.2 {garbled line fails} -body {
    set dir [makeDirectory ac_garbled]
    write_ac $dir 0.8 {7e9}
    set lines [read_lines [file join $dir ac.dat]]
    set lines [linsert $lines 20 " 2.0e9 gain"]
    write_text [file join $dir ac.dat] [join $lines \n]\n
    failure "*non-numeric value gain*" ac -dir $dir
} -result {1 1 1}

test ac-2.3 {frequencies out of order fail} -body {
    set dir [makeDirectory ac_order]
    write_table [file join $dir ac.dat] {frequency gain} {{1e7 1.0} {1e9 0.9} {1e8 0.5}}
    failure "*frequency not increasing*" ac -dir $dir
} -result {1 1 1}

test ac-2.4 {missing gain column fails} -body {
    set dir [makeDirectory ac_column]
    write_table [file join $dir ac.dat] {frequency vod} {{1e7 1.0} {1e9 0.5}}
    failure "*missing column gain*" ac -dir $dir
} -result {1 1 1}

# ----------------------------------------------------------------------------
# Start-up, power-down and wake-up
# ----------------------------------------------------------------------------

# Power-down from 1.0 to 1.2 us on a 1 ns grid to 3 us. The output rises
# with 100 ns after time zero and with 50 ns after the wake edge, so the
# 1 % band is reached after 100 ln 100 = 460.5 ns and 50 ln 100 = 230.3 ns.
# In power-down the supply current falls as 0.5 uA + 9.5 uA exp(-t / 20 ns),
# below 1 uA after 20 ln 19 = 58.9 ns, and NBIAS sags from 0.35 to 0.315 V.
proc wake_data {{pd_high 1}} {
    set data [dict create time {} vod {} vdd {} pd {} nbias {} idd {}]
    for {set step 0} {$step <= 3000} {incr step} {
        set t [expr {$step * 1e-9}]
        set down [expr {$pd_high && $t > 1.0e-6 && $t < 1.2e-6}]
        if {$t <= 1.0e-6} {
            set vod [expr {0.1 * (1 - exp(-$t / 100e-9))}]
            set idd 5e-3
            set nbias 0.35
        } elseif {$down} {
            set vod 0.0
            set idd [expr {0.5e-6 + 9.5e-6 * exp(-($t - 1.0e-6) / 20e-9)}]
            set nbias 0.315
        } else {
            set vod [expr {0.1 * (1 - exp(-($t - 1.2e-6) / 50e-9))}]
            set idd 5e-3
            set nbias 0.35
        }
        dict lappend data time $t
        dict lappend data vod $vod
        dict lappend data vdd 1.2
        dict lappend data pd [expr {$down ? 1.2 : 0.0}]
        dict lappend data nbias $nbias
        dict lappend data idd $idd
    }
    return $data
}

proc wake_run {data} {
    ::measure::wake_figures {*}[lmap name {time vod vdd pd nbias idd} {dict get $data $name}]
}

test wake-1.1 {start-up, entry, wake-up and droop of a known pulse} -body {
    set figures [wake_run [wake_data]]
    list [within [dict get $figures startup_ns] [expr {100 * log(100)}] 0.01] \
         [within [dict get $figures entry_ns_1] [expr {20 * log(19)}] 0.02] \
         [within [dict get $figures wake_ns_1] [expr {50 * log(100)}] 0.01] \
         [within [dict get $figures droop_pct_1] 10.0 1e-6]
} -result {1 1 1 1}

test wake-1.2 {run without a power-down pulse fails} -body {
    wake_run [wake_data 0]
} -returnCodes error -result {no power-down pulse}

test wake-1.3 {power-down that never ends fails} -body {
    set data [wake_data]
    dict set data pd [lmap t [dict get $data time] {expr {$t > 1.0e-6 ? 1.2 : 0.0}}]
    wake_run $data
} -returnCodes error -match glob -result {*never ends}

test wake-1.4 {missing wake.dat fails} -body {
    failure "*missing file*wake.dat*" wake -dir [makeDirectory wake_empty]
} -result {1 1 1}

# ----------------------------------------------------------------------------
# Study tables
# ----------------------------------------------------------------------------

test figures-1.1 {printed figures: numbers kept, garbled values and other lines left out} -body {
    set path [makeFile "dnl_lsb = 0.25\nidd_ma = 5.7mA\nnote: run 3\nsteps_code = 128\n" figures.txt]
    ::measure::read_figures $path
} -result {dnl_lsb 0.25 steps_code 128}

test figures-1.2 {missing figures file fails} -body {
    ::measure::read_figures [file join [temporaryDirectory] none.txt]
} -returnCodes error -match glob -result {missing file*none.txt}

# Hand values: mean 0.3, deviations -0.2, 0, +0.2, so the sample variance is
# 0.08 / 2 and the deviation 0.2.
test spread-1.1 {mean and sample deviation against a hand value, in both orders} -body {
    list [lmap x [::measure::spread {0.1 0.3 0.5}] {format %.6f $x}] \
        [lmap x [::measure::spread {0.5 0.3 0.1}] {format %.6f $x}]
} -result {{0.300000 0.200000} {0.300000 0.200000}}

test spread-1.2 {a single sample fails} -body {
    ::measure::spread {0.4}
} -returnCodes error -result {fewer than two samples}

cleanupTests
