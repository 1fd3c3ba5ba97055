# ============================================================================
# gmid.test    Tests of the device tables and matching fit
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set here  [file dirname [file normalize [info script]]]
set root  [file dirname $here]
set cases [file join $here cases gmid]
lappend auto_path [file join $root gmid]
package require gmid 1.0

# Scratch folders go to /tmp so that a test killed halfway leaves nothing
# in the work tree.
set scratch [file join /tmp gmid_test_[pid]]
configure -tmpdir $scratch

set linear  [file join $cases linear.txt]
set build   [file join $root build gmid tables]
set limits  [file join $root signoff dca.limits.toml]
set driver  [file join $root gmid build.tcl]
set pdk     $::env(PDK_ROOT)


# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

proc within {actual expected relative} {
    if {abs($actual - $expected) <= $relative * abs($expected)} {
        return 1
    }
    return "$actual instead of $expected"
}

proc case {name} {
    file join $::cases $name
}

# Message of a call that fails with the package's error code, "passed" if
# it returns, and the Tcl error marked as such otherwise.
proc failure {script} {
    if {[catch {uplevel 1 $script} message options]} {
        if {[dict get $options -errorcode] ne "GMID"} {
            return "not GMID: $message"
        }
        return $message
    }
    return passed
}

# 1 when gm/ID of the linear table is found at the bias, 0 when the lookup
# fails with the package's error code.  Unnamed biases sit mid-grid.
proc reached {args} {
    set bias [dict merge {l 1.5 vds 0.2 vsb 0.2} $args]
    set message [failure {::gmid::lookup $::linear gm_id {*}$bias}]
    if {[string match "not GMID:*" $message]} {
        return $message
    }
    expr {$message eq "passed" ? 1 : 0}
}

# Gate voltage solved at L 1, VSB 0, VDS 0.1, or the failure
proc solved {name given target} {
    if {[catch {::gmid::lookup [case $name] vgs l 1 vds 0.1 vsb 0 $given $target} value]} {
        return $value
    }
    format %.6f $value
}

proc linear {quantity args} {
    ::gmid::lookup $::linear $quantity {*}$args
}

# Currents from per-step increments, starting at 0 A.
proc accumulate {steps} {
    set current 0.0
    set currents [list $current]
    foreach step $steps {
        set current [expr {$current + $step}]
        lappend currents $current
    }
    return $currents
}

proc gates {count step} {
    set values {}
    for {set i 0} {$i < $count} {incr i} {
        lappend values [expr {$i * $step}]
    }
    return $values
}

# Linear-region current with a soft threshold and mobility degradation
proc smooth_current {vgs threshold} {
    set overdrive [expr {0.045 * log(1 + exp(($vgs - $threshold) / 0.045))}]
    expr {2e-4 * 0.05 * $overdrive / (1 + 0.8 * $overdrive)}
}

# ----------------------------------------------------------------------------
# Table edges
# ----------------------------------------------------------------------------
# The linear table spans L 1 to 2 um, VSB 0 to 0.4 V, VDS 0.1 to 0.3 V and
# VGS 0 to 0.3 V.  At L 1, VSB 0, VDS 0.1 its gm/ID falls 26, 25, 24, 23
# and its ID/W rises 1e-6, 1e-5, 1e-4, 1e-3.

test edge-1.1 {length: 0.999 fails, 1 and 2 pass, 2.001 fails} -body {
    lmap length {0.999 1 2 2.001} {reached l $length vgs 0.1}
} -result {0 1 1 0}

test edge-1.2 {drain voltage: 0.099 fails, 0.1 and 0.3 pass, 0.301 fails} -body {
    lmap vds {0.099 0.1 0.3 0.301} {reached vds $vds vgs 0.1}
} -result {0 1 1 0}

test edge-1.3 {bulk bias: -0.001 fails, 0 and 0.4 pass, 0.401 fails} -body {
    lmap vsb {-0.001 0 0.4 0.401} {reached vsb $vsb vgs 0.1}
} -result {0 1 1 0}

