# ============================================================================
# dnl_study.tcl    Tables of the carrier DNL studies
# ============================================================================

source [file join [file dirname [file normalize [info script]]] measure_lib.tcl]

proc fail {message} {
    puts stderr "dnl_study: $message"
    exit 1
}

proc figures {path} {
    if {[catch {::measure::read_figures $path} result]} {
        fail $result
    }
    if {![dict exists $result dnl_lsb]} {
        fail "no dnl_lsb in $path"
    }
    return $result
}

proc spread {values} {
    if {[catch {::measure::spread $values} result]} {
        fail $result
    }
    return $result
}

if {[llength $argv] != 2 || [lindex $argv 0] ni {compare split}} {
    fail "usage: tclsh bench/dnl_study.tcl compare|split FOLDER"
}
lassign $argv kind folder

# ----------------------------------------------------------------------------
# Sampled bench against the 4 GHz corner bench
# ----------------------------------------------------------------------------

if {$kind eq "compare"} {
    set misses 0
    puts [format "%-12s %6s %12s %16s %12s %8s" corner sample "4 GHz" "sampled bench" "all codes" difference]
    foreach path [lsort [glob -nocomplain -directory $folder dnlrf_*.txt]] {
        if {![regexp {dnlrf_(.+)_([0-9]+)\.txt$} $path -> corner seed]} {
            continue
        }
        set transient [figures $path]
        set sampled   [figures [file join $folder dnl_carrier_${corner}_$seed.txt]]
        foreach {data name} [list $transient dnl $sampled steps] {
            if {![dict exists $data ${name}_code]} {
                fail "no ${name}_code for $corner sample $seed"
            }
        }
        set rf           [dict get $transient dnl_lsb]
        set rf_code      [dict get $transient dnl_code]
        set carrier      [dict get $sampled steps_lsb]
        set carrier_code [dict get $sampled steps_code]
        set difference [expr {$carrier - $rf}]
        if {abs($difference) > 0.05} {
            incr misses
        }
        puts [format "%-12s %6d %7.3f (%3d) %11.3f (%3d) %7.3f (%3d) %+8.3f" $corner $seed \
            $rf $rf_code $carrier $carrier_code [dict get $sampled dnl_lsb] [dict get $sampled dnl_code] $difference]
    }
    puts "worst DNL over the 4 GHz bench's steps, LSB (code); differences above 0.05 LSB: $misses"
    exit 0
}

# ----------------------------------------------------------------------------
# Split by device group
# ----------------------------------------------------------------------------
# A group's share of the variance at a step is what switching its mismatch
# off removes, and what its mismatch alone gives.

set groups {all units pair switches others all_but_units all_but_pair all_but_switches}
set labels {all "no units" "no pair" "no switches" "no others" "units only" "pair only" "switches only"}
set steps  {dnl_lsb dnl_128 dnl_64 dnl_32}
foreach group $groups {
    foreach step $steps {
        set values($group,$step) {}
    }
    foreach path [glob -nocomplain -directory $folder ${group}_*.txt] {
        if {![regexp "/${group}_\[0-9\]+\\.txt$" $path]} {
            continue
        }
        set data [figures $path]
        foreach step $steps {
            if {![dict exists $data $step]} {
                fail "no $step in $path"
            }
            lappend values($group,$step) [dict get $data $step]
        }
    }
    if {[llength $values($group,dnl_lsb)] < 2} {
        fail "fewer than two samples of $group in $folder"
    }
}
puts [format "%-14s %7s %8s %8s %10s %10s %10s %10s" mismatch samples mean sigma "mean+3s" "s(128)" "s(64)" "s(32)"]
foreach group $groups label $labels {
    lassign [spread $values($group,dnl_lsb)] mean sigma
    set row [format "%-14s %7d %8.3f %8.3f %10.3f" $label \
        [llength $values($group,dnl_lsb)] $mean $sigma [expr {$mean + 3 * $sigma}]]
    foreach step {dnl_128 dnl_64 dnl_32} {
        lassign [spread $values($group,$step)] - deviation
        append row [format " %10.3f" $deviation]
    }
    puts $row
}
puts ""
puts [format "%-14s %10s %10s %10s %10s %10s %10s" share "128 off" "64 off" "32 off" "128 alone" "64 alone" "32 alone"]
foreach group {units pair switches} {
    set row [format "%-14s" $group]
    foreach step {dnl_128 dnl_64 dnl_32} {
        lassign [spread $values(all,$step)] - total
        lassign [spread $values($group,$step)] - without
        append row [format " %9.0f%%" [expr {100 * (1 - ($without / $total) ** 2)}]]
    }
    foreach step {dnl_128 dnl_64 dnl_32} {
        lassign [spread $values(all,$step)] - total
        lassign [spread $values(all_but_$group,$step)] - alone
        append row [format " %9.0f%%" [expr {100 * ($alone / $total) ** 2}]]
    }
    puts $row
}
