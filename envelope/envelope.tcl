# ============================================================================
# envelope.tcl    Spectra, energies and masks of pulse envelopes
# ============================================================================

package require Tcl 8.6
package provide envelope 1.0

namespace eval ::envelope {
    variable pi              [expr {acos(-1)}]

    variable inner_corner    0.65
    variable outer_corner    0.8
    variable bandwidth_level -10.0
    variable bandwidth_hz    500e6
    variable rejection_db    18.0

    # Levels are clamped here, so the exact nulls of a sinc stay finite.
    variable floor_db        -200.0

    # A 1/4096 step in f * tau puts every point on a bin of the FFT check.
    variable grid_step       [expr {1.0 / 4096}]
    variable grid_top        6.0

    variable kinds           {rect triangle held coded}
    variable code_levels     255
    variable columns         {channel centre_mhz bandwidth_mhz tp_ns inner_dbr outer_dbr}
    variable number          {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$}
}

# ----------------------------------------------------------------------------
# Arguments
# ----------------------------------------------------------------------------

proc ::envelope::fail {message} {
    return -code error -errorcode ENVELOPE $message
}

proc ::envelope::is_number {text} {
    variable number
    return [regexp $number $text]
}

proc ::envelope::check_kind {kind} {
    variable kinds
    if {$kind ni $kinds} {
        fail "unknown envelope $kind, one of [join $kinds {, }]"
    }
}

proc ::envelope::check_count {count} {
    if {![string is entier -strict $count] || $count < 1} {
        fail "sample count $count is not a whole number of at least 1"
    }
}

proc ::envelope::check_positive {value what} {
    if {![is_number $value] || !($value > 0) || $value > 1e300} {
        fail "$what $value is not a positive number"
    }
}

# ----------------------------------------------------------------------------
# Channel table
# ----------------------------------------------------------------------------

