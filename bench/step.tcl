# ============================================================================
# step.tcl    Code-step settling of one signoff run
# ============================================================================
# A corner runs the whole step sequence (stimulus/step.spice).  A mismatch
# sample runs the short sequence of the steps that were slowest at the
# corners (stimulus/step_sample.spice), which keeps CI within its time.
# signoff sets SIGNOFF_SEED only in its sample runs.

set here [file dirname [file normalize [info script]]]
source [file join $here measure_lib.tcl]

proc fail {message} {
    puts stderr "step: $message"
    exit 1
}

# ----------------------------------------------------------------------------
# Sample sequence
# ----------------------------------------------------------------------------
# The sample deck takes the short stimulus, the final values of the codes
# that it visits and a transient that ends with its last hold.

proc stimulus_codes {path} {
    if {[catch {::measure::read_text $path} text]} {
        fail $text
    }
    if {![regexp {from the codes ([0-9, ]+)\.} $text -> list]} {
        fail "no code list in $path"
    }
    return [lmap code [split $list ,] {string trim $code}]
}

proc parameter_ns {lines name} {
    foreach line $lines {
        if {[regexp "^\\.param\\s+$name\\s*=\\s*(\[0-9.\]+)n\$" $line -> value]} {
            return $value
        }
    }
    fail "step.sp sets no $name in ns"
}

proc sample_deck {lines codes} {
    set stop   [expr {[parameter_ns $lines lead] + ([llength $codes] - 1) * [parameter_ns $lines hold]}]
    set finals [lsort -integer -unique $codes]
    set found  0
    set deck   {}
    foreach line $lines {
        if {$line eq ".include stimulus/step.spice"} {
            set line ".include stimulus/step_sample.spice"
            incr found
        } elseif {[regexp {^foreach code } $line]} {
            set line "foreach code $finals"
            incr found
        } elseif {[regexp {^tran (\S+) (\S+) (\S+) (\S+)$} $line -> step - start limit]} {
            set line [format "tran %s %gn %s %s" $step $stop $start $limit]
            incr found
        }
        lappend deck $line
    }
    if {$found != 3} {
        fail "step.sp lacks the stimulus include, the final-value loop or the transient"
    }
    return $deck
}

# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

proc build_deck {here header netlist sampled} {
    set channel [open [file join $here step.sp] r]
    set lines [split [read $channel] \n]
    close $channel
    if {$sampled} {
        set lines [sample_deck $lines [stimulus_codes [file join $here stimulus step_sample.spice]]]
    }
    return [::measure::signoff_deck $here $lines $header $netlist]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {::measure::signoff_run} run]} {
        fail $run
    }
    set dir [dict get $run dir]
    set tau [file join $here .. envelope tau_min.spice]
    if {![file isfile $tau]} {
        fail "missing file $tau"
    }
    set deck [build_deck $here [dict get $run header] [dict get $run netlist] [dict get $run sampled]]
    ::measure::write_spiceinit [dict get $run init] $dir

    cd $dir
    set ::env(PDK)                ihp-sg13g2
    set ::env(SPICE_USERINIT_DIR) $dir
    set channel [open step.sp w]
    puts -nonewline $channel [join $deck \n]
    close $channel
    if {[catch {exec ngspice -b step.sp -o step.log 2>@1} message]} {
        fail "ngspice failed on step.sp: $message"
    }

    # figures
    if {[catch {::measure::main [list step -dir $dir -taumin $tau]} figures]} {
        fail "[string map {\n { }} $figures] (see [file join $dir step.log])"
    }
    dict set figures sampled [dict get $run sampled]
    foreach {name value} $figures {
        puts "$name = [::measure::format_value $value]"
    }
}
