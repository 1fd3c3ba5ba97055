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
# Deck
# ----------------------------------------------------------------------------
# The header brings the corner's models, temperature, seed and supply, so
# the bench's own model sections and supply give way.

proc build_deck {here header netlist sampled} {
    set channel [open [file join $here step.sp] r]
    set lines [split [read $channel] \n]
    close $channel
    if {$sampled} {
        set lines [sample_deck $lines [stimulus_codes [file join $here stimulus step_sample.spice]]]
    }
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

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_SEED PDK_ROOT} {
        if {![info exists ::env($name)]} {
            fail "$name is not set"
        }
    }
    set dir     $::env(SIGNOFF_DIR)
    set sampled [expr {$::env(SIGNOFF_SEED) ne ""}]
    set init    [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
    set tau     [file join $here .. envelope tau_min.spice]
    foreach path [list $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST) $init $tau] {
        if {![file isfile $path]} {
            fail "missing file $path"
        }
    }
    set deck [build_deck $here $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST) $sampled]

    set channel [open $init r]
    set text [read $channel]
    close $channel
    set channel [open [file join $dir .spiceinit] w]
    puts -nonewline $channel $text
    puts $channel "set num_threads=1"
    close $channel

    # run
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
    dict set figures sampled $sampled
    foreach {name value} $figures {
        puts "$name = [::measure::format_value $value]"
    }
}
