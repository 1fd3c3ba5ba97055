# ============================================================================
# check.tcl    Tables and matching fit against direct runs
# ============================================================================

set here [file dirname [file normalize [info script]]]
lappend auto_path $here
package require gmid 1.0

proc fail {message} {
    puts stderr "gmid check: $message"
    exit 1
}

if {[llength $argv] != 5 || [lindex $argv 0] ne "-root" || [lindex $argv 2] ne "-kit"} {
    fail "usage: tclsh gmid/check.tcl -root PDK_ROOT -kit KIT FOLDER"
}
lassign $argv - root - kit folder
set root   [file normalize $root]
set folder [file normalize $folder]

# Off every grid line of the tables, so that all four interpolations act
set point       {l 0.3 vds 0.425 vsb 0.1 vgs 0.6125}
set frequency   1e6
set table_limit 0.05

# The kit's threshold draw is the only one that moves the threshold much.
set threshold_limit 0.10

# The kit draws beta through mobility, width and length, so the hand sum
# of the three is compared at the largest geometry, where the fit holds.
set beta_limit  0.20

set misses 0
set report {}

proc compare {what measured expected limit} {
    global misses report
    set error [expr {($measured - $expected) / $expected}]
    set verdict [expr {abs($error) <= $limit ? "met" : "missed"}]
    if {$verdict eq "missed"} {
        incr misses
    }
    lappend report [format "%-34s %12.5g %12.5g %+8.2f %%  %s (limit %.0f %%)" \
        $what $measured $expected [expr {100 * $error}] $verdict [expr {100 * $limit}]]
}

# ----------------------------------------------------------------------------
# Table against a direct operating point
# ----------------------------------------------------------------------------
# The gate capacitance and gm come from the small-signal gate and drain
# currents at 1 MHz, not from the device's operating-point values.

if {[catch {::gmid::kit_models $root $kit} message]} {
    fail $message
}
set runs {}
foreach device [dict keys $::gmid::devices] {
    set model [::gmid::device_model $device]
    set sign  [expr {$device eq "pmos" ? -1 : 1}]
    set run   [file join $folder check $device]
    set deck  [list "* ${device}_point    one operating point" \
        ".lib $::gmid::model_file mos_tt" ".temp 27" \
        [format "vg g 0 dc %g ac 1" [expr {$sign * [dict get $point vgs]}]] \
        [format "vd d 0 dc %g" [expr {$sign * [dict get $point vds]}]] \
        [format "vb b 0 dc %g" [expr {-$sign * [dict get $point vsb]}]] \
        "xm d g 0 b $model w=$::gmid::width\u l=[dict get $point l]u ng=1" \
        ".control" "op" "let id = abs(i(vd))" "print id" \
        "ac lin 1 $frequency $frequency" \
        "let gm = abs(real(i(vd)))" "let cgg = abs(imag(i(vg))) / (2 * pi * $frequency)" \
        "print gm cgg" ".endc" ".end"]
    ::gmid::prepare_run $run $root $kit [join $deck \n]\n
    lappend runs $run
}
set failures [::gmid::run_all $runs $root $kit 2]
if {[llength $failures]} {
    fail "direct runs failed: $failures"
}

foreach device [dict keys $::gmid::devices] {
    set log [file join $folder check $device run.log]
    set text [::gmid::read_text $log "ngspice log"]
    foreach name {id gm cgg} {
        if {![regexp -line "^$name = (\\S+)" $text -> value] || ![::gmid::is_number $value]} {
            fail "$log has no $name"
        }
        set direct($name) $value
    }
    if {[catch {
        set handle [::gmid::table [file join $folder tables] $device tt 27]
        set id_w   [::gmid::lookup $handle id_w {*}$point]
        set gm_id  [::gmid::lookup $handle gm_id {*}$point]
        set cgg_w  [::gmid::lookup $handle cgg_w {*}$point]
    } message]} {
        fail $message
    }
    set metres [expr {$::gmid::width * 1e-6}]
    compare "$device ID/W (A/m)" $id_w [expr {$direct(id) / $metres}] $table_limit
    compare "$device gm/ID (1/V)" $gm_id [expr {$direct(gm) / $direct(id)}] $table_limit
    compare "$device Cgg/W (F/m)" $cgg_w [expr {$direct(cgg) / $metres}] $table_limit
}

# ----------------------------------------------------------------------------
# Matching fit against the kit
# ----------------------------------------------------------------------------
# The kit gives one device's deviations, and a pair differs by sqrt(2) times
# as much.

if {[catch {
    set library [::gmid::kit_models $root $kit]
    set fits [::gmid::read_pelgrom [file join $folder pelgrom.txt]]
} message]} {
    fail $message
}
set text [::gmid::read_text [file join $folder pelgrom.txt] "Pelgrom fit"]
lassign [lindex $::gmid::geometries end] w l
foreach device [dict keys $::gmid::devices] {
    if {[catch {::gmid::kit_mismatch $library $device} kit_values]} {
        fail $kit_values
    }
    if {![dict exists $fits $device]} {
        fail "pelgrom.txt has no $device"
    }
    set expected [expr {sqrt(2) * 1e3 * [dict get $kit_values delvto]}]
    compare "$device A_VT (mV um)" [dict get $fits $device a_vt] $expected $threshold_limit

    set pattern [format {^%s\s+%.2f\s+%.2f\s+\d+\s+\S+\s+\S+\s+\S+\s+(\S+)} $device $w $l]
    if {![regexp -line $pattern $text -> measured]} {
        fail "pelgrom.txt has no $device row at $w/$l um"
    }
    set single [expr {sqrt(([dict get $kit_values factuo] / sqrt($w * $l)) ** 2 \
        + ([dict get $kit_values width] / $w) ** 2 + ([dict get $kit_values length] / $l) ** 2)}]
    compare "$device beta spread at $w/$l (%)" $measured [expr {sqrt(2) * 100 * $single}] $beta_limit
}

# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

set channel [open [file join $folder check.txt] w]
puts $channel [format "%-34s %12s %12s %10s  %s" figure table direct error verdict]
foreach line $report {
    puts $channel $line
}
close $channel
puts [format "%-34s %12s %12s %10s  %s" figure table direct error verdict]
puts [join $report \n]
if {$misses} {
    fail "$misses of [llength $report] comparisons missed"
}
