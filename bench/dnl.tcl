# ============================================================================
# dnl.tcl    Amplitude DNL of one signoff run, sampled or swept
# ============================================================================
# A mismatch sample measures the carrier's amplitude at each bit and its
# running sum (dnl_carrier.sp).  A corner keeps the whole static sweep of
# 256 codes (dnl.sp), which sees every interaction of the codes.  signoff
# sets SIGNOFF_SEED only in its sample runs.

set here [file dirname [file normalize [info script]]]
source [file join $here measure_lib.tcl]

proc fail {message} {
    puts stderr "dnl: $message"
    exit 1
}

if {[catch {::measure::signoff_run} run]} {
    fail $run
}
set dir     [dict get $run dir]
set sampled [dict get $run sampled]
set bench   [expr {$sampled ? "dnl_carrier" : "dnl"}]

# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

set channel [open [file join $here $bench.sp] r]
set lines [split [read $channel] \n]
close $channel
set deck [::measure::signoff_deck $here $lines [dict get $run header] [dict get $run netlist]]
::measure::write_spiceinit [dict get $run init] $dir

# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------
# KLU fails to find the operating point of a few samples at one code (7 of
# about 500 runs), where SPARSE succeeds at a quarter more time.  Codes that
# KLU left without data run again with SPARSE.

proc run {name deck} {
    global dir
    set channel [open [file join $dir $name.sp] w]
    puts -nonewline $channel [join $deck \n]
    close $channel
    if {[catch {exec ngspice -b $name.sp -o $name.log 2>@1} message]} {
        fail "ngspice failed on $name.sp: $message"
    }
}

cd $dir
set ::env(PDK)                ihp-sg13g2
set ::env(SPICE_USERINIT_DIR) $dir
run dnl $deck

set retried {}
if {$sampled} {
    foreach code $::measure::carrier_codes {
        if {![file isfile [file join $dir carrier_$code.dat]]} {
            lappend retried $code
        }
    }
    if {[llength $retried]} {
        set again {}
        foreach line $deck {
            if {[regexp {^foreach code } $line]} {
                set line "foreach code $retried"
            } elseif {$line eq ".control"} {
                lappend again ".option sparse"
            }
            lappend again $line
        }
        run dnl_sparse $again
    }
}

if {[catch {
    if {$sampled} {
        set figures [::measure::carrier_figures [::measure::read_carrier $dir $::measure::carrier_hz]]
    } else {
        set figures [::measure::dnl_figures [::measure::read_sweep [file join $dir dnl.dat]]]
    }
} message]} {
    fail "$message (see [file join $dir dnl.log])"
}
dict set figures sparse_codes [llength $retried]
foreach {name value} $figures {
    puts "$name = [::measure::format_value $value]"
}
