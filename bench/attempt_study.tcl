# ============================================================================
# attempt_study.tcl    Table of one attempt's figures at every corner
# ============================================================================

source [file join [file dirname [file normalize [info script]]] measure_lib.tcl]

proc fail {message} {
    puts stderr "attempt_study: $message"
    exit 1
}

proc figures {path} {
    if {[catch {::measure::read_figures $path} result]} {
        fail $result
    }
    return $result
}

proc spread {values} {
    if {[catch {::measure::spread $values} result]} {
        fail $result
    }
    return $result
}

proc figure {path name} {
    set data [figures $path]
    if {![dict exists $data $name]} {
        fail "no $name in $path"
    }
    return [dict get $data $name]
}

# Codes of one pulse, the last run of the header that bench/stimulus.tcl
# writes, such as "from the codes 0, then 16 times 43, 128, 0."
proc pulse_codes {path} {
    if {[catch {::measure::read_text $path} text]} {
        fail $text
    }
    if {![regexp -line {from the codes (.*)\.$} $text -> sequence]} {
        fail "no burst codes in $path"
    }
    set runs [split [string map {", then " \n} $sequence] \n]
    if {![regexp {^[0-9]+ times (.*)$} [lindex $runs end] -> pulse]} {
        fail "no repeated pulse in the burst codes of $path"
    }
    set codes {}
    foreach text [split $pulse ,] {
        set text [string trim $text]
        if {![regexp {^[0-9]{1,3}$} $text] || [scan $text %d] > 255} {
            fail "burst code \"$text\" is not a code from 0 to 255 in $path"
        }
        lappend codes [scan $text %d]
    }
    return $codes
}

# Each pulse starts from the last code of the one before.
proc unit_toggles {codes} {
    set count    0
    set previous [lindex $codes end]
    foreach code $codes {
        incr count [expr {$previous ^ $code}]
        set previous $code
    }
    return $count
}

# Toggles a second, one code a sample of tau_min
proc toggle_rate {burst taumin} {
    if {$taumin eq ""} {
        fail "no tau_min file given"
    }
    if {[catch {::measure::read_tau $taumin} tau]} {
        fail $tau
    }
    set codes [pulse_codes $burst]
    set rate  [expr {[unit_toggles $codes] / ([llength $codes] * $tau * 1e-12)}]
    if {!($rate > 0)} {
        fail "no unit toggles in the burst pulse of $burst"
    }
    return $rate
}

set usage "usage: tclsh bench/attempt_study.tcl FOLDER ?-taumin PATH? ?-burst PATH?"
if {[llength $argv] % 2 != 1} {
    fail $usage
}
set root    [file normalize [file join [file dirname [info script]] ..]]
set folder  [lindex $argv 0]
set options [dict create \
    -taumin [file join $root envelope tau_min.spice] \
    -burst  [file join $root bench stimulus burst.spice]]
foreach {option value} [lrange $argv 1 end] {
    if {$option ni {-taumin -burst}} {
        fail $usage
    }
    dict set options $option $value
}
set rate    [toggle_rate [dict get $options -burst] [dict get $options -taumin]]
set corners {tt ss ff ff_hot ss_cold ff_hot_low}

# ----------------------------------------------------------------------------
# Corner benches
# ----------------------------------------------------------------------------