test edge-1.4 {gate voltage: -0.001 fails, 0 and 0.3 pass, 0.301 fails} -body {
    lmap vgs {-0.001 0 0.3 0.301} {reached vgs $vgs}
} -result {0 1 1 0}

test edge-1.5 {gm/ID: above the peak 26 and below the lowest 23 fail} -body {
    lmap target {26.01 25.99 23.01 22.99} {reached l 1 vds 0.1 vsb 0 gm_id $target}
} -result {0 1 1 0}

test edge-1.6 {ID/W: outside 1e-6 to 1e-3 fails, zero and negative fail} -body {
    lmap target {0.99e-6 1.01e-6 0.99e-3 1.01e-3 0 -1e-4} {reached l 1 vds 0.1 vsb 0 id_w $target}
} -result {0 1 1 0 0 0}

test edge-1.7 {ID/W and gm/ID equal to the curve's end values pass} -body {
    list [solved linear.txt id_w 1e-6] [solved linear.txt id_w 1e-3] \
         [solved linear.txt gm_id 26] [solved linear.txt gm_id 23]
} -result {0.000000 0.300000 0.000000 0.300000}

test edge-1.8 {the messages name the value and the range} -body {
    list \
        [failure {linear gm_id l 2.001 vds 0.2 vsb 0.2 vgs 0.1}] \
        [failure {linear gm_id l 1 vds 0.1 vsb 0 gm_id 26.01}]
} -match glob -result {{length 2.001 is outside the table's 1.0 to 2.0} {gm/ID 26.01 is outside the table's 23.0* to 26.0* at this bias}}

# ----------------------------------------------------------------------------
# Interpolation
# ----------------------------------------------------------------------------
# At L 1.25, VSB 0.3, VDS 0.15, VGS 0.22 every bracket has its own fraction
# and the formulas of linear.txt give the values below.

set point {l 1.25 vsb 0.3 vds 0.15}

test interp-1.1 {linear quantities, multilinear in all four voltages} -body {
    lmap {quantity expected} {
        gm_id  22.25
        gds_id 1.408
        vdsat  0.16
        cgg_w  2.47e-9
        cgd_w  1.15e-10
        cdd_w  2.3e-10
    } {
        within [linear $quantity {*}$point vgs 0.22] $expected 1e-12
    }
} -result {1 1 1 1 1 1}

test interp-1.2 {ID/W and fT exact on exponentials} -body {
    list \
        [within [linear id_w {*}$point vgs 0.22] [expr {10 ** -3.8}] 1e-12] \
        [within [linear ft {*}$point vgs 0.22] [expr {1e8 * 2 ** 1.95}] 1e-12]
} -result {1 1}

test interp-1.3 {a grid point returns its row} -body {
    list \
        [within [linear id_w l 2 vsb 0.4 vds 0.3 vgs 0.3] 0.004 1e-12] \
        [linear gm_id l 2 vsb 0.4 vds 0.3 vgs 0.3]
} -result {1 20.0}

test reverse-1.1 {gm/ID 22.25 and ID/W 10^-3.8 both give VGS 0.22} -body {
    list \
        [within [linear vgs {*}$point gm_id 22.25] 0.22 1e-12] \
        [within [linear vgs {*}$point id_w [expr {10 ** -3.8}]] 0.22 1e-12]
} -result {1 1}

test reverse-1.2 {quantities at a solved gate voltage} -body {
    list \
        [within [linear id_w {*}$point gm_id 22.25] [expr {10 ** -3.8}] 1e-12] \
        [within [linear gm_id {*}$point id_w [expr {10 ** -3.8}]] 22.25 1e-12]
} -result {1 1}

# ----------------------------------------------------------------------------
# gm/ID peak
# ----------------------------------------------------------------------------
# Both tables hold two humps over VGS 0 to 0.4: 5, 20, 10, 15, 5 and
# 5, 15, 10, 20, 5.  A target is solved on the falling side of the higher.

