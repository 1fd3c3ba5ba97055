# ============================================================================
# dnl.test    Tests of the sampled carrier DNL and its bench
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set here  [file dirname [file normalize [info script]]]
set root  [file dirname $here]
set cases [file join $here cases dnl]
source [file join $root bench measure_lib.tcl]

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

# Phasors of the 16 measured codes for given bit shares and a gain that
# falls linearly with the magnitude of the summed shares.
proc phasors {shares {droop 0.0} {base {0.0 0.0}}} {
    set result {}
    foreach code $::measure::carrier_codes {
        lappend result $code [expected $shares $code $droop $base]
    }
    return $result
}

proc expected {shares code droop base} {
    set x 0.0
    set y 0.0
    for {set k 0} {$k < 8} {incr k} {
        if {($code >> $k) & 1} {
            set x [expr {$x + [lindex $shares $k 0]}]
            set y [expr {$y + [lindex $shares $k 1]}]
        }
    }
    set gain [expr {1.0 - $droop * hypot($x, $y) / 255.0}]
    return [list [expr {[lindex $base 0] + $gain * $x}] [expr {[lindex $base 1] + $gain * $y}]]
}

proc binary {{heavy {}}} {
    set shares {}
    for {set k 0} {$k < 8} {incr k} {
        set weight [expr {double(1 << $k)}]
        if {[dict exists $heavy $k]} {
            set weight [expr {$weight + [dict get $heavy $k]}]
        }
        lappend shares [list $weight 0.0]
    }
    return $shares
}

proc dnl_at {figures} {
    list [format %.3f [dict get $figures dnl_lsb]] [dict get $figures dnl_code]
}

proc failure {script} {
    if {[catch {uplevel 1 $script} message options]} {
        if {[dict get $options -errorcode] ne "MEASURE"} {
            return "not MEASURE: $message"
        }
        return $message
    }
    return passed
}

# ----------------------------------------------------------------------------
# Bits and running sums
# ----------------------------------------------------------------------------

test carrier-1.1 {ideal binary bits give no DNL} -body {
    format %.6f [dict get [::measure::carrier_figures [phasors [binary]]] dnl_lsb]
} -result 0.000000

test carrier-1.2 {an MSB half an LSB heavy shows at its carry} -body {
    dnl_at [::measure::carrier_figures [phasors [binary {7 0.5}]]]
} -result {0.497 128}

test carrier-1.3 {a light bit 2 shows at its own carry and the next} -body {
    set model [dict get [::measure::carrier_model [phasors [binary {2 -0.3}]]] magnitudes]
    set lsb [expr {([lindex $model 255] - [lindex $model 0]) / 255.0}]
    lmap code {4 8} {format %.3f [expr {([lindex $model $code] - [lindex $model $code-1]) / $lsb - 1}]}
} -result {-0.299 0.302}

test carrier-1.4 {a bit turned by 90 degrees adds as a phasor} -body {
    set shares [lreplace [binary] 0 0 {0.0 1.0}]
    set model  [::measure::carrier_model [phasors $shares]]
    format %.4f [lindex [dict get $model magnitudes] 3]
} -result [format %.4f [expr {hypot(2.0, 1.0)}]]

test carrier-1.5 {a gain falling with the sum is followed at every code} -body {
    set shares [binary {3 0.2 6 -0.4}]
    set model  [::measure::carrier_model [phasors $shares 0.05 {0.01 0.02}]]
    set worst 0.0
    for {set c 0} {$c < 256} {incr c} {
        set size [::measure::complex_size [expected $shares $c 0.05 {0.01 0.02}]]
        set worst [expr {max($worst, abs([lindex [dict get $model magnitudes] $c] - $size))}]
    }
    expr {$worst < 1e-9}
} -result 1

test carrier-1.6 {the compression at full code is against bit 0} -body {
    format %.3f [dict get [::measure::carrier_figures [phasors [binary] 0.05]] compression_pct]
} -result [format %.3f [expr {100 * (1 - 0.95 / (1 - 0.05 / 255))}]]

