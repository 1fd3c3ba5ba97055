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

proc line {label cells} {
    puts [format "%-38s%s" $label [join [lmap cell $cells {format %11s $cell}] ""]]
}

# One figure of one run at each of the corners
proc row {label run name format {corners ""}} {
    if {$corners eq ""} {
        set corners $::corners
    }
    line $label [lmap corner $corners {format $format [figure $::folder $run $corner $name]}]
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

line "corner" $corners
row "start-up from zero, ns"                 wake                     startup_ns           %.1f
foreach {value unit} $durations index {1 2 3} {
    row "wake-up after $value $unit, ns"     wake                     wake_ns_$index       %.1f
}
foreach {value unit} $durations index {1 2 3} {
    row "clamp node after $value $unit, ns"  wake                     clamp_ns_$index      %.1f
}
row "supply, first 1 us, uA"                 wake                     ipd_first_ua_3       %.3f
row "supply, 1 to 20 us, uA"                 wake                     ipd_late_ua_3        %.4f
foreach {value unit} $durations index {1 2 3} {
    row "NBIAS at entry ($value $unit), %"   wake                     nbias_entry_pct_$index %.2f
}
row "NBIAS droop over 20 us, %"              wake                     droop_pct_3          %.2f
puts ""

# ----------------------------------------------------------------------------
# Bias loop and start-up
# ----------------------------------------------------------------------------

row "loop gain, dB"                          loop                     loop_gain_db         %.1f
row "dominant pole, kHz"                     loop                     pole_khz             %.1f
row "unity gain, MHz"                        loop                     unity_mhz            %.2f
row "phase margin, degrees"                  loop                     phase_margin_deg     %.1f
row "start-up from state 1, ns"              startup_1                startup_ns           %.1f
row "start-up from state 2, ns"              startup_2                startup_ns           %.1f
puts ""

# ----------------------------------------------------------------------------
# Probes
# ----------------------------------------------------------------------------

row "NBIAS at entry, header held on, %"      wake_header_on           nbias_entry_pct_1    %.2f
row "wake-up after 20 us, MOS NI cap, ns"    wake_mos_reference       wake_ns_3            %.1f
row "wake-up after 20 us, 1/1 switch, ns"    wake_long_switch         wake_ns_3            %.1f
row "wake-up after 20 us, both, ns"          wake_before              wake_ns_3            %.1f
puts ""

# ----------------------------------------------------------------------------
# Leakage of the held nodes
# ----------------------------------------------------------------------------

set held {tt ff_hot}
line "corner" $held
row "reference node, nA"                     hold_leak                reference_na         %.2f $held
row "reference node, MOS NI cap, nA"         hold_leak_mos_reference  reference_na         %.2f $held
row "bias node, nA"                          hold_leak                bias_na              %.2f $held
row "bias node, isolation switch, nA"        hold_leak                bias_switch_na       %.2f $held
row "bias node, its capacitor, nA"           hold_leak                bias_capacitor_na    %.2f $held