test peak-1.1 {larger hump first} -body {
    list [solved twin_first.txt gm_id 17.5] [solved twin_first.txt gm_id 12]
} -result {0.125000 0.330000}

test peak-1.2 {larger hump second} -body {
    list [solved twin_second.txt gm_id 17.5] [solved twin_second.txt gm_id 12]
} -result {0.316667 0.353333}

test peak-1.3 {both peaks are 20 and both lowest values 5} -body {
    lmap name {twin_first.txt twin_second.txt} {
        lmap target {20.01 19.99 5.01 4.99} {
            string is double -strict [solved $name gm_id $target]
        }
    }
} -result {{0 1 1 0} {0 1 1 0}}

# The least ID/W lies first in one table and second in the other, as where
# drain leakage at VGS 0 exceeds the subthreshold current.  The least gm/ID
# after the peak lies last in one and inside the sweep in the other.

test least-1.1 {ID/W 1.5e-6 solved where the curve rises, least first or second} -body {
    list [solved least_last.txt id_w 1.5e-6] [solved least_inside.txt id_w 1.5e-6]
} -result {0.058496 0.117609}

test least-1.2 {gm/ID 5 solved after the peak, least last or inside} -body {
    list [solved least_last.txt gm_id 5] [solved least_inside.txt gm_id 5]
} -result {0.371429 0.188235}

# ----------------------------------------------------------------------------
# Threshold by the maximum-slope line
# ----------------------------------------------------------------------------
# Two slope humps at 10 mV steps.  The higher peaks at 200 A/V with equal
# neighbours, so VT = VGS - ID / 200 - VDS / 2 with VDS = 10 mV.

test slope-1.1 {higher slope first: VT 10 mV at the peak 30 mV} -body {
    set currents [accumulate {0 1 2 2 1 0 0 0.5 1 1 0.5 0}]
    lassign [::gmid::extract_linear [gates 13 0.01] $currents 0.01] vt beta
    list [format %.6f $vt] [format %.1f $beta]
} -result {0.010000 20000.0}

test slope-1.2 {higher slope second: VT 55 mV at the peak 90 mV} -body {
    set currents [accumulate {0 0.5 1 1 0.5 0 0 1 2 2 1 0}]
    lassign [::gmid::extract_linear [gates 13 0.01] $currents 0.01] vt beta
    list [format %.6f $vt] [format %.1f $beta]
} -result {0.055000 20000.0}

# The curve's steepest point lies 2.7 mV above a sample at the first
# threshold and 2.3 mV below one at the second, so the parabola's peak
# falls on either side of the sampled peak.
test slope-1.3 {10 mV samples match a dense 0.1 mV search within 0.5 mV} -body {
    set vds  0.05
    set step 1e-4
    lmap threshold {0.35 0.355} {
        set best 0.0
        for {set k 1} {$k < 12000} {incr k} {
            set vgs   [expr {$k * $step}]
            set slope [expr {([smooth_current [expr {$vgs + $step}] $threshold] \
                - [smooth_current [expr {$vgs - $step}] $threshold]) / (2 * $step)}]
            if {$slope > $best} {
                set best  $slope
                set dense [expr {$vgs - [smooth_current $vgs $threshold] / $slope - $vds / 2}]
            }
        }
        set gates    [gates 121 0.01]
        set currents [lmap vgs $gates {smooth_current $vgs $threshold}]
        lassign [::gmid::extract_linear $gates $currents $vds] vt beta
        list [expr {abs($vt - $dense) < 0.5e-3}] [within $beta [expr {$best / $vds}] 1e-3]
    }
} -result {{1 1} {1 1}}

