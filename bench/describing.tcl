# ============================================================================
# describing.tcl    Sampled DNL by describing functions, a trial
# ============================================================================
# tclsh bench/describing.tcl DIR ?PEAK? reads bits_CODE.dat of dnl_bits.sp
# and prints the DNL that the bits and their running sums give.

source [file join [file dirname [file normalize [info script]]] measure_lib.tcl]

set codes {0 1 2 3 4 7 8 15 16 31 32 63 64 127 128 255}
set points 512

proc describe {inputs outputs amplitude} {
    global points
    set pi [expr {acos(-1)}]
    set sum 0.0
    for {set j 0} {$j < $points} {incr j} {
        set theta [expr {2 * $pi * $j / $points}]
        set v [expr {min([lindex $inputs end], max([lindex $inputs 0], $amplitude * sin($theta)))}]
        set sum [expr {$sum + [::measure::value_at $inputs $outputs $v] * sin($theta)}]
    }
    return [expr {2.0 * $sum / $points}]
}

proc chord {xs ys x} {
    set n [llength $xs]
    for {set i 1} {$i < $n - 1} {incr i} {
        if {$x <= [lindex $xs $i]} {
            break
        }
    }
    set x0 [lindex $xs [expr {$i - 1}]]
    set x1 [lindex $xs $i]
    set y0 [lindex $ys [expr {$i - 1}]]
    set y1 [lindex $ys $i]
    return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
}

lassign $argv dir peak
if {$peak eq ""} {
    set peak 0.3
}
foreach code $codes {
    set table [::measure::read_table [file join $dir bits_$code.dat]]
    set value($code) [describe [::measure::column $table v-sweep] [::measure::column $table vod] $peak]
}

# bits and the compression of their running sums
set xs {0.0}
set ys {0.0}
set shares {}
for {set j 0} {$j < 8} {incr j} {
    set alone [expr {$value([expr {1 << $j}]) - $value(0)}]
    set share [expr {$j == 0 ? $alone : [chord $ys $xs $alone]}]
    lappend shares $share
    lappend xs [expr {[lindex $xs end] + $share}]
    lappend ys [expr {$value([expr {(2 << $j) - 1}]) - $value(0)}]
}
set volts {}
for {set c 0} {$c < 256} {incr c} {
    set x 0.0
    for {set k 0} {$k < 8} {incr k} {
        if {($c >> $k) & 1} {
            set x [expr {$x + [lindex $shares $k]}]
        }
    }
    lappend volts [expr {$value(0) + [chord $xs $ys $x]}]
}
set figures [::measure::dnl_figures $volts]
set lsb [expr {1e-3 * [dict get $figures lsb_mv]}]
foreach step {1 2 3 4 5 6 7 8 16 32 64 128 255} {
    dict set figures dnl_$step [expr {([lindex $volts $step] - [lindex $volts $step-1]) / $lsb - 1}]
}
foreach {name number} $figures {
    puts "$name = [::measure::format_value $number]"
}
