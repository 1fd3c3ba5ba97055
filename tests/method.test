# ============================================================================
# method.test    Tests of the DNL method comparison
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set here   [file dirname [file normalize [info script]]]
set root   [file dirname $here]
set script [file join $root bench method_study.tcl]
source $script

# Folders go to /tmp so that a test killed halfway leaves nothing in the
# work tree.
set scratch [file join /tmp method_test_[pid]]
file mkdir $scratch

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

proc write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# 1 mV a code, with each entry of shifts moving its code and every code
# above it by the given LSB
proc line {{shifts {}}} {
    lmap k [range 0 255] {
        set volts [expr {1e-3 * $k}]
        foreach {code shift} $shifts {
            if {$k >= $code} {
                set volts [expr {$volts + 1e-3 * $shift}]
            }
        }
        set volts
    }
}

proc range {first last} {
    set values {}
    for {set k $first} {$k <= $last} {incr k} {
        lappend values $k
    }
    return $values
}

# A static sweep in quarter codes, whose fractional rows hold nonsense
proc write_sweep {folder volts {per_code 1}} {
    set lines [list " v-sweep vod"]
    for {set k 0} {$k <= 255} {incr k} {
        lappend lines [format " %.8e %.8e" $k [lindex $volts $k]]
        if {$k < 255} {
            for {set j 1} {$j < $per_code} {incr j} {
                lappend lines [format " %.8e %.8e" [expr {$k + double($j) / $per_code}] 9.0]
            }
        }
    }
    write_text [file join $folder dnl.dat] [join $lines \n]\n
}

# Carrier files of the 16 codes, in phase, each 0.75 ns at 2 ps
proc write_carrier {folder volts} {
    set omega [expr {2 * acos(-1) * 4e9}]
    foreach code $::measure::carrier_codes {
        set amplitude [lindex $volts $code]
        set lines [list " time vod"]
        for {set i 0} {$i <= 375} {incr i} {
            set t [expr {$i * 2e-12}]
            lappend lines [format " %.8e %.8e" $t [expr {$amplitude * sin($omega * $t)}]]
        }
        write_text [file join $folder carrier_$code.dat] [join $lines \n]\n
    }
}

proc write_record {folder side kind tag data {cpu 2.0}} {
    write_text [file join $folder $side\_$kind\_$tag.txt] \
        "folder = $data\nuser_s = $cpu\nsystem_s = 0.5\n"
}

# A comparison folder with one carrier sample and one static corner, whose
# after side carries the given shifts
proc study {name {carrier_shifts {}} {static_shifts {}}} {
    set folder [file join $::scratch $name]
    file delete -force $folder
    write_carrier [file join $folder carrier_before] [line]
    write_carrier [file join $folder carrier_after]  [line $carrier_shifts]
    write_sweep   [file join $folder static_before]  [line]
    write_sweep   [file join $folder static_after]   [line $static_shifts] 4
    write_record $folder before carrier tt_sample_1 [file join $folder carrier_before] 8.0
    write_record $folder after  carrier tt_sample_1 [file join $folder carrier_after]  4.0
    write_record $folder before static  ss          [file join $folder static_before]  40.0
    write_record $folder after  static  ss          [file join $folder static_after]   10.0
    return $folder
}

proc row {text kind} {
    foreach line [split $text \n] {
        if {[lindex $line 0] eq $kind && [lindex $line 1] ne "total"} {
            return $line
        }
    }
    return ""
}

proc run_study {folder} {
    if {[catch {exec [info nameofexecutable] $::script $folder 2>@1} output options]} {
        regsub {\nchild process exited abnormally$} $output {} output
        return [list [lindex [dict get $options -errorcode] 2] $output]
    }
    return [list 0 $output]
}

# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------
# Codes from c up moved by s LSB give step c a DNL of (1 + s) / (1 + s / 255)
# - 1 and every other step -(s / 255) / (1 + s / 255).

test compare-1.1 {equal amplitudes change nothing} -body {
    dict get [::method::compare [line] [line]] change
} -result 0.0

test compare-1.2 {codes moved by 0.2 LSB change their first step by 0.1991 LSB} -body {
    set result [::method::compare [line] [line {100 0.2}]]
    list [format %.4f [dict get $result change]] [dict get $result code] [format %.4f [dict get $result after]]
} -result {0.1991 100 0.1991}

foreach {name shifts code} {
    2.1 {40 0.03 200 0.05} 200
    2.2 {40 0.05 200 0.03} 40
} {
    test compare-$name "larger of two changes is at code $code" -body {
        dict get [::method::compare [line] [line $shifts]] code
    } -result $code
}

foreach {name before after result} {
    3.1 {60 0.3} {60 0.1} {0.298 0.100}
    3.2 {60 0.1} {60 0.3} {0.100 0.298}
} {
    test compare-$name "worst DNL of each side, $result" -body {
        set result [::method::compare [line $before] [line $after]]
        list [format %.3f [dict get $result before]] [format %.3f [dict get $result after]]
    } -result $result
}

test compare-4.1 {a dead output fails} -body {
    ::method::compare [line] [lrepeat 256 0.0]
} -returnCodes error -match glob -result {LSB of the amplitudes is not positive*}

# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

