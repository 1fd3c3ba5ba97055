# ============================================================================
# envelope.test    Tests of the envelope study
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set here  [file dirname [file normalize [info script]]]
set root  [file dirname $here]
set cases [file join $here cases envelope]
lappend auto_path [file join $root envelope]
package require envelope 1.0
source [file join $root bench measure_lib.tcl]

set pi       [expr {acos(-1)}]
set channels [::envelope::read_channels [file join $root envelope channels.txt]]
set six      [::envelope::spectrum held 1.0 6]

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

proc within {actual expected relative} {
    if {abs($actual - $expected) <= $relative * abs($expected)} {
        return 1
    }
    return "$actual instead of $expected"
}

proc table {name} {
    ::envelope::read_channels [file join $::cases $name]
}

# Spectrum from {nu level} pairs with tau = 1 ns, so nu reads as GHz.
proc synthetic {points {tail -40}} {
    ::envelope::build_spectrum [lmap point $points {lindex $point 0}] \
        [lmap point $points {lindex $point 1}] $tail 1e-9
}

# Channel of 2 ns pulses, whose mask corners lie at nu = 0.325 and 0.4
set narrow [dict create channel 99 tp_s 2e-9 bandwidth_hz 499.2e6 inner_dbr -10.0 outer_dbr -18.0]

proc margin {points {tail -40}} {
    dict get [::envelope::mask_margin [synthetic $points $tail] $::narrow] margin_db
}

# ----------------------------------------------------------------------------
# Hand calculations
# ----------------------------------------------------------------------------

test hand-1.1 {energies of 0.15 V into 100 ohm} -body {
    list \
        [within [::envelope::energy rect     0.15 1e-9  100] 1.125e-13 1e-12] \
        [within [::envelope::energy triangle 0.15 1e-9  100] 3.75e-14  1e-12] \
        [within [::envelope::energy held     0.15 1e-10 100 6] 2.1875e-14 1e-12]
} -result {1 1 1}

# At f = 1/(4 tau) the hold's sinc is 2 sqrt 2 / pi and the six samples
# sum to sqrt 2 / 6, so the level is 2 / (9 pi) of the centre's.
test hand-1.2 {six holds at a quarter of the sample rate} -body {
    list \
        [within [::envelope::transform held 0.25e9 1e-9 6] [expr {1e-9 * 2 / (3 * $pi)}] 1e-12] \
        [within [::envelope::interpolate $six level 0.25] [expr {20 * log10(2 / (9 * $pi))}] 1e-9]
} -result {1 1}

test hand-1.3 {triangle at f = 1/tau is 2 tau / pi^2} -body {
    within [::envelope::transform triangle 1e9 1e-9] [expr {2e-9 / ($pi * $pi)}] 1e-12
} -result 1

test hand-1.4 {energy of the held envelope with its carrier} -body {
    within [::envelope::numeric_energy held 0.15 1e-10 100 4e10 6] 2.1875e-14 1e-6
} -result 1

# ----------------------------------------------------------------------------
# Closed forms against integration
# ----------------------------------------------------------------------------

test forms-1.1 {closed forms equal Simpson integration} -body {
    lmap {kind tau count} {rect 2e-9 1 triangle 2e-9 1 held 3e-10 6} {
        set f [expr {0.7 / $tau}]
        within [expr {abs([::envelope::transform $kind $f $tau $count])}] \
               [::envelope::numeric_transform $kind $f $tau $count] 1e-6
    }
} -result {1 1 1}

test forms-1.2 {aliased triangle equals the direct sum} -body {
    lmap count {5 6} {
        within [::envelope::aliased_transform 1.1e9 3e-10 $count] \
               [::envelope::transform held 1.1e9 3e-10 $count] 1e-3
    }
} -result {1 1}

test forms-1.3 {printed triangle transform is twice the integral at the centre} -body {
    format %.6f [expr {[::envelope::printed_transform triangle 0 1e-9] / [::envelope::numeric_transform triangle 0 1e-9]}]
} -result 2.000000

test forms-1.4 {printed energies: triangle three quarters, six holds six times} -body {
    list \
        [within [::envelope::printed_energy triangle 1 1e-9 50] [expr {0.75 * [::envelope::energy triangle 1 1e-9 50]}] 1e-12] \
        [within [::envelope::printed_energy held 1 1e-10 50 6] [expr {6 * [::envelope::energy held 1 1e-10 50 6]}] 1e-12]
} -result {1 1}

