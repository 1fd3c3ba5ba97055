# ============================================================================
# build.tcl    Device tables and matching fit from ngspice runs
# ============================================================================

set here [file dirname [file normalize [info script]]]
lappend auto_path $here
package require gmid 1.0

proc fail {message} {
    puts stderr "gmid: $message"
    exit 1
}

proc usage {} {
    fail "usage: tclsh gmid/build.tcl -root PDK_ROOT -kit KIT -limits LIMITS ?-jobs N? FOLDER"
}

set options [dict create -root "" -kit "" -limits "" -jobs 2]
set folder ""
for {set i 0} {$i < [llength $argv]} {incr i} {
    set word [lindex $argv $i]
    if {[dict exists $options $word]} {
        incr i
        if {$i >= [llength $argv]} {
            usage
        }
        dict set options $word [lindex $argv $i]
    } elseif {$folder eq "" && ![string match -* $word]} {
        set folder $word
    } else {
        usage
    }
}
if {$folder eq "" || [dict get $options -root] eq "" || [dict get $options -kit] eq "" \
        || [dict get $options -limits] eq ""} {
    usage
}
set jobs [dict get $options -jobs]
if {![string is entier -strict $jobs] || $jobs < 1} {
    fail "jobs $jobs is not a whole number of at least 1"
}
set root   [file normalize [dict get $options -root]]
set kit    [dict get $options -kit]
set folder [file normalize $folder]

# ----------------------------------------------------------------------------
# Kit and corners
# ----------------------------------------------------------------------------

if {[catch {
    set library      [::gmid::kit_models $root $kit]
    ::gmid::kit_spiceinit $root $kit
    set processes    [::gmid::processes $library]
    set corners      [::gmid::read_corners [dict get $options -limits]]
    set temperatures [::gmid::corner_temperatures $corners]
} message]} {
    fail $message
}
if {![dict exists $corners ff_hot]} {
    fail "the limits have no ff_hot corner for the leakage figures"
}
if {"tt" ni $processes} {
    fail "the model library has no tt section"
}

# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

