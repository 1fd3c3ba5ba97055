# ============================================================================
# method_study.tcl    Replaced and present DNL methods side by side
# ============================================================================

source [file join [file dirname [file normalize [info script]]] measure_lib.tcl]

namespace eval ::method {
    variable tolerance 0.01
    variable kinds     {carrier static}
}

proc ::method::fail {message} {
    return -code error $message
}

# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------
# make method-compare writes one record a run: the run's folder and the CPU
# seconds that GNU time counted for it.

proc ::method::read_record {path} {
    set record [dict create]
    foreach line [split [::measure::read_text $path] \n] {
        if {![regexp {\S} $line]} {
            continue
        }
        if {![regexp {^([a-z_]+) = (\S+)$} $line -> name value]} {
            fail "unreadable line '$line' in $path"
        }
        dict set record $name $value
    }
    foreach name {folder user_s system_s} {
        if {![dict exists $record $name]} {
            fail "no $name in $path"
        }
    }
    foreach name {user_s system_s} {
        if {![::measure::is_number [dict get $record $name]]} {
            fail "$name of $path is not a number"
        }
    }
    dict set record cpu_s [expr {[dict get $record user_s] + [dict get $record system_s]}]
    return $record
}

# ----------------------------------------------------------------------------
# Amplitudes of every code
# ----------------------------------------------------------------------------

proc ::method::amplitudes {kind folder} {
    switch -- $kind {
        carrier {
            set phasors [::measure::read_carrier $folder $::measure::carrier_hz]
            return [dict get [::measure::carrier_model $phasors] magnitudes]
        }
        static {
            return [::measure::read_sweep [file join $folder dnl.dat]]
        }
    }
    fail "unknown method $kind"
}

proc ::method::steps {volts} {
    set lsb [::measure::lsb_of $volts "the amplitudes"]
    set dnl {}
    for {set k 1} {$k <= 255} {incr k} {
        lappend dnl [expr {([lindex $volts $k] - [lindex $volts $k-1]) / $lsb - 1}]
    }
    return $dnl
}

# Worst DNL of each method and the largest change of any code's DNL
proc ::method::compare {before after} {
    set old [steps $before]
    set new [steps $after]
    set worst_old 0.0
    set worst_new 0.0
    set change    0.0
    set code      1
    for {set k 1} {$k <= 255} {incr k} {
        set a [lindex $old $k-1]
        set b [lindex $new $k-1]
        set worst_old [expr {max($worst_old, abs($a))}]
        set worst_new [expr {max($worst_new, abs($b))}]
        if {abs($b - $a) > $change} {
            set change [expr {abs($b - $a)}]
            set code   $k
        }
    }
    return [dict create before $worst_old after $worst_new change $change code $code]
}

# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

proc ::method::table {folder} {
    variable tolerance
    variable kinds
    set lines [list [format "%-8s %-11s %6s %9s %9s %13s %9s %9s" \
        method corner sample before after "change (code)" "CPU s" "CPU s"]]
    set misses 0
    set broken 0
    foreach kind $kinds {
        set paths [lsort -dictionary [glob -nocomplain -directory $folder before_${kind}_*.txt]]
        if {![llength $paths]} {
            fail "no runs of the $kind method in $folder"
        }
        set total_before 0.0
        set total_after  0.0
        foreach path $paths {
            regexp "before_${kind}_(.+)\\.txt\$" [file tail $path] -> tag
            if {![regexp {^(.+)_sample_([0-9]+)$} $tag -> corner sample]} {
                set corner $tag
                set sample -
            }
            set old [read_record $path]
            set new [read_record [file join $folder after_${kind}_$tag.txt]]
            set total_before [expr {$total_before + [dict get $old cpu_s]}]
            set total_after  [expr {$total_after  + [dict get $new cpu_s]}]

            # present method, which must read
            set after [amplitudes $kind [dict get $new folder]]
            steps $after

            # A replaced method whose stage was dead (no positive LSB) is
            # shown, not compared; any other failure stops the table.
            set before [amplitudes $kind [dict get $old folder]]
            if {[catch {steps $before} message]} {
                if {![string match "LSB of the amplitudes is not positive*" $message]} {
                    fail $message
                }
                incr broken
                set worst [dict get [compare $after $after] after]
                lappend lines [format "%-8s %-11s %6s %9s %9.4f %13s %9.2f %9.2f" \
                    $kind $corner $sample none $worst "" [dict get $old cpu_s] [dict get $new cpu_s]]
                continue
            }
            set result [compare $before $after]
            if {[dict get $result change] > $tolerance} {
                incr misses
            }
            lappend lines [format "%-8s %-11s %6s %9.4f %9.4f %7.4f (%3d) %9.2f %9.2f" \
                $kind $corner $sample [dict get $result before] [dict get $result after] \
                [dict get $result change] [dict get $result code] \
                [dict get $old cpu_s] [dict get $new cpu_s]]
        }
        lappend lines [format "%-8s %-11s %6s %9s %9s %13s %9.1f %9.1f" \
            $kind total "" "" "" "" $total_before $total_after]
    }
    lappend lines "worst DNL in LSB before and after, largest change of any code's DNL;\
changes above $tolerance LSB: $misses; runs where the replaced method read none: $broken"
    return [dict create text [join $lines \n] misses $misses broken $broken]
}

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "method_study: usage: tclsh bench/method_study.tcl FOLDER"
        exit 1
    }
    if {[catch {::method::table [lindex $argv 0]} result]} {
        puts stderr "method_study: $result"
        exit 1
    }
    puts [dict get $result text]
    exit [expr {[dict get $result misses] > 0}]
}