# ----------------------------------------------------------------------------
# Carrier image and codes
# ----------------------------------------------------------------------------

# Transform of the held pulse on its carrier by Simpson's rule, for the
# cosine and the sine carrier, and the largest modulus over 3600 phases.
proc carrier_level {tau count centre f} {
    set two_pi [expr {2 * $::pi}]
    set sums   {0.0 0.0 0.0 0.0}
    foreach piece [::envelope::pieces held $tau $count] {
        lassign $piece start stop level
        set h [expr {($stop - $start) / 400}]
        for {set i 0} {$i <= 400} {incr i} {
            set t [expr {$start + $i * $h}]
            set w [expr {($i == 0 || $i == 400 ? 1.0 : ($i % 2 ? 4.0 : 2.0)) * $level * $h / 3}]
            set c [expr {cos($two_pi * $centre * $t)}]
            set s [expr {sin($two_pi * $centre * $t)}]
            set e [expr {$two_pi * $f * $t}]
            lassign $sums cr ci sr si
            set sums [list [expr {$cr + $w * $c * cos($e)}] [expr {$ci - $w * $c * sin($e)}] \
                           [expr {$sr + $w * $s * cos($e)}] [expr {$si - $w * $s * sin($e)}]]
        }
    }
    lassign $sums cr ci sr si
    set best 0.0
    for {set k 0} {$k < 3600} {incr k} {
        set phase [expr {$::pi * $k / 3600}]
        set best  [expr {max($best, hypot(cos($phase) * $cr + sin($phase) * $sr, cos($phase) * $ci + sin($phase) * $si))}]
    }
    return [expr {20 * log10(2 * $best / [::envelope::transform held 0 $tau $count])}]
}

test image-1.1 {image level equals the pulse integrated on its carrier} -body {
    set centre 9484.8e6
    lmap offset {1.081e9 -1.081e9} {
        set level [::envelope::image_level held 210.61e-12 6 $centre $offset]
        expr {abs($level - [carrier_level 210.61e-12 6 $centre [expr {$centre + $offset}]]) < 0.01}
    }
} -result {1 1}

test image-1.2 {a far carrier leaves the mask margin} -body {
    set entry [::envelope::channel $channels 15]
    dict set entry centre_mhz 1e9
    dict set six tau 256e-12
    expr {abs([::envelope::image_margin held 256e-12 6 $entry] - [dict get [::envelope::mask_margin $six $entry] margin_db]) < 0.01}
} -result 1

test image-1.3 {the image lowers the margin at channel 15's edge} -body {
    format %.2f [::envelope::image_margin held 210.61e-12 6 [::envelope::channel $channels 15]]
} -result -0.50

test codes-1.1 {coded samples are the codes 43, 128 and 213} -body {
    lmap level [::envelope::levels coded 6] {expr {round(255 * $level)}}
} -result {43 128 213 213 128 43}

# ----------------------------------------------------------------------------
# Mask
# ----------------------------------------------------------------------------

test mask-1.1 {-9.99 dBr at the inner corner fails} -body {
    expr {[margin {{0 0} {0.325 -9.99} {0.35 -30} {2 -30}}] < 0}
} -result 1

test mask-1.2 {-10.01 dBr at the inner corner passes} -body {
    expr {[margin {{0 0} {0.325 -10.01} {0.35 -30} {2 -30}}] >= 0}
} -result 1

test mask-1.3 {-5 dBr just inside the inner corner is not judged} -body {
    expr {[margin {{0 0} {0.3249 -5} {0.325 -10.01} {0.35 -30} {2 -30}}] >= 0}
} -result 1

test mask-1.4 {-17.99 dBr at the outer corner fails} -body {
    expr {[margin {{0 0} {0.325 -12} {0.4 -17.99} {0.5 -30} {2 -30}}] < 0}
} -result 1

test mask-1.5 {-18.01 dBr at the outer corner passes} -body {
    expr {[margin {{0 0} {0.325 -12} {0.4 -18.01} {0.5 -30} {2 -30}}] >= 0}
} -result 1

test mask-1.6 {a far lobe at -17.99 dBr fails} -body {
    expr {[margin {{0 0} {0.325 -12} {0.4 -20} {1.5 -17.99} {2 -30}}] < 0}
} -result 1

test mask-1.7 {a tail bound above the outer level fails} -body {
    expr {[margin {{0 0} {0.325 -12} {0.4 -20} {2 -30}} -17.5] < 0}
} -result 1