test slope-1.4 {a slope rising to the sweep's end and a short sweep fail} -body {
    list \
        [failure {::gmid::extract_linear [gates 6 0.01] {0 1 4 9 16 25} 0.05}] \
        [failure {::gmid::extract_linear [gates 4 0.01] {0 1 3 4} 0.05}]
} -match glob -result {{the slope peaks at the end of the sweep*} {a linear-region curve needs at least 5 points*}}

test deviation-1.1 {mean and sample deviation, one value fails} -body {
    lassign [::gmid::deviation {1 2 3 4}] mean sigma
    list $mean [within $sigma [expr {sqrt(5.0 / 3)}] 1e-12] [failure {::gmid::deviation {1}}]
} -result {2.5 1 {a deviation needs at least two values}}

# ----------------------------------------------------------------------------
# Pelgrom fit
# ----------------------------------------------------------------------------

test pelgrom-1.1 {exact data returns A = 3 exactly} -body {
    lindex [::gmid::pelgrom_fit {{1 1 3 5} {4 1 1.5 5} {0.5 0.5 6 5}}] 0
} -result 3.0

test pelgrom-1.2 {standard error is A / sqrt(2 K (n - 1)) for exact data} -body {
    set points [lmap geometry {{0.5 0.13} {1.0 0.25} {1.0 1.0} {4.0 1.0} {10.0 2.0}} {
        lassign $geometry w l
        list $w $l [expr {3.0 / sqrt($w * $l)}] 200
    }]
    lassign [::gmid::pelgrom_fit $points] coefficient error
    list [within $coefficient 3.0 1e-12] [within $error [expr {3.0 / sqrt(2 * 5 * 199)}] 1e-12]
} -result {1 1}

test pelgrom-1.3 {one sample, a zero or negative value and no point fail} -body {
    lmap points {
        {{1 1 3 5} {4 1 1.5 1}}
        {{1 1 3 5} {4 1 0 5}}
        {{1 1 3 5} {4 1 -1.5 5}}
        {{1 0 3 5}}
        {}
    } {
        failure {::gmid::pelgrom_fit $points}
    }
} -match glob -result {{*fewer than two samples} {*not positive} {*not positive} {*not positive} {*at least one geometry}}

test pelgrom-2.1 {the fit file reads per device} -body {
    dict get [::gmid::read_pelgrom [case pelgrom.txt]] pmos
} -result {a_vt 3.097 a_vt_error 0.069 a_beta 0.747 a_beta_error 0.017}

test pelgrom-2.2 {garbled fit files fail} -body {
    lmap {name pattern} {
        missing.txt           {no Pelgrom fit *}
        empty.txt             {no header line in *}
        pelgrom_header.txt    {line 5 of * is not the header*}
        pelgrom_short.txt     {line 6 of * has 7 fields instead of 8}
        pelgrom_word.txt      {line 6 of *: a_vt_error "small" is not a number*}
        pelgrom_zero.txt      {line 6 of *: a coefficient is not positive}
        pelgrom_no_device.txt {no device in *}
    } {
        string match $pattern [failure {::gmid::read_pelgrom [case $name]}]
    }
} -result {1 1 1 1 1 1 1}

# ----------------------------------------------------------------------------
# Table files
# ----------------------------------------------------------------------------

test table-1.1 {a table reads its grid and columns} -body {
    set table [::gmid::read_table [case small.txt]]
    list [dict get $table lengths] [dict get $table bulk] [dict get $table gate] \
         [dict get $table values gm_id] [dict get $table values id_w]
} -result {1.0 0.0 {0.0 0.1 2} {20.0 19.0 20.0 19.0} {1e-6 1e-5 1e-6 1e-5}}