set rows {
    step   t90_ps         "%8.1f"  "t90, ps"
    step   settle_pct     "%8.1f"  "t90, % of tau_min"
    step   worst          "%8s"    "slowest step"
    step   carry_ps       "%8.1f"  "carry t90, ps"
    burst  idd_ma         "%8.2f"  "burst current, mA"
    burst  ipins_ma       "%8.2f"  "of it into the pins, mA"
    burst  charge         "%8.2f"  "charge a unit toggle, fC"
    burst  drift_mv       "%8.1f"  "clamp drift, mV"
    burst  vddh_min_v     "%8.3f"  "lowest VDDH, V"
    swing  vpp_mv         "%8.1f"  "swing, mVpp"
    ac     bw_ghz         "%8.2f"  "bandwidth, GHz"
    supply idd_ma         "%8.2f"  "static current, mA"
    supply ipd_ua         "%8.3f"  "power-down current, uA"
    leak   carrier_dbc    "%8.1f"  "code-0 carrier, dBc"
    levels off_pair_ua    "%8.2f"  "off pairs at code 0, uA"
    levels pair_margin_mv "%8.1f"  "pair margin, mV"
    levels unit_margin_mv "%8.1f"  "unit margin, mV"
}

puts [format "%-26s%s" figure [join [lmap corner $corners {format %11s $corner}] ""]]
foreach {bench name pattern label} $rows {
    set row [format "%-26s" $label]
    foreach corner $corners {
        set path [file join $folder corners ${bench}_$corner.txt]
        set data [figures $path]
        if {$name eq "worst"} {
            set slowest ""
            set time    -1
            foreach {key value} $data {
                if {[regexp {^t90_([0-9]+)_([0-9]+)_ps$} $key -> from to]
                        && [list $from $to] ni {{127 128} {128 127}} && $value > $time} {
                    set slowest $from-$to
                    set time    $value
                }
            }
            if {$slowest eq ""} {
                fail "no step in $path"
            }
            set value $slowest
        } elseif {$name eq "charge"} {
            set static [figure [file join $folder corners supply_$corner.txt] idd_ma]
            set value  [expr {1e15 * ([figure $path idd_ma] - $static) * 1e-3 / $rate}]
        } else {
            set value [figure $path $name]
        }

        # A value wider than its column still keeps a space before it.
        append row [format " %10s" [format $pattern $value]]
    }
    puts $row
}

# every step, in the order of the sequence
set order {}
foreach {key value} [figures [file join $folder corners step_tt.txt]] {
    if {[regexp {^t90_([0-9]+)_([0-9]+)_ps$} $key]} {
        lappend order $key
    }
}
if {![llength $order]} {
    fail "no step in [file join $folder corners step_tt.txt]"
}
foreach key $order {
    regexp {^t90_([0-9]+)_([0-9]+)_ps$} $key -> from to
    set row [format "%-26s" "t90 $from-$to, ps"]
    foreach corner $corners {
        set data [figures [file join $folder corners step_$corner.txt]]
        if {![dict exists $data $key]} {
            fail "no $key at $corner"
        }
        append row [format "%11.1f" [dict get $data $key]]
    }
    puts $row
}

# ----------------------------------------------------------------------------
# Carrier DNL and its split
# ----------------------------------------------------------------------------
# Each group row keeps the mismatch of that group alone.

puts ""
puts [format "%-26s %8s %8s %10s %10s" "carrier DNL, LSB" mean sigma "mean+3s" "s(128)"]
foreach {prefix label} {all "tt, all devices" ff_hot "ff_hot, all devices"
                        all_but_units "tt, units alone" all_but_pair "tt, pair alone"
                        all_but_switches "tt, switches alone"} {
    set worst {}
    set carry {}
    foreach path [glob -nocomplain -directory [file join $folder dnl] ${prefix}_*.txt] {
        if {![regexp "/${prefix}_\[0-9\]+\\.txt$" $path]} {
            continue
        }
        set data [figures $path]
        foreach name {dnl_lsb dnl_128} {
            if {![dict exists $data $name]} {
                fail "no $name in $path"
            }
        }
        lappend worst [dict get $data dnl_lsb]
        lappend carry [dict get $data dnl_128]
    }
    lassign [spread $worst] mean sigma
    lassign [spread $carry] - deviation
    puts [format "%-26s %8.3f %8.3f %10.3f %10.3f" "$label ([llength $worst])" \
        $mean $sigma [expr {$mean + 3 * $sigma}] $deviation]
}