file delete -force $folder
file mkdir [file join $folder tables]
set runs {}
set tables {}
foreach device [dict keys $::gmid::devices] {
    foreach process $processes {
        foreach temperature $temperatures {
            set name [::gmid::table_name $device $process $temperature]
            set run  [file join $folder runs $name]
            set body [file join $run body.txt]
            ::gmid::prepare_run $run $root $kit \
                [::gmid::table_deck $device $process $temperature $body]
            lappend runs $run
            lappend tables [list $device $process $temperature $run]
        }
    }
}
set matching {}
foreach device [dict keys $::gmid::devices] {
    set run [file join $folder runs ${device}_mismatch]
    ::gmid::prepare_run $run $root $kit [::gmid::mismatch_deck $device [file join $run sweep.txt]]
    lappend runs $run
    lappend matching $device $run
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

set failures [::gmid::run_all $runs $root $kit $jobs]
if {[llength $failures]} {
    foreach {run reason} $failures {
        puts stderr "gmid: [file tail $run]: $reason"
    }
    fail "[expr {[llength $failures] / 2}] of [llength $runs] runs failed"
}

# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

lassign $::gmid::gate - - gate_count
lassign $::gmid::drain - - drain_count
set rows [expr {$gate_count * $drain_count}]
foreach entry $tables {
    lassign $entry device process temperature run
    set name [::gmid::table_name $device $process $temperature]
    set path [file join $folder tables $name.txt]
    if {[catch {
        ::gmid::check_log [file join $run run.log] $rows
        set body [::gmid::read_text [file join $run body.txt] "table body"]
        set channel [open $path w]
        puts -nonewline $channel [::gmid::table_header $device $process $temperature]
        puts -nonewline $channel $body
        close $channel
        file delete [file join $run body.txt]
        ::gmid::table [file join $folder tables] $device $process $temperature
    } message]} {
        fail $message
    }
}

# ----------------------------------------------------------------------------
# Matching fit
# ----------------------------------------------------------------------------

proc rule {channel title} {
    puts $channel "# [string repeat - 76]"
    puts $channel "# $title"
    puts $channel "# [string repeat - 76]"
}

proc banner {channel name description lines} {
    set rule [string repeat = 76]
    puts $channel "# $rule"
    puts $channel "# $name    $description"
    puts $channel "# $rule"
    foreach line $lines {
        puts $channel "# $line"
    }
    puts $channel ""
}

lassign $::gmid::sweep - - points
set count [expr {[llength $::gmid::geometries] * $::gmid::samples}]
set fits {}
set spreads {}
foreach {device run} $matching {
    if {[catch {
        ::gmid::check_log [file join $run run.log] $points
        lassign [::gmid::read_sweep [file join $run sweep.txt] $count $points] gates curves
    } message]} {
        fail $message
    }
    set threshold_points {}
    set beta_points {}
    set index 0
    foreach geometry $::gmid::geometries {
        lassign $geometry w l
        set thresholds {}
        set betas {}
        for {set k 0} {$k < $::gmid::samples} {incr k} {
            if {[catch {
                ::gmid::extract_linear $gates [lindex $curves $index] $::gmid::linear_vds
            } result]} {
                fail "${device} sample $k of $w/$l: $result"
            }
            lappend thresholds [lindex $result 0]
            lappend betas [lindex $result 1]
            incr index
        }

        # A pair differs by sqrt(2) times one device's deviation.
        lassign [::gmid::deviation $thresholds] mean_vt sigma_vt
        lassign [::gmid::deviation $betas] mean_beta sigma_beta
        set pair_vt   [expr {sqrt(2) * 1e3 * $sigma_vt}]
        set pair_beta [expr {sqrt(2) * 100 * $sigma_beta / $mean_beta}]
        lappend threshold_points [list $w $l $pair_vt $::gmid::samples]
        lappend beta_points [list $w $l $pair_beta $::gmid::samples]
        lappend spreads [list $device $w $l $::gmid::samples [expr {1e3 * $mean_vt}] $pair_vt $pair_beta]
    }
    lassign [::gmid::pelgrom_fit $threshold_points] a_vt a_vt_error
    lassign [::gmid::pelgrom_fit $beta_points] a_beta a_beta_error
    lappend fits [list $device $a_vt $a_vt_error $a_beta $a_beta_error]
}

set channel [open [file join $folder pelgrom.txt] w]
banner $channel pelgrom.txt "Matching coefficients of the lv devices" [list \
    "Generated by gmid/build.tcl from mos_tt_mismatch at 27 C.  Do not edit." \
    "sigma of the difference of two devices = A / sqrt(W L).  Each error is" \
    "one standard error of the coefficient from the sample counts."]
puts $channel [format "%-8s %11s %11s %14s %13s %11s %8s %9s" \
    device a_vt_mv_um a_vt_error a_beta_pct_um a_beta_error geometries samples seed]
foreach fit $fits {
    lassign $fit device a_vt a_vt_error a_beta a_beta_error
    puts $channel [format "%-8s %11.3f %11.3f %14.3f %13.3f %11d %8d %9d" \
        $device $a_vt $a_vt_error $a_beta $a_beta_error \
        [llength $::gmid::geometries] $::gmid::samples $::gmid::seed]
}
puts $channel ""
rule $channel "Geometries"
puts $channel "# Mean threshold of one device, deviations of a pair, and the fitted lines."
puts $channel ""
puts $channel [format "%-8s %6s %6s %8s %8s %9s %8s %10s %9s" \
    geometry w_um l_um samples vt_mv dvt_mv fit_mv dbeta_pct fit_pct]
foreach spread $spreads {
    lassign $spread device w l samples mean_vt pair_vt pair_beta
    foreach fit $fits {
        if {[lindex $fit 0] eq $device} {
            lassign $fit - a_vt - a_beta
        }
    }
    set x [expr {1.0 / sqrt($w * $l)}]
    puts $channel [format "%-8s %6.2f %6.2f %8d %8.1f %9.3f %8.3f %10.3f %9.3f" \
        $device $w $l $samples $mean_vt $pair_vt [expr {$a_vt * $x}] $pair_beta [expr {$a_beta * $x}]]
}
close $channel

if {[catch {::gmid::read_pelgrom [file join $folder pelgrom.txt]} message]} {
    fail $message
}

# ----------------------------------------------------------------------------
# Summary
# ----------------------------------------------------------------------------
# Key points for the device report: gm/ID curves, threshold, fT and the
# leakage at ff_hot.

set summary_lengths {0.13 0.5 1.0 2.0}
set summary_gmid    {5 10 15 20}
set summary_vds     0.6
set tables_folder   [file join $folder tables]
lassign [dict get $corners ff_hot] hot_process hot_vdd hot_temperature
set hot_temperature [expr {$hot_temperature == int($hot_temperature) ? int($hot_temperature) : $hot_temperature}]

proc figure {format script} {
    if {[catch {uplevel 1 $script} value]} {
        return "-"
    }
    return [format $format $value]
}

set channel [open [file join $folder summary.txt] w]
banner $channel summary.txt "Key points of the device tables" [list \
    "Generated by gmid/build.tcl from the tables in build/gmid/tables.  Do not" \
    "edit.  Width 1 um in one finger, source and bulk joined, magnitudes." \
    "A dash marks a gm/ID above the curve's peak."]

rule $channel "gm/ID at tt, 27 C, VDS = $summary_vds V"
puts $channel [format "%-6s %6s %6s %8s %11s %8s %8s" device l_um gm_id vgs_v id_ua_um ft_ghz gm_gds]
foreach device [dict keys $::gmid::devices] {
    set handle [::gmid::table $tables_folder $device tt 27]
    foreach length $summary_lengths {
        foreach target $summary_gmid {
            set bias [list l $length vds $summary_vds vsb 0 gm_id $target]
            set vgs  [figure %.3f {::gmid::lookup $handle vgs {*}$bias}]
            set id   [figure %.3f {::gmid::lookup $handle id_w {*}$bias}]
            set ft   [figure %.2f {expr {1e-9 * [::gmid::lookup $handle ft {*}$bias]}}]
            set gain [figure %.1f {expr {$target / [::gmid::lookup $handle gds_id {*}$bias]}}]
            puts $channel [format "%-6s %6.2f %6d %8s %11s %8s %8s" $device $length $target $vgs $id $ft $gain]
        }
    }
}

puts $channel ""
rule $channel "Threshold, peak gm/ID and peak fT at tt, 27 C"
puts $channel "# Threshold by the maximum-slope line at VDS = [lindex $::gmid::drain 0] V, peaks at VDS = $summary_vds V."
puts $channel ""
puts $channel [format "%-6s %6s %8s %10s %12s" device l_um vth_v gm_id_max ft_max_ghz]
foreach device [dict keys $::gmid::devices] {
    set handle [::gmid::table $tables_folder $device tt 27]
    set gates  [::gmid::grid_values $::gmid::gate]
    foreach length $summary_lengths {
        set vds [lindex $::gmid::drain 0]
        set currents [lmap vgs $gates {::gmid::lookup $handle id_w l $length vds $vds vsb 0 vgs $vgs}]
        set vth [lindex [::gmid::extract_linear $gates $currents $vds] 0]
        set peak_gmid 0.0
        set peak_ft   0.0
        foreach vgs $gates {
            set peak_gmid [expr {max($peak_gmid, [::gmid::lookup $handle gm_id l $length vds $summary_vds vsb 0 vgs $vgs])}]
            set peak_ft   [expr {max($peak_ft, [::gmid::lookup $handle ft l $length vds $summary_vds vsb 0 vgs $vgs])}]
        }
        puts $channel [format "%-6s %6.2f %8.3f %10.1f %12.1f" $device $length $vth $peak_gmid [expr {1e-9 * $peak_ft}]]
    }
}

puts $channel ""
rule $channel "Leakage at ff_hot ($hot_process, $hot_temperature C, VDS = $hot_vdd V, VGS = 0)"
puts $channel [format "%-6s %6s %12s" device l_um ioff_pa_um]
foreach device [dict keys $::gmid::devices] {
    set handle [::gmid::table $tables_folder $device $hot_process $hot_temperature]
    foreach length $summary_lengths {
        set leakage [::gmid::lookup $handle id_w l $length vds $hot_vdd vsb 0 vgs 0]
        puts $channel [format "%-6s %6.2f %12.1f" $device $length [expr {1e6 * $leakage}]]
    }
}
close $channel

puts "gmid: [llength $tables] tables, pelgrom.txt and summary.txt in $folder"