proc ::envelope::read_channels {path} {
    variable columns
    if {![file isfile $path]} {
        fail "no channel table $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    set table  [dict create]
    set header 0
    set row    0
    foreach line $lines {
        incr row
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        set entry  [dict create]
        if {!$header} {
            if {$fields ne $columns} {
                fail "line $row of $path is not the header \"[join $columns {  }]\""
            }
            set header 1
            continue
        }
        if {[llength $fields] != [llength $columns]} {
            fail "line $row of $path has [llength $fields] fields instead of [llength $columns]"
        }
        foreach name $columns value $fields {
            if {![is_number $value]} {
                fail "line $row of $path: $name \"$value\" is not a number"
            }
            dict set entry $name [expr {$name eq "channel" ? $value : double($value)}]
        }
        set number [dict get $entry channel]
        if {![string is entier -strict $number] || $number < 1} {
            fail "line $row of $path: channel $number is not a whole number of at least 1"
        }
        if {[dict exists $table $number]} {
            fail "line $row of $path: channel $number given twice"
        }
        foreach name {centre_mhz bandwidth_mhz tp_ns} {
            if {!([dict get $entry $name] > 0)} {
                fail "line $row of $path: $name of channel $number is not positive"
            }
        }
        if {!([dict get $entry inner_dbr] < 0) || [dict get $entry outer_dbr] > [dict get $entry inner_dbr]} {
            fail "line $row of $path: mask of channel $number is not two falling levels below 0 dBr"
        }
        dict set entry tp_s [expr {1e-9 * [dict get $entry tp_ns]}]
        dict set entry bandwidth_hz [expr {1e6 * [dict get $entry bandwidth_mhz]}]
        dict set table $number $entry
    }
    if {!$header} {
        fail "no header line in $path"
    }
    if {![dict size $table]} {
        fail "no channel in $path"
    }
    return $table
}

proc ::envelope::channel {table number} {
    if {![dict exists $table $number]} {
        fail "channel $number is not in the table ([join [dict keys $table] {, }])"
    }
    return [dict get $table $number]
}

# ----------------------------------------------------------------------------
# Envelopes
# ----------------------------------------------------------------------------
# Every envelope is centred on t = 0 with a peak of 1.  The rectangle and
# the triangle last tau, and the held envelope holds count samples of tau
# each.

# Triangle of duration count * tau sampled at the centre of each hold
proc ::envelope::samples {count} {
    check_count $count
    set levels {}
    for {set k 0} {$k < $count} {incr k} {
        lappend levels [expr {1.0 - abs(2 * $k - ($count - 1)) / double($count)}]
    }
    return $levels
}

# Samples of a held or a coded envelope.  Codes round halves up in whole
# numbers, as the benches' 43, 128 and 213 for six samples do, because
# 255 / 6 in floating point lies just under 42.5.
proc ::envelope::levels {kind count} {
    variable code_levels
    if {$kind ne "coded"} {
        return [samples $count]
    }
    check_count $count
    set levels {}
    for {set k 0} {$k < $count} {incr k} {
        set steps [expr {$count - abs(2 * $k - ($count - 1))}]
        set code  [expr {(2 * $code_levels * $steps + $count) / (2 * $count)}]
        lappend levels [expr {$code / double($code_levels)}]
    }
    return $levels
}

proc ::envelope::sample_times {count} {
    check_count $count
    set times {}
    for {set k 0} {$k < $count} {incr k} {
        lappend times [expr {$k - ($count - 1) / 2.0}]
    }
    return $times
}

# Each piece is {start stop offset slope}, over which the envelope is
# offset + slope * t.
proc ::envelope::pieces {kind tau {count 1}} {
    check_kind $kind
    check_positive $tau "duration"
    set half [expr {$tau / 2.0}]
    switch -- $kind {
        rect {
            return [list [list -$half $half 1.0 0.0]]
        }
        triangle {
            return [list \
                [list -$half 0.0 1.0 [expr {2.0 / $tau}]] \
                [list 0.0 $half 1.0 [expr {-2.0 / $tau}]]]
        }
        held - coded {
            set result {}
            foreach level [levels $kind $count] middle [sample_times $count] {
                set start [expr {($middle - 0.5) * $tau}]
                lappend result [list $start [expr {$start + $tau}] $level 0.0]
            }
            return $result
        }
    }
}

# ----------------------------------------------------------------------------
# Transforms
# ----------------------------------------------------------------------------

proc ::envelope::sinc {x} {
    if {abs($x) < 1e-9} {
        return [expr {1.0 - $x * $x / 6.0}]
    }
    return [expr {sin($x) / $x}]
}

# Closed forms of the Fourier transform, for a peak of 1
proc ::envelope::transform {kind f tau {count 1}} {
    variable pi
    check_kind $kind
    check_positive $tau "duration"
    switch -- $kind {
        rect {
            return [expr {$tau * [sinc [expr {$pi * $f * $tau}]]}]
        }
        triangle {
            set s [sinc [expr {$pi * $f * $tau / 2.0}]]
            return [expr {$tau / 2.0 * $s * $s}]
        }
        held - coded {
            set sum 0.0
            foreach level [levels $kind $count] middle [sample_times $count] {
                set sum [expr {$sum + $level * cos(2 * $pi * $f * $middle * $tau)}]
            }
            return [expr {$tau * [sinc [expr {$pi * $f * $tau}]] * $sum}]
        }
    }
}

# Held samples as the hold's sinc times the aliased triangle.  Samples sit
# half a hold off the origin when count is even, which alternates the
# sign of the images.
proc ::envelope::aliased_transform {f tau count {images 4000}} {
    variable pi
    check_count $count
    set duration [expr {$count * $tau}]
    set sum 0.0
    for {set m -$images} {$m <= $images} {incr m} {
        set sign [expr {($m * ($count - 1)) % 2 ? -1.0 : 1.0}]
        set sum  [expr {$sum + $sign * [transform triangle [expr {$f - $m / $tau}] $duration]}]
    }
    return [expr {[sinc [expr {$pi * $f * $tau}]] * $sum}]
}

# Equations (4), (8) and (11) of the reference as printed.  The phase
# factor of (11) has a modulus of 1 and is left out.  Its images take the
# triangle's transform in its corrected form, so only (11) itself is judged.
proc ::envelope::printed_transform {kind f tau {count 1}} {
    variable pi
    switch -- $kind {
        rect {
            return [transform rect $f $tau]
        }
        triangle {
            set s [sinc [expr {$pi * $f * $tau}]]
            return [expr {$tau * $s * $s}]
        }
        held {
            check_count $count
            set duration [expr {$count * $tau}]
            set sum 0.0
            for {set k 0} {$k < $count} {incr k} {
                set sum [expr {$sum + [transform triangle [expr {$f - $k / $tau}] $duration]}]
            }
            return [expr {[sinc [expr {$pi * $f * $tau}]] * $sum}]
        }
        default {
            fail "the reference prints no transform of a $kind envelope"
        }
    }
}

# Modulus by the composite Simpson rule over each piece
proc ::envelope::numeric_transform {kind f tau {count 1} {intervals 400}} {
    variable pi
    set real 0.0
    set imag 0.0
    foreach piece [pieces $kind $tau $count] {
        lassign $piece start stop offset slope
        set h [expr {($stop - $start) / $intervals}]
        set piece_real 0.0
        set piece_imag 0.0
        for {set i 0} {$i <= $intervals} {incr i} {
            set t      [expr {$start + $i * $h}]
            set weight [expr {$i == 0 || $i == $intervals ? 1.0 : ($i % 2 ? 4.0 : 2.0)}]
            set value  [expr {$weight * ($offset + $slope * $t)}]
            set piece_real [expr {$piece_real + $value * cos(2 * $pi * $f * $t)}]
            set piece_imag [expr {$piece_imag - $value * sin(2 * $pi * $f * $t)}]
        }
        set real [expr {$real + $piece_real * $h / 3.0}]
        set imag [expr {$imag + $piece_imag * $h / 3.0}]
    }
    return [expr {hypot($real, $imag)}]
}

# ----------------------------------------------------------------------------
# Energies
# ----------------------------------------------------------------------------
# Energy of amplitude * envelope * cos(2 pi fc t - phase) into a load.

proc ::envelope::energy {kind amplitude tau load {count 1}} {
    check_kind $kind
    check_positive $tau "duration"
    check_positive $load "load"
    set scale [expr {$amplitude * $amplitude / (2.0 * $load)}]
    switch -- $kind {
        rect     { return [expr {$scale * $tau}] }
        triangle { return [expr {$scale * $tau / 3.0}] }
        held - coded {
            set sum 0.0
            foreach level [levels $kind $count] {
                set sum [expr {$sum + $level * $level}]
            }
            return [expr {$scale * $tau * $sum}]
        }
    }
}

# Equations (5), (9) and (12) of the reference as printed
proc ::envelope::printed_energy {kind amplitude tau load {count 1}} {
    switch -- $kind {
        rect     { return [energy rect $amplitude $tau $load] }
        triangle { return [expr {[energy rect $amplitude $tau $load] / 4.0}] }
        held     { return [expr {$count * [energy held $amplitude $tau $load $count]}] }
        default  { fail "the reference prints no energy of a $kind envelope" }
    }
}

proc ::envelope::numeric_energy {kind amplitude tau load carrier {count 1} {phase 0.0}} {
    variable pi
    check_positive $load "load"
    check_positive $carrier "carrier frequency"
    set total 0.0
    foreach piece [pieces $kind $tau $count] {
        lassign $piece start stop offset slope

        # 64 intervals a carrier period, an even count
        set intervals [expr {2 * max(8, int(ceil(32 * ($stop - $start) * $carrier)))}]
        set h   [expr {($stop - $start) / $intervals}]
        set sum 0.0
        for {set i 0} {$i <= $intervals} {incr i} {
            set t      [expr {$start + $i * $h}]
            set weight [expr {$i == 0 || $i == $intervals ? 1.0 : ($i % 2 ? 4.0 : 2.0)}]
            set value  [expr {$amplitude * ($offset + $slope * $t) * cos(2 * $pi * $carrier * $t - $phase)}]
            set sum    [expr {$sum + $weight * $value * $value}]
        }
        set total [expr {$total + $sum * $h / 3.0}]
    }
    return [expr {$total / $load}]
}

# ----------------------------------------------------------------------------
# Spectra
# ----------------------------------------------------------------------------
# A spectrum holds levels in dBr on a grid of nu = f * tau, so one grid
# serves every duration.  The checks read tau from the spectrum, and a
# search sets it.  The tail bounds the level beyond the grid's end.

proc ::envelope::build_spectrum {nu levels tail tau} {
    check_positive $tau "duration"
    if {[llength $nu] < 2 || [llength $nu] != [llength $levels]} {
        fail "spectrum needs two or more points with one level each"
    }
    if {[lindex $nu 0] != 0} {
        fail "spectrum does not start at the centre"
    }
    if {![is_number $tail]} {
        fail "tail bound $tail is not a number"
    }

    # running power and the highest level from each point on
    set previous_nu    ""
    set previous_power 0.0
    set energy         0.0
    set power          {}
    foreach x $nu level $levels {
        if {![is_number $x] || ![is_number $level]} {
            fail "spectrum point $x $level is not a pair of numbers"
        }
        set linear [expr {10.0 ** ($level / 10.0)}]
        if {$previous_nu ne ""} {
            if {$x <= $previous_nu} {
                fail "spectrum grid not increasing at $x"
            }
            set energy [expr {$energy + ($x - $previous_nu) * ($linear + $previous_power) / 2.0}]
        }
        lappend power $energy
        set previous_nu    $x
        set previous_power $linear
    }
    set peak    {}
    set highest $tail
    foreach level [lreverse $levels] {
        set highest [expr {max($highest, $level)}]
        lappend peak $highest
    }
    set spectrum [dict create nu $nu level $levels power $power peak [lreverse $peak] \
        tail [expr {double($tail)}] tau [expr {double($tau)}]]

    # The search asks for the bandwidth at every step, so its crossing, or
    # the reason it has none, is found once here.
    variable bandwidth_level
    if {[catch {outer_crossing $spectrum $bandwidth_level} crossing]} {
        dict set spectrum crossing_error $crossing
    } else {
        dict set spectrum crossing $crossing
    }
    return $spectrum
}

proc ::envelope::spectrum {kind tau {count 1}} {
    variable grid_step
    variable grid_top
    variable floor_db
    variable pi
    set reference [transform $kind 0.0 1.0 $count]
    set points    [expr {int(round($grid_top / $grid_step))}]
    set nu        {}
    set levels    {}
    for {set i 0} {$i <= $points} {incr i} {
        set x     [expr {$i * $grid_step}]
        set value [expr {abs([transform $kind $x 1.0 $count]) / $reference}]
        lappend nu $x
        lappend levels [expr {$value > 0 ? max($floor_db, 20 * log10($value)) : $floor_db}]
    }

    # The sinc bounds the rectangle and the hold beyond the grid, its
    # square the triangle.
    set bound [expr {1.0 / ($pi * $grid_top)}]
    if {$kind eq "triangle"} {
        set bound [expr {4.0 * $bound * $bound}]
    }
    return [build_spectrum $nu $levels [expr {20 * log10($bound)}] $tau]
}

# Index of the last grid point at or below x
proc ::envelope::locate {values x} {
    return [lsearch -bisect -real $values $x]
}

proc ::envelope::interpolate {spectrum key x} {
    set nu [dict get $spectrum nu]
    if {$x < 0 || $x > [lindex $nu end]} {
        fail "nu = $x lies outside the spectrum's grid (0 to [lindex $nu end])"
    }
    set values [dict get $spectrum $key]
    set i [locate $nu $x]
    if {$i == [llength $nu] - 1} {
        return [lindex $values end]
    }
    lassign [lrange $nu $i $i+1] x0 x1
    lassign [lrange $values $i $i+1] v0 v1
    return [expr {$v0 + ($v1 - $v0) * ($x - $x0) / ($x1 - $x0)}]
}

# Highest level at nu and beyond
proc ::envelope::zone_peak {spectrum x} {
    set nu   [dict get $spectrum nu]
    set tail [dict get $spectrum tail]
    if {$x >= [lindex $nu end]} {
        return $tail
    }
    set i    [locate $nu $x]
    set edge [interpolate $spectrum level $x]
    return [expr {max($edge, [lindex [dict get $spectrum peak] $i+1])}]
}

# The outermost crossing of a level, where it stays below from then on
proc ::envelope::outer_crossing {spectrum limit} {
    set nu     [dict get $spectrum nu]
    set levels [dict get $spectrum level]
    if {[dict get $spectrum tail] >= $limit} {
        fail "spectrum may stay at $limit dBr or above beyond its grid"
    }
    set i [expr {[llength $nu] - 1}]
    while {$i >= 0 && [lindex $levels $i] < $limit} {
        incr i -1
    }
    if {$i < 0} {
        fail "spectrum never reaches $limit dBr"
    }
    if {$i == [llength $nu] - 1} {
        fail "spectrum is still at $limit dBr at the grid's end"
    }
    lassign [lrange $nu $i $i+1] x0 x1
    lassign [lrange $levels $i $i+1] v0 v1
    return [expr {$x0 + ($limit - $v0) / ($v1 - $v0) * ($x1 - $x0)}]
}

# ----------------------------------------------------------------------------
# Channel conditions
# ----------------------------------------------------------------------------

# Least margin below the mask, in dB, and the zone that sets it
proc ::envelope::mask_margin {spectrum channel} {
    variable inner_corner
    variable outer_corner
    set scale [expr {[dict get $spectrum tau] / [dict get $channel tp_s]}]
    set zones [list \
        inner $inner_corner [dict get $channel inner_dbr] \
        outer $outer_corner [dict get $channel outer_dbr]]
    set least ""
    foreach {zone corner limit} $zones {
        set margin [expr {$limit - [zone_peak $spectrum [expr {$corner * $scale}]]}]
        if {$least eq "" || $margin < $least} {
            set least $margin
            set worst $zone
        }
    }
    return [dict create margin_db $least zone $worst]
}

# -10 dB bandwidth in Hz, between the outermost crossings on both sides
proc ::envelope::bandwidth {spectrum} {
    if {[dict exists $spectrum crossing_error]} {
        fail [dict get $spectrum crossing_error]
    }
    return [expr {2.0 * [dict get $spectrum crossing] / [dict get $spectrum tau]}]
}

# Power in the channel over the power in one adjacent band of its width
proc ::envelope::rejection {spectrum channel} {
    set edge [expr {[dict get $channel bandwidth_hz] * [dict get $spectrum tau] / 2.0}]
    set far  [expr {3.0 * $edge}]
    if {$far > [lindex [dict get $spectrum nu] end]} {
        fail "adjacent band of channel [dict get $channel channel] reaches beyond the spectrum's grid"
    }
    set inside   [expr {2.0 * [interpolate $spectrum power $edge]}]
    set adjacent [expr {[interpolate $spectrum power $far] - [interpolate $spectrum power $edge]}]
    if {!($adjacent > 0)} {
        fail "no power in the adjacent band of channel [dict get $channel channel]"
    }
    return [expr {10 * log10($inside / $adjacent)}]
}

proc ::envelope::judge {spectrum channel} {
    variable bandwidth_hz
    variable rejection_db
    set mask      [mask_margin $spectrum $channel]
    set width     [bandwidth $spectrum]
    set rejection [rejection $spectrum $channel]
    return [dict create \
        margin_db     [dict get $mask margin_db] \
        zone          [dict get $mask zone] \
        bandwidth_mhz [expr {$width / 1e6}] \
        rejection_db  $rejection \
        mask          [expr {[dict get $mask margin_db] >= 0}] \
        bandwidth     [expr {$width >= $bandwidth_hz}] \
        rejection     [expr {$rejection >= $rejection_db}]]
}

# Level in dBr at an offset from the carrier with its image at negative
# frequencies added in phase
proc ::envelope::image_level {kind tau count centre offset {reference ""}} {
    if {$reference eq ""} {
        set reference [transform $kind 0.0 $tau $count]
    }
    set main  [expr {abs([transform $kind $offset $tau $count])}]
    set image [expr {abs([transform $kind [expr {2 * $centre + $offset}] $tau $count])}]
    return [expr {20 * log10(($main + $image) / $reference)}]
}

# Least margin below the mask with the carrier's image at negative
# frequencies added in phase, which bounds every carrier phase.  The scan
# reaches f * tau = 24, where the sum of both sinc bounds is -31.5 dBr, at
# a quarter of the spectra's resolution to keep it within seconds.
proc ::envelope::image_margin {kind tau count channel} {
    variable inner_corner
    variable outer_corner
    variable pi
    set grid_step [expr {1.0 / 1024}]
    set grid_top  24.0
    set centre    [expr {1e6 * [dict get $channel centre_mhz]}]
    set reference [transform $kind 0.0 $tau $count]
    set step      [expr {$grid_step / $tau}]
    set stop      [expr {round($grid_top / $grid_step)}]
    set beyond    [expr {20 * log10(2.0 / ($pi * $grid_top))}]
    set zones     [list \
        $inner_corner [dict get $channel inner_dbr] \
        $outer_corner [dict get $channel outer_dbr]]

    set least ""
    foreach {corner limit} $zones {
        set edge   [expr {$corner / [dict get $channel tp_s]}]
        set offsets [list $edge]
        for {set i [expr {int(floor($edge / $step)) + 1}]} {$i <= $stop} {incr i} {
            lappend offsets [expr {$i * $step}]
        }
        foreach offset $offsets {
            foreach side {1 -1} {
                if {$side < 0 && $offset >= $centre} {
                    continue
                }
                set margin [expr {$limit - [image_level $kind $tau $count $centre [expr {$side * $offset}] $reference]}]
                if {$least eq "" || $margin < $least} {
                    set least $margin
                }
            }
        }
        set least [expr {min($least, $limit - $beyond)}]
    }
    return $least
}

# ----------------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------------

proc ::envelope::passes {spectrum channel conditions tau} {
    variable bandwidth_hz
    variable rejection_db
    dict set spectrum tau $tau
    foreach condition $conditions {
        switch -- $condition {
            mask {
                if {[dict get [mask_margin $spectrum $channel] margin_db] < 0} {
                    return 0
                }
            }
            bandwidth {
                if {[bandwidth $spectrum] < $bandwidth_hz} {
                    return 0
                }
            }
            rejection {
                if {[rejection $spectrum $channel] < $rejection_db} {
                    return 0
                }
            }
            default {
                fail "unknown condition $condition, one of mask, bandwidth, rejection"
            }
        }
    }
    return 1
}

# Durations from first to last in steps, with each edge between a failing
# and a passing step bisected to a thousandth of a step.  Returns a list of
# {low high}, with "open" at an end of the search that a range reaches.
proc ::envelope::search {spectrum channel conditions first last step} {
    foreach {value what} [list $first "first duration" $last "last duration" $step "step"] {
        check_positive $value $what
    }
    if {$last <= $first} {
        fail "search from $first to $last runs backwards"
    }
    set count [expr {int(round(($last - $first) / $step))}]

    set ranges  {}
    set low     ""
    set before  0
    for {set i 0} {$i <= $count} {incr i} {
        set tau  [expr {$first + $i * $step}]
        set pass [passes $spectrum $channel $conditions $tau]
        if {$pass && !$before} {
            set low [expr {$i == 0 ? "open" : [edge $spectrum $channel $conditions [expr {$tau - $step}] $tau]}]
        } elseif {!$pass && $before} {
            lappend ranges [list $low [edge $spectrum $channel $conditions $tau [expr {$tau - $step}]]]
        }
        set before $pass
    }
    if {$before} {
        lappend ranges [list $low open]
    }
    return $ranges
}

# Bisection between a failing and a passing duration
proc ::envelope::edge {spectrum channel conditions failing passing} {
    for {set i 0} {$i < 10} {incr i} {
        set middle [expr {($failing + $passing) / 2.0}]
        if {[passes $spectrum $channel $conditions $middle]} {
            set passing $middle
        } else {
            set failing $middle
        }
    }
    return $passing
}

# The pair of the least value, the first of equal ones
proc ::envelope::least {pairs} {
    if {![llength $pairs]} {
        fail "nothing to choose from"
    }
    set best [lindex $pairs 0]
    foreach pair [lrange $pairs 1 end] {
        if {[lindex $pair 1] < [lindex $best 1]} {
            set best $pair
        }
    }
    return $best
}

# Shortest duration with which count samples meet the mask and the -10 dB
# bandwidth of any channel, as {channel seconds}.
proc ::envelope::shortest {table count first last step} {
    set shape [spectrum held 1.0 $count]
    set lows  {}
    dict for {number entry} $table {
        set ranges [search $shape $entry {mask bandwidth} $first $last $step]
        if {![llength $ranges]} {
            continue
        }
        set low [lindex $ranges 0 0]
        if {$low eq "open"} {
            fail "channel $number passes down to the search's first duration, [expr {1e12 * $first}] ps"
        }
        lappend lows [list $number $low]
    }
    if {![llength $lows]} {
        fail "no channel meets its mask and the -10 dB bandwidth with $count samples"
    }
    return [least $lows]
}
