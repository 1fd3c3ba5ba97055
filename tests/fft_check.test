# ============================================================================
# fft_check.test    Tests of the FFT check of envelope spectra
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
package require fileutil

set here    [file dirname [file normalize [info script]]]
set script  [file normalize [file join $here .. envelope fft_check.py]]
set cases   [file join $here cases fft_check]
set scratch [::fileutil::maketempdir -prefix fft_check]

set pi      [expr {acos(-1)}]
set samples 6
set tau     2.56e-10
set tp      7.4e-10

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

proc read_lines {path} {
    set channel [open $path r]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    return $lines
}

proc run_check {args} {
    set errors [file join $::scratch stderr.txt]
    if {[catch {exec python3 $::script {*}$args 2> $errors} output options]} {
        set status [lindex [dict get $options -errorcode] 2]
        set output ""
    } else {
        set status 0
    }
    set message [string trim [join [read_lines $errors] \n]]
    file delete $errors
    return [list $status [split $output \n] $message]
}

# A failed run reads as its exit status and whether stderr holds one line
# that matches the pattern.
proc failure {pattern args} {
    lassign [run_check {*}$args] status output message
    list $status [expr {[llength [split $message \n]] == 1}] [string match $pattern $message]
}

proc passes {args} {
    lassign [run_check {*}$args] status output message
    list $status [lindex $output end] $message
}

# ----------------------------------------------------------------------------
# Exact spectra
# ----------------------------------------------------------------------------

# Level in dBr of the hold's sinc times the sum over the sample centres,
# clamped at -200 dBr as the envelope study writes it.
proc exact_dbr {offset tau} {
    set x    [expr {$::pi * $offset * $tau}]
    set sinc [expr {$x == 0 ? 1.0 : sin($x) / $x}]
    set sum  0.0
    set dc   0.0
    for {set k 0} {$k < $::samples} {incr k} {
        set level [expr {1.0 - abs(2 * $k - ($::samples - 1)) / double($::samples)}]
        set t     [expr {($k - ($::samples - 1) / 2.0) * $tau}]
        set sum   [expr {$sum + $level * cos(2 * $::pi * $offset * $t)}]
        set dc    [expr {$dc + $level}]
    }
    set magnitude [expr {abs($sinc * $sum) / $dc}]
    if {$magnitude == 0} {
        return -200.0
    }
    expr {max(20 * log10($magnitude), -200.0)}
}

# Rows run from 0 to 3 / tau on the file's bin grid, with levels computed
# for level_tau.
proc exact_rows {level_tau} {
    set rows {}
    for {set bin 0} {$bin <= 3 * 4096} {incr bin} {
        set offset [expr {$bin / (4096 * $::tau)}]
        lappend rows [list $offset [exact_dbr $offset $level_tau]]
    }
    return $rows
}

# Offsets carry 17 digits. At 10 digits their rounding alone can exceed the
# grid tolerance of 1e-6 bin above bin 2000.
proc write_spectrum {name rows} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts $channel "# $name    Exact spectrum of the six-sample pulse"
    puts $channel "samples   = $::samples"
    puts $channel "tau_s     = $::tau"
    puts $channel "tp_s      = $::tp"
    puts $channel "channel   = 15"
    puts $channel "offset_hz  level_dbr"
    foreach row $rows {
        puts $channel [format "%.16e  %.6f" {*}$row]
    }
    close $channel
    return $path
}

proc shifted {rows bin change} {
    lset rows $bin 1 [expr {[lindex $rows $bin 1] + $change}]
}

# Bin 1000 lies at 954 MHz, above the mask edge of 878 MHz, where the
# midpoint sampling adds only 0.0002 dB. Bin 500 lies below the edge.
# Bin b is on line b + 7.
set exact_rows [exact_rows $tau]
set exact      [write_spectrum exact.txt      $exact_rows]
set raised_021 [write_spectrum raised_021.txt [shifted $exact_rows 1000 0.21]]
set raised_019 [write_spectrum raised_019.txt [shifted $exact_rows 1000 0.19]]
set below_edge [write_spectrum below_edge.txt [shifted $exact_rows 500 0.5]]
set double_tau [write_spectrum double_tau.txt [exact_rows [expr {2 * $tau}]]]

# The midpoint-sampled FFT exceeds the exact transform by x / sin(x) with
# x = pi f tau / 64, which is largest at the last row, f = 3 / tau.
set midpoint [expr {3 * $pi / 64}]
set midpoint [format %.4f [expr {20 * log10($midpoint / sin($midpoint))}]]

# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

test fft-1.1 {exact spectrum differs by the midpoint factor alone} -body {
    lassign [run_check $exact] status output message
    list $status $message [lindex $output end] \
         [string match "*/exact.txt: 11367 points in the mask region,\
                        largest difference $midpoint dB at 1.17e+10 Hz" [lindex $output 0]]
} -result {0 {} {fft check: 1 files agree within 0.2 dB} 1}

test fft-2.1 {mask level raised by 0.21 dB fails on its own line} -body {
    failure "*/raised_021.txt:1007: level * over the 0.2 dB limit in 1 of 11367 rows" $raised_021
} -result {1 1 1}

test fft-2.2 {mask level raised by 0.19 dB passes} -body {
    passes $raised_019
} -result {0 {fft check: 1 files agree within 0.2 dB} {}}

test fft-3.1 {level below the mask edge changed by 0.5 dB is not compared} -body {
    passes $below_edge
} -result {0 {fft check: 1 files agree within 0.2 dB} {}}

test fft-4.1 {levels computed for twice the file's tau fail} -body {
    failure "*/double_tau.txt:*: level * over the 0.2 dB limit in * of 11367 rows" $double_tau
} -result {1 1 1}

# ----------------------------------------------------------------------------
# Faulty input
# ----------------------------------------------------------------------------
# Each fault file is short.txt with one fault, on the 1 GHz row where the
# fault lies in a row.

test fft-5.1 {short spectrum that the fault files start from passes} -body {
    passes [file join $cases short.txt]
} -result {0 {fft check: 1 files agree within 0.2 dB} {}}

test fft-5.2 {missing file fails} -body {
    failure "*/absent.txt: cannot read the file (No such file or directory)" \
        [file join $scratch absent.txt]
} -result {1 1 1}

test fft-5.3 {missing tau_s fails at the header} -body {
    failure "*/missing_key.txt:5: key tau_s is missing before the header" \
        [file join $cases missing_key.txt]
} -result {1 1 1}

test fft-5.4 {row without a level fails} -body {
    failure "*/garbled_row.txt:11: the row holds 1 field instead of an offset and a level" \
        [file join $cases garbled_row.txt]
} -result {1 1 1}

test fft-5.5 {level of nan fails} -body {
    failure "*/non_numeric.txt:11: 'nan' is not a number" [file join $cases non_numeric.txt]
} -result {1 1 1}

test fft-5.6 {offset a quarter bin off the grid fails} -body {
    failure "*/off_grid.txt:11: offset * is 1024.250000 bins, off the FFT grid" \
        [file join $cases off_grid.txt]
} -result {1 1 1}

test fft-5.7 {no file argument fails} -body {
    failure "fft_check.py: no spectrum file given*"
} -result {1 1 1}

file delete -force $scratch
cleanupTests