test carrier-1.7 {code 0 adds its own phasor to every code} -body {
    set model [::measure::carrier_model [phasors [binary] 0.0 {0.0 3.0}]]
    format %.4f [lindex [dict get $model magnitudes] 4]
} -result [format %.4f [expr {hypot(4.0, 3.0)}]]

# ----------------------------------------------------------------------------
# Worst step
# ----------------------------------------------------------------------------

# A ramp of one volt a code with two steps made unequal
proc ramp {first size_first second size_second} {
    set volts {}
    set level 0.0
    for {set c 0} {$c < 256} {incr c} {
        if {$c == $first} {
            set level [expr {$level + $size_first}]
        } elseif {$c == $second} {
            set level [expr {$level + $size_second}]
        }
        lappend volts [expr {$level + $c}]
    }
    return $volts
}

test worst-1.1 {the larger of two unequal steps, larger first} -body {
    dnl_at [::measure::dnl_figures [ramp 64 0.5 128 -0.3]]
} -result {0.499 64}

test worst-1.2 {the larger of two unequal steps, larger second} -body {
    dnl_at [::measure::dnl_figures [ramp 64 0.3 128 -0.5]]
} -result {0.500 128}

test worst-2.1 {the worst of the 4 GHz bench's steps, larger first} -body {
    set figures [::measure::carrier_figures [phasors [binary {6 0.6 7 0.9}]]]
    list [format %.2f [dict get $figures steps_lsb]] [dict get $figures steps_code]
} -result {0.59 64}

test worst-2.2 {the worst of the 4 GHz bench's steps, larger second} -body {
    set figures [::measure::carrier_figures [phasors [binary {6 0.3 7 0.9}]]]
    list [format %.2f [dict get $figures steps_lsb]] [dict get $figures steps_code]
} -result {0.59 128}

# ----------------------------------------------------------------------------
# Missing and garbled inputs
# ----------------------------------------------------------------------------

test input-1.1 {a missing bit fails} -body {
    set list [phasors [binary]]
    set index [lsearch -exact $list 16]
    failure {::measure::carrier_figures [lreplace $list $index $index+1]}
} -result {no phasor for code 16}

test input-1.2 {a bit measured twice fails} -body {
    failure {::measure::carrier_figures [list {*}[phasors [binary]] 16 {16.0 0.0}]}
} -result {code 16 measured twice}

test input-1.3 {a code outside the set fails} -body {
    failure {::measure::carrier_figures [list {*}[phasors [binary]] 5 {5.0 0.0}]}
} -match glob -result {code 5 is not one of *}

test input-1.4 {a phasor that is not two numbers fails} -body {
    set list [phasors [binary]]
    failure {::measure::carrier_figures [lreplace $list 3 3 {x 0.0}]}
} -result {phasor of code 1 is not two numbers}

test input-1.5 {an odd list fails} -body {
    failure {::measure::carrier_figures [lrange [phasors [binary]] 0 end-1]}
} -result {phasors are not CODE {SINE COSINE} pairs}

test input-1.6 {a running sum that does not grow fails} -body {
    set list [phasors [binary]]
    set index [lsearch -exact $list 63]
    failure {::measure::carrier_figures [lreplace $list $index+1 $index+1 {0.0 0.0}]}
} -result {the running sum at code 63 does not grow}

test input-1.7 {an empty carrier file fails} -body {
    failure {::measure::read_carrier [file join $cases empty] 4e9}
} -match glob -result {empty file *carrier_0.dat}

test input-1.8 {a garbled carrier file fails} -body {
    failure {::measure::read_carrier [file join $cases garbled] 4e9}
} -match glob -result {*carrier_0.dat}

test input-1.9 {a missing carrier file fails} -body {
    failure {::measure::read_carrier [file join $cases missing] 4e9}
} -match glob -result {*carrier_0.dat*}

# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------
# A stand-in ngspice that writes nothing lets the bench write its deck and
# then fail on the missing data.