test table-1.2 {garbled tables fail} -body {
    lmap {name pattern} {
        missing.txt     {no table *}
        empty.txt       {* has no data line}
        no_data.txt     {* has no data line}
        bad_columns.txt {* has columns vgs id_w gm_id gds_id ft vdsat cgg_w cgd_w instead of *}
        nan_field.txt   {*: data row 2 holds a field that is not a number*}
        short_row.txt   {*: data row 3 has 8 fields instead of 9}
        row_count.txt   {* has 3 rows instead of 4}
        wrong_gate.txt  {*: data row 2 is at gate voltage 0.2 instead of 0.1}
    } {
        string match $pattern [failure {::gmid::read_table [case $name]}]
    }
} -result {1 1 1 1 1 1 1 1}

test table-1.3 {a table loads once and an unknown device fails} -body {
    set folder [makeDirectory cache]
    file copy [case small.txt] [file join $folder nmos_tt_27.txt]
    set first [::gmid::table $folder nmos tt 27]
    file delete [file join $folder nmos_tt_27.txt]
    list [expr {[::gmid::table $folder nmos tt 27] eq $first}] \
         [::gmid::lookup $first gm_id l 1 vds 0.1 vsb 0 vgs 0.05] \
         [failure {::gmid::table $folder resistor tt 27}]
} -cleanup {
    removeDirectory cache
} -match glob -result {1 19.5 {unknown device resistor*}}

test lookup-1.1 {malformed lookups fail} -body {
    lmap arguments {
        {gm_id l 1.5 vds 0.2 vsb 0.2 vgs}
        {gm_id l 1.5 vds 0.2 vsb 0.2 vgs 0.1 gm_id 20}
        {gm_id l 1.5 vds 0.2 vsb 0.2 vbs 0.1 vgs 0.1}
        {gain l 1.5 vds 0.2 vsb 0.2 vgs 0.1}
        {gm_id l 1.5 vsb 0.2 vgs 0.1}
        {gm_id l 1.5 vds 0.2 vsb 0.2 vgs low}
    } {
        failure {linear {*}$arguments}
    }
} -match glob -result {{lookup takes NAME VALUE pairs*} {give exactly one of*} {unknown bias vbs} {unknown quantity gain*} {no vds given} {vgs low is not a number}}

# ----------------------------------------------------------------------------
# Logs and sweeps
# ----------------------------------------------------------------------------

test log-1.1 {a complete log of 8 rows passes} -body {
    ::gmid::check_log [case log_good.txt] 8
} -result {}

test log-1.2 {garbled logs fail} -body {
    lmap {name pattern} {
        missing.txt        {no ngspice log *}
        log_error.txt      {*: Error: no such vector id_w}
        log_rows.txt       {* reports 7 rows instead of 8}
        log_unfinished.txt {* does not report the end of the run}
    } {
        string match $pattern [failure {::gmid::check_log [case $name] 8}]
    }
} -result {1 1 1 1}

test sweep-1.1 {a sweep reads as magnitudes} -body {
    ::gmid::read_sweep [case sweep.txt] 2 5
} -result {{0.0 0.01 0.02 0.03 0.04} {{1e-9 2e-6 5e-6 9e-6 1.4e-5} {2e-9 3e-6 7e-6 1.2e-5 1.8e-5}}}

test sweep-1.2 {garbled sweeps fail} -body {
    lmap {name pattern} {
        missing.txt     {no sweep data *}
        empty.txt       {* has 0 rows instead of 5}
        sweep_rows.txt  {* has 4 rows instead of 5}
        sweep_short.txt {*: row 3 has 2 fields instead of 3}
        sweep_nan.txt   {*: row 2: "nan" is not a number}
    } {
        string match $pattern [failure {::gmid::read_sweep [case $name] 2 5}]
    }
} -result {1 1 1 1 1}

# ----------------------------------------------------------------------------
# Corners and kit
# ----------------------------------------------------------------------------

test corners-1.1 {temperatures rise whatever the corners' order} -body {
    lmap name {corners_falling.toml corners_rising.toml} {
        ::gmid::corner_temperatures [::gmid::read_corners [case $name]]
    }
} -result {{-40 27 85} {-40 27 85}}