test mask-2.1 {the worse zone is picked: inner} -body {
    ::envelope::mask_margin [synthetic {{0 0} {0.325 -10.5} {0.4 -20} {2 -30}}] $narrow
} -result {margin_db 0.5 zone inner}

test mask-2.2 {the worse zone is picked: outer} -body {
    ::envelope::mask_margin [synthetic {{0 0} {0.325 -12} {0.4 -18.5} {2 -30}}] $narrow
} -result {margin_db 0.5 zone outer}

# ----------------------------------------------------------------------------
# Bandwidth and rejection
# ----------------------------------------------------------------------------

test bandwidth-1.1 {499.9 MHz fails, 500.1 MHz passes} -body {
    lmap crossing {0.24995 0.25005} {
        set spectrum [synthetic [list {0 0} [list $crossing -10] {1 -30}]]
        list [format %.1f [expr {[::envelope::bandwidth $spectrum] / 1e6}]] \
             [::envelope::passes $spectrum $narrow bandwidth 1e-9]
    }
} -result {{499.9 0} {500.1 1}}

test bandwidth-1.2 {the outermost crossing counts} -body {
    set spectrum [synthetic {{0 0} {0.2 -10} {0.3 -20} {0.4 -9} {0.5 -10} {1 -30}}]
    format %.3f [expr {[::envelope::bandwidth $spectrum] / 1e6}]
} -result 1000.000

test bandwidth-1.3 {a spectrum still at -10 dBr at its end fails} -body {
    ::envelope::bandwidth [synthetic {{0 0} {1 -5}} -20]
} -returnCodes error -match glob -result {*still at -10*}

# A flat channel and a flat adjacent band at L dBr reject -L dB.
test rejection-1.1 {17.99 dB fails, 18.01 dB passes} -body {
    lmap level {-17.99 -18.01} {
        set spectrum [synthetic [list {0 0} {0.2496 0} [list 0.2496000001 $level] [list 3 $level]]]
        list [format %.2f [::envelope::rejection $spectrum $narrow]] \
             [::envelope::passes $spectrum $narrow rejection 1e-9]
    }
} -result {{17.99 0} {18.01 1}}