set scratch [file join /tmp dnl_test_[pid]]
file mkdir [file join $scratch bin]
set fake [file join $scratch bin ngspice]
set channel [open $fake w]
puts $channel "#!/bin/sh\nexit 0"
close $channel
file attributes $fake -permissions 0755

proc bench_run {seed} {
    set dir [file join $::scratch run_$seed]
    file delete -force $dir
    file mkdir $dir
    foreach name {header.spice cells.spice} {
        close [open [file join $dir $name] w]
    }
    set environment [list env PATH=[file join $::scratch bin]:$::env(PATH) \
        SIGNOFF_DIR=$dir SIGNOFF_HEADER=[file join $dir header.spice] \
        SIGNOFF_NETLIST=[file join $dir cells.spice] SIGNOFF_SEED=$seed \
        PDK_ROOT=$::env(PDK_ROOT)]
    set status [catch {exec {*}$environment tclsh [file join $::root bench dnl.tcl] 2>@1} output]
    set channel [open [file join $dir dnl.sp] r]
    set deck [read $channel]
    close $channel
    list $status [regexp {wrdata carrier_} $deck] [regexp {wrdata dnl\.dat} $deck] \
        [regexp -line {^\.lib } $deck] [string match "*missing file*" $output]
}

test bench-1.1 {a sample run measures the carrier and fails without data} -body {
    bench_run 7
} -result {1 1 0 0 1}

test bench-1.2 {a corner run sweeps the codes and fails without data} -body {
    bench_run ""
} -result {1 0 1 0 1}

# Sine files of one mV a code for every carrier code
set source [file join $scratch source]
file mkdir $source
foreach code $::measure::carrier_codes {
    set channel [open [file join $source carrier_$code.dat] w]
    puts $channel " time vod"
    for {set i 0} {$i <= 375} {incr i} {
        set t [expr {$i * 2e-12}]
        puts $channel "$t [expr {1e-3 * $code * sin(2 * acos(-1) * 4e9 * $t)}]"
    }
    close $channel
}

# A stand-in ngspice whose KLU run loses code 8
set channel [open [file join $scratch bin ngspice] w]
puts $channel "#!/bin/sh
case \"\$2\" in
dnl.sp) for f in $source/carrier_*.dat; do case \$f in *_8.dat) ;; *) cp \$f . ;; esac; done ;;
dnl_sparse.sp) cp $source/carrier_8.dat . ;;
esac
exit 0"
close $channel

test bench-1.3 {a code lost by KLU runs again with SPARSE} -body {
    set dir [file join $scratch run_retry]
    file mkdir $dir
    foreach name {header.spice cells.spice} {
        close [open [file join $dir $name] w]
    }
    set output [exec env PATH=[file join $scratch bin]:$::env(PATH) SIGNOFF_DIR=$dir \
        SIGNOFF_HEADER=[file join $dir header.spice] SIGNOFF_NETLIST=[file join $dir cells.spice] \
        SIGNOFF_SEED=3 PDK_ROOT=$::env(PDK_ROOT) tclsh [file join $root bench dnl.tcl] 2>@1]
    set channel [open [file join $dir dnl_sparse.sp] r]
    set deck [read $channel]
    close $channel
    list [regexp -line {^sparse_codes = 1$} $output] [regexp -line {^dnl_lsb = (\S+)$} $output -> worst] \
        [expr {$worst < 1e-3}] [regexp -line {^foreach code 8$} $deck] [regexp -line {^\.option sparse$} $deck]
} -result {1 1 1 1 1}

test bench-1.4 {a run without its header fails} -body {
    set status [catch {exec env SIGNOFF_DIR=$scratch SIGNOFF_HEADER=[file join $scratch none.spice] \
        SIGNOFF_NETLIST=$fake SIGNOFF_SEED=1 PDK_ROOT=$::env(PDK_ROOT) \
        tclsh [file join $root bench dnl.tcl] 2>@1} output]
    list $status [string match "*missing file*none.spice*" $output]
} -result {1 1}

file delete -force $scratch
cleanupTests