test corners-1.2 {a corner reads as process, supply and temperature} -body {
    dict get [::gmid::read_corners [case corners_falling.toml]] ss_cold
} -result {ss 1.08 -40}

test corners-1.3 {limits without corners, a corner without temp and no file fail} -body {
    lmap name {no_corners.toml corner_no_temp.toml missing.toml} {
        failure {::gmid::read_corners [case $name]}
    }
} -match glob -result {{no corners in *} {a corner in * has no temp} {no limits file *}}

test kit-1.1 {an unknown kit fails} -body {
    ::gmid::kit_models $pdk nokit
} -returnCodes error -match glob -result {kit nokit has no lv MOS tables here*}

test kit-1.2 {the driver stops on an unknown kit and leaves its folder} -body {
    set folder [makeDirectory build_nokit]
    makeFile {} keep.txt $folder
    set code [catch {exec tclsh $driver -root $pdk -kit nokit -limits $limits $folder} message]
    list $code [string match "*gmid: kit nokit has no lv MOS tables here*" $message] \
         [lmap path [glob -directory $folder *] {file tail $path}]
} -cleanup {
    removeDirectory build_nokit
} -result {1 1 keep.txt}

test kit-1.3 {a kit folder without the model library fails} -body {
    set folder [makeDirectory kit_root]
    list [failure {::gmid::kit_models $folder ihp-sg13g2}] [failure {::gmid::kit_spiceinit $folder ihp-sg13g2}]
} -cleanup {
    removeDirectory kit_root
} -match glob -result {{no model library *cornerMOSlv.lib} {no .spiceinit *}}

test kit-1.4 {processes in library order without mismatch and statistics} -body {
    list [::gmid::processes [case models/cornerMOSlv.lib]] \
         [failure {::gmid::processes [case no_sections.lib]}]
} -match glob -result {{tt ss ff} {no mos_ corner sections in *}}

test kit-1.5 {mismatch parameters read per device} -body {
    list [::gmid::kit_mismatch [case models/cornerMOSlv.lib] pmos] \
         [failure {::gmid::kit_mismatch [case no_sections.lib] nmos}]
} -match glob -result {{delvto 0.002 factuo 0.003 width 0.004 length 0.002} {no mismatch parameters *}}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
# The stand-in ngspice exits 1 on the deck of the folder named crash, as a
# simulator that crashed, and 0 on every other.

test run-1.1 {a crashed ngspice is reported with its folder} -setup {
    set bin  [makeDirectory fake_bin]
    set fake [makeFile "#!/bin/sh\ncase \"\$2\" in\n    */crash/*) exit 1 ;;\nesac\nexit 0" ngspice $bin]
    file attributes $fake -permissions 0755
    set path $::env(PATH)
    set ::env(PATH) $bin:$path
} -body {
    set clean [makeDirectory clean]
    set crash [makeDirectory crash]
    set failures [::gmid::run_all [list $clean $crash] $pdk ihp-sg13g2 2]
    list [llength $failures] [expr {[lindex $failures 0] eq $crash}] [lindex $failures 1]
} -cleanup {
    set ::env(PATH) $path
    removeDirectory clean
    removeDirectory crash
    removeDirectory fake_bin
} -result {2 1 {ngspice ended with an error: child process exited abnormally}}

# ----------------------------------------------------------------------------
# Built tables
# ----------------------------------------------------------------------------
# This case needs the tables of make gmid, which make test builds first, and
# fails without them.

test built-1.1 {the built nmos table solves gm/ID 10 and back} -body {
    set handle [::gmid::table $build nmos tt 27]
    set bias   {l 1.0 vds 0.6 vsb 0}
    set vgs    [::gmid::lookup $handle vgs {*}$bias gm_id 10]
    list [expr {$vgs > 0 && $vgs < 1.35}] \
         [within [::gmid::lookup $handle gm_id {*}$bias vgs $vgs] 10 1e-9]
} -result {1 1}

cleanupTests
file delete -force $scratch