test table-1.1 {equal methods pass with their CPU totals} -body {
    lassign [run_study [study equal]] status output
    list $status [lrange [row $output carrier] 0 4] [lindex [row $output static] end-1] \
        [lindex [split $output \n] end]
} -result {0 {carrier tt 1 0.0000 0.0000} 40.50 {worst DNL in LSB before and after, largest change of any code's DNL; changes above 0.01 LSB: 0; runs where the replaced method read none: 0}}

test table-1.2 {quarter-step sweep reads its whole codes} -body {
    lassign [run_study [study quarter {} {77 0.005}]] status output
    list $status [lrange [row $output static] 3 5]
} -result {0 {0.0000 0.0050 0.0050}}

foreach {name shift status misses} {
    2.1 0.0100 0 0
    2.2 0.0101 1 1
} {
    test table-$name "carrier change of $shift LSB" -body {
        lassign [run_study [study carrier_$name [list 64 $shift]]] code output
        list $code [lindex [split $output \n] end]
    } -result [list $status "worst DNL in LSB before and after, largest change of any code's DNL; changes above 0.01 LSB: $misses; runs where the replaced method read none: 0"]

    test table-$name.static "static change of $shift LSB" -body {
        lassign [run_study [study static_$name {} [list 90 $shift]]] code output
        list $code [lindex [split $output \n] end]
    } -result [list $status "worst DNL in LSB before and after, largest change of any code's DNL; changes above 0.01 LSB: $misses; runs where the replaced method read none: 0"]
}

# The whole-code sweep can fall into the bias loop's state without current
# and read about 0 V from some code on.
proc dead_from {volts code} {
    lmap v $volts k [range 0 255] {expr {$k >= $code ? -2e-11 : $v}}
}

test table-4.1 {a replaced method that reads a dead stage is shown, not compared} -body {
    set folder [study dead_before]
    write_sweep [file join $folder static_before] [dead_from [line] 247]
    lassign [run_study $folder] status output
    list $status [lrange [row $output static] 3 4] [lindex [split $output \n] end]
} -result {0 {none 0.0000} {worst DNL in LSB before and after, largest change of any code's DNL; changes above 0.01 LSB: 0; runs where the replaced method read none: 1}}

test table-4.2 {a present method that reads a dead stage fails} -body {
    set folder [study dead_after]
    write_sweep [file join $folder static_after] [dead_from [line] 247] 4
    run_study $folder
} -match glob -result {1 {method_study: LSB of the amplitudes is not positive*}}

# ----------------------------------------------------------------------------
# Input
# ----------------------------------------------------------------------------

test input-1.1 {a missing after record fails} -body {
    set folder [study missing]
    file delete [file join $folder after_static_ss.txt]
    run_study $folder
} -match glob -result {1 {method_study: missing file */after_static_ss.txt}}

test input-1.2 {a garbled record fails} -body {
    set folder [study garbled]
    write_text [file join $folder before_carrier_tt_sample_1.txt] "folder = x\nuser_s 2.0\n"
    run_study $folder
} -match glob -result {1 {method_study: unreadable line 'user_s 2.0' in *}}

test input-1.3 {a record without its CPU fails} -body {
    set folder [study no_cpu]
    write_text [file join $folder after_carrier_tt_sample_1.txt] "folder = x\nuser_s = 2.0\n"
    run_study $folder
} -match glob -result {1 {method_study: no system_s in *}}

test input-1.4 {a CPU time that is not a number fails} -body {
    set folder [study bad_cpu]
    write_text [file join $folder after_carrier_tt_sample_1.txt] "folder = x\nuser_s = two\nsystem_s = 0.5\n"
    run_study $folder
} -match glob -result {1 {method_study: user_s of * is not a number}}

test input-1.5 {a method without runs fails} -body {
    set folder [study no_static]
    file delete {*}[glob [file join $folder *_static_*.txt]]
    run_study $folder
} -match glob -result {1 {method_study: no runs of the static method in *}}

test input-1.6 {a missing carrier file fails} -body {
    set folder [study no_carrier]
    file delete [file join $folder carrier_after carrier_64.dat]
    run_study $folder
} -match glob -result {1 {method_study: missing file */carrier_64.dat}}

test input-1.6.before {a missing carrier file of the replaced method fails} -body {
    set folder [study no_carrier_before]
    file delete [file join $folder carrier_before carrier_64.dat]
    run_study $folder
} -match glob -result {1 {method_study: missing file */carrier_64.dat}}

test input-1.6.garbled {a garbled sweep of the replaced method fails} -body {
    set folder [study garbled_before]
    write_text [file join $folder static_before dnl.dat] " v-sweep vod\n 0 x\n"
    run_study $folder
} -match glob -result {1 {method_study: non-numeric value x at line 2 of */static_before/dnl.dat}}

test input-1.7 {a sweep with a fractional row missing fails} -body {
    set folder [study no_row]
    set path  [file join $folder static_after dnl.dat]
    set lines [split [string trim [read [set channel [open $path]]]] \n]
    close $channel
    write_text $path [join [lreplace $lines 70 70] \n]\n
    run_study $folder
} -match glob -result {1 {method_study: code 17.25 missing or out of order in *}}

if {![info exists ::env(KEEP)]} {file delete -force $scratch}
cleanupTests