test rejection-1.2 {an adjacent band beyond the grid fails} -body {
    ::envelope::rejection [synthetic {{0 0} {0.5 -30}}] $narrow
} -returnCodes error -match glob -result {*beyond the spectrum's grid*}

# ----------------------------------------------------------------------------
# Search and the shortest duration
# ----------------------------------------------------------------------------

test search-1.1 {channel 15 edge: fails 0.01 ps below, passes 0.01 ps above} -body {
    set entry [::envelope::channel $channels 15]
    set low   [lindex [::envelope::search $six $entry {mask bandwidth} 50e-12 1000e-12 1e-12] 0 0]
    dict set six tau $low
    list [::envelope::passes $six $entry {mask bandwidth} [expr {$low - 1e-14}]] \
         [::envelope::passes $six $entry {mask bandwidth} [expr {$low + 1e-14}]] \
         [expr {abs([dict get [::envelope::mask_margin $six $entry] margin_db]) < 0.01}]
} -result {0 1 1}

test search-1.2 {least pick in both orders} -body {
    list [::envelope::least {{3 0.6e-9} {15 0.21e-9}}] \
         [::envelope::least {{15 0.21e-9} {3 0.6e-9}}]
} -result {{15 0.21e-9} {15 0.21e-9}}

test search-1.3 {shortest channel in both row orders} -body {
    set ascending  [::envelope::shortest [table two_ascending.txt] 6 50e-12 1000e-12 1e-12]
    set descending [::envelope::shortest [table two_descending.txt] 6 50e-12 1000e-12 1e-12]
    list [lindex $ascending 0] [expr {$ascending eq $descending}]
} -result {15 1}

test search-1.4 {committed tau_min.spice holds the shortest duration} -body {
    lassign [::envelope::shortest $channels 6 50e-12 2000e-12 1e-12] number tau
    set committed [::measure::read_tau [file join $root envelope tau_min.spice]]
    list $number [expr {$committed == double([format %.2f [expr {1e12 * $tau}]])}]
} -result {15 1}

test search-1.5 {a range reaching the search's first duration fails} -body {
    ::envelope::shortest $channels 6 300e-12 2000e-12 1e-12
} -returnCodes error -match glob -result {channel * passes down to the search's first duration*}

test search-1.6 {a backward search fails} -body {
    ::envelope::search $six [::envelope::channel $channels 3] mask 1e-9 5e-10 1e-12
} -returnCodes error -match glob -result {*runs backwards*}

test search-1.7 {unknown condition fails} -body {
    ::envelope::passes $six [::envelope::channel $channels 3] flatness 5e-10
} -returnCodes error -match glob -result {unknown condition flatness*}

# ----------------------------------------------------------------------------
# Sample count (design-review R6)
# ----------------------------------------------------------------------------

# Channel 16 of this table needs every side lobe under -23.5 dBr.  The
# highest lobes of six, seven and eight samples lie at -21.6, -22.9 and
# -24.2 dBr.
test count-1.1 {the added wide channel passes only at eight samples} -body {
    set entry [::envelope::channel [table wide_eight.txt] 16]
    lmap count {4 5 6 7 8} {
        set ranges [::envelope::search [::envelope::spectrum held 1.0 $count] $entry {mask bandwidth} 50e-12 2000e-12 1e-12]
        expr {[llength $ranges] ? [lindex $ranges 0 0] < 210e-12 : 0}
    }
} -result {0 0 0 0 1}

test count-1.2 {the added wide channel leaves tau_min unchanged} -body {
    expr {[::envelope::shortest [table wide_eight.txt] 6 50e-12 2000e-12 1e-12] eq
          [::envelope::shortest $channels 6 50e-12 2000e-12 1e-12]}
} -result 1

test count-1.3 {an empty passing set fails} -body {
    ::envelope::shortest [table never.txt] 6 50e-12 2000e-12 1e-12
} -returnCodes error -result {no channel meets its mask and the -10 dB bandwidth with 6 samples}

# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

test input-1.1 {the channel table holds channels 1 to 15} -body {
    list [dict keys $channels] [dict get $channels 15 tp_ns] [dict get $channels 7 bandwidth_mhz]
} -result {{1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} 0.74 1081.6}

test input-1.2 {garbled channel tables fail} -body {
    lmap {name pattern} {
        missing.txt      {no channel table *}
        bad_header.txt   {line 3 of * is not the header*}
        short_row.txt    {line 4 of * has 5 fields instead of 6}
        word.txt         {line 4 of *: bandwidth_mhz "wide" is not a number}
        twice.txt        {line 5 of *: channel 1 given twice}
        no_rows.txt      {no channel in *}
        negative_tp.txt  {line 4 of *: tp_ns of channel 1 is not positive}
        rising_mask.txt  {line 4 of *: mask of channel 1 is not two falling levels*}
        channel_zero.txt {line 4 of *: channel 0 is not a whole number*}
    } {
        catch {table $name} message
        string match $pattern $message
    }
} -result {1 1 1 1 1 1 1 1 1}

test input-1.3 {a channel not in the table fails} -body {
    ::envelope::channel $channels 16
} -returnCodes error -match glob -result {channel 16 is not in the table*}

test input-1.4 {a sample count of 0 fails} -body {
    ::envelope::spectrum held 1e-10 0
} -returnCodes error -result {sample count 0 is not a whole number of at least 1}

test input-1.5 {a sample count in words fails} -body {
    ::envelope::samples six
} -returnCodes error -result {sample count six is not a whole number of at least 1}

test input-1.6 {a negative duration fails} -body {
    ::envelope::transform rect 1e9 -1e-9
} -returnCodes error -result {duration -1e-9 is not a positive number}

test input-1.7 {an unknown envelope fails} -body {
    ::envelope::energy gauss 1 1e-9 50
} -returnCodes error -match glob -result {unknown envelope gauss*}

test input-1.8 {the reference's forms of a coded envelope fail} -body {
    list [catch {::envelope::printed_transform coded 1e9 1e-10 6} message] $message \
         [catch {::envelope::printed_energy coded 1 1e-10 50 6} message] $message
} -result {1 {the reference prints no transform of a coded envelope} 1 {the reference prints no energy of a coded envelope}}

test input-1.9 {study without a channel table fails} -body {
    list [catch {exec tclsh [file join $root envelope study.tcl] [file join $cases missing.txt] \
        [makeDirectory study_missing]} message] [string match "*study: no channel table*" $message]
} -result {1 1}

test input-1.10 {study with one argument fails} -body {
    list [catch {exec tclsh [file join $root envelope study.tcl] build} message] \
         [string match "*usage:*" $message]
} -result {1 1}

cleanupTests
