# ============================================================================
# power_study.tcl    Power-down, wake-up and bias-loop tables
# ============================================================================

source [file join [file dirname [file normalize [info script]]] measure_lib.tcl]

proc fail {message} {
    puts stderr "power_study: $message"
    exit 1
}

proc figure {folder run corner name} {
    set path [file join $folder ${run}_$corner.txt]
    if {[catch {::measure::read_figures $path} data]} {
        fail $data
    }
    if {![dict exists $data $name]} {
        fail "no $name in $path"
    }
    return [dict get $data $name]
}

proc row {label values format} {
    set cells [lmap value $values {format $format $value}]
    puts [format "%-38s%s" $label [join [lmap cell $cells {format %11s $cell}] ""]]
}

# Power-downs of the wake bench, in the order they come
set durations {100 ns  1 us  20 us}

if {[llength $argv] < 2} {
    fail "usage: tclsh bench/power_study.tcl FOLDER CORNER ?CORNER ...?"
}
set corners [lassign $argv folder]

# ----------------------------------------------------------------------------
# Wake bench
# ----------------------------------------------------------------------------

row "corner" $corners %s
row "start-up from zero, ns" [lmap c $corners {figure $folder wake $c startup_ns}] %.1f
foreach {value unit} $durations index {1 2 3} {
    row "wake-up after $value $unit, ns" [lmap c $corners {figure $folder wake $c wake_ns_$index}] %.1f
}
foreach {value unit} $durations index {1 2 3} {
    row "clamp node after $value $unit, ns" [lmap c $corners {figure $folder wake $c clamp_ns_$index}] %.1f
}
row "supply, first 1 us, uA" [lmap c $corners {figure $folder wake $c ipd_first_ua_3}] %.3f
row "supply, 1 to 20 us, uA" [lmap c $corners {figure $folder wake $c ipd_late_ua_3}] %.4f
foreach {value unit} $durations index {1 2 3} {
    row "NBIAS at entry ($value $unit), %" [lmap c $corners {figure $folder wake $c nbias_entry_pct_$index}] %.2f
}
row "NBIAS droop over 20 us, %" [lmap c $corners {figure $folder wake $c droop_pct_3}] %.2f
puts ""

# ----------------------------------------------------------------------------
# Bias loop and start-up
# ----------------------------------------------------------------------------

row "loop gain, dB" [lmap c $corners {figure $folder loop $c loop_gain_db}] %.1f
row "dominant pole, kHz" [lmap c $corners {figure $folder loop $c pole_khz}] %.1f
row "unity gain, MHz" [lmap c $corners {figure $folder loop $c unity_mhz}] %.2f
row "phase margin, degrees" [lmap c $corners {figure $folder loop $c phase_margin_deg}] %.1f
row "start-up from state 1, ns" [lmap c $corners {figure $folder startup_1 $c startup_ns}] %.1f
row "start-up from state 2, ns" [lmap c $corners {figure $folder startup_2 $c startup_ns}] %.1f
puts ""

# ----------------------------------------------------------------------------
# Probes
# ----------------------------------------------------------------------------

row "NBIAS at entry, header held on, %" [lmap c $corners {figure $folder wake_header_on $c nbias_entry_pct_1}] %.2f
row "wake-up after 20 us, MOS NI cap, ns" [lmap c $corners {figure $folder wake_mos_reference $c wake_ns_3}] %.1f
row "wake-up after 20 us, 1/1 switch, ns" [lmap c $corners {figure $folder wake_long_switch $c wake_ns_3}] %.1f
row "wake-up after 20 us, both, ns" [lmap c $corners {figure $folder wake_before $c wake_ns_3}] %.1f
puts ""

# ----------------------------------------------------------------------------
# Leakage of the held nodes
# ----------------------------------------------------------------------------

set held {tt ff_hot}
row "corner" $held %s
row "reference node, nA" [lmap c $held {figure $folder hold_leak $c reference_na}] %.2f
row "reference node, MOS NI cap, nA" [lmap c $held {figure $folder hold_leak_mos_reference $c reference_na}] %.2f
row "bias node, nA" [lmap c $held {figure $folder hold_leak $c bias_na}] %.2f
row "bias node, isolation switch, nA" [lmap c $held {figure $folder hold_leak $c bias_switch_na}] %.2f
row "bias node, its capacitor, nA" [lmap c $held {figure $folder hold_leak $c bias_capacitor_na}] %.2f
