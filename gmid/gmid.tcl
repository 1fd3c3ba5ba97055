# ============================================================================
# gmid.tcl    Device tables, lookups and matching fit
# ============================================================================

package require Tcl 8.6
package provide gmid 1.0

namespace eval ::gmid {
    variable devices     {nmos sg13_lv_nmos pmos sg13_lv_pmos}
    variable model_file  cornerMOSlv.lib

    # Grid of every table, lengths in um and voltages as magnitudes
    variable lengths     {0.13 0.18 0.25 0.35 0.5 0.7 1.0 1.4 2.0}
    variable bulk        {0.0 0.2 0.4}
    variable gate        {0.0 0.025 55}
    variable drain       {0.05 0.05 27}
    variable width       1.0

    variable columns     {vgs id_w gm_id gds_id ft vdsat cgg_w cgd_w cdd_w}
    variable quantities  {id_w gm_id gds_id ft vdsat cgg_w cgd_w cdd_w}

    # Quantities that grow exponentially in weak inversion are interpolated
    # in their logarithm.
    variable logarithmic {id_w ft}

    # Unit devices of the matching runs, {w_um l_um} with one finger each
    variable geometries  {{0.5 0.13} {1.0 0.25} {1.0 1.0} {4.0 1.0} {10.0 2.0}}
    variable samples     200
    variable seed        20261221
    variable linear_vds  0.05
    variable sweep       {0.0 0.01 121}

    variable tables
    array set tables {}
    variable number      {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$}
}

# ----------------------------------------------------------------------------
# Arguments
# ----------------------------------------------------------------------------

proc ::gmid::fail {message} {
    return -code error -errorcode GMID $message
}

proc ::gmid::is_number {text} {
    variable number
    return [regexp $number $text]
}

proc ::gmid::read_text {path what} {
    if {![file isfile $path]} {
        fail "no $what $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc ::gmid::device_model {device} {
    variable devices
    if {![dict exists $devices $device]} {
        fail "unknown device $device, one of [join [dict keys $devices] {, }]"
    }
    return [dict get $devices $device]
}

proc ::gmid::grid_values {grid} {
    lassign $grid start step count
    set values {}
    for {set i 0} {$i < $count} {incr i} {
        lappend values [expr {$start + $i * $step}]
    }
    return $values
}

# ----------------------------------------------------------------------------
# Kit
# ----------------------------------------------------------------------------

proc ::gmid::kit_models {root kit} {
    variable model_file
    if {$kit ne "ihp-sg13g2"} {
        fail "kit $kit has no lv MOS tables here, only ihp-sg13g2"
    }
    set path [file join $root $kit libs.tech ngspice models $model_file]
    if {![file isfile $path]} {
        fail "no model library $path"
    }
    return $path
}

proc ::gmid::kit_spiceinit {root kit} {
    set path [file join $root $kit libs.tech ngspice .spiceinit]
    if {![file isfile $path]} {
        fail "no .spiceinit $path"
    }
    return $path
}

# Process corners in the order of the model library, without the mismatch
# and statistical sections.
proc ::gmid::processes {library} {
    set text  [read_text $library "model library"]
    set found {}
    foreach {- name} [regexp -all -inline -line {^\.LIB\s+mos_([a-z]+)\s*$} $text] {
        if {$name ni $found} {
            lappend found $name
        }
    }
    if {![llength $found]} {
        fail "no mos_ corner sections in $library"
    }
    return $found
}

# Mismatch parameters of the kit for one device: threshold in V, mobility
# factor as a fraction, both for 1 um^2, and width and length in um
proc ::gmid::kit_mismatch {library device} {
    set model [device_model $device]
    set path [file join [file dirname $library] sg13g2_moslv_mismatch.lib]
    set text [read_text $path "mismatch parameters"]
    set result [dict create]
    foreach {name key scale} {delvto_mm delvto 1 factuo_mm factuo 1 dw_mm width 1e6 dl_mm length 1e6} {
        set pattern "^\\.param\\s+sg13g2_lv_${device}_$name\\s*=\\s*(\\S+)"
        if {![regexp -line $pattern $text -> value] || ![is_number $value]} {
            fail "no sg13g2_lv_${device}_$name in $path"
        }
        dict set result $key [expr {$scale * $value}]
    }
    return $result
}

# Corners of the specification: name -> {process vdd temp}
proc ::gmid::read_corners {path} {
    set text [read_text $path "limits file"]
    set corners [dict create]
    set current {}
    foreach line [concat [split $text \n] {[end]}] {
        set line [string trim $line]
        if {[string match {\[*} $line]} {
            if {[dict size $current]} {
                foreach key {name process vdd temp} {
                    if {![dict exists $current $key]} {
                        fail "a corner in $path has no $key"
                    }
                }
                dict set corners [dict get $current name] [list \
                    [dict get $current process] [dict get $current vdd] [dict get $current temp]]
            }
            set current {}
            if {$line eq {[[corner]]}} {
                set current [dict create kind corner]
            }
        } elseif {[dict size $current] && [regexp {^(name|process|vdd|temp)\s*=\s*"?([^"\s]+)"?} $line -> key value]} {
            if {$key in {vdd temp} && ![is_number $value]} {
                fail "corner $key $value in $path is not a number"
            }
            dict set current $key $value
        }
    }
    if {![dict size $corners]} {
        fail "no corners in $path"
    }
    return $corners
}

# Junction temperatures of the specification's corners
proc ::gmid::corner_temperatures {corners} {
    set temperatures {}
    dict for {name corner} $corners {
        set value [lindex $corner 2]
        set value [expr {$value == int($value) ? int($value) : $value}]
        if {$value ni $temperatures} {
            lappend temperatures $value
        }
    }
    return [lsort -real $temperatures]
}

# ----------------------------------------------------------------------------
# Table decks
# ----------------------------------------------------------------------------
# One deck sweeps every length and bulk bias at once, each an instance of
# its own, because the device's operating-point vectors stay at their last
# value in any sweep after a reset.

proc ::gmid::table_name {device process temperature} {
    return "${device}_${process}_$temperature"
}

proc ::gmid::table_deck {device process temperature body} {
    variable lengths
    variable bulk
    variable gate
    variable drain
    variable width
    set model [device_model $device]
    set sign  [expr {$device eq "pmos" ? -1 : 1}]
    lassign $gate gate_start gate_step gate_count
    lassign $drain drain_start drain_step drain_count
    set gate_stop  [expr {$gate_start + ($gate_count - 1) * $gate_step}]
    set drain_stop [expr {$drain_start + ($drain_count - 1) * $drain_step}]

    set lines [list "* [table_name $device $process $temperature]    gm/ID table deck" \
        ".lib $::gmid::model_file mos_$process" ".temp $temperature" \
        "vg g 0 0" "vd d 0 0"]
    set index 0
    foreach bias $bulk {
        lappend lines [format "vb%d b%d 0 %g" $index $index [expr {-$sign * $bias}]]
        incr index
    }
    set saves {}
    set instance 0
    foreach length $lengths {
        set index 0
        foreach bias $bulk {
            lappend lines "vm$instance d d$instance 0"
            lappend lines "xm$instance d$instance g 0 b$index $model w=${width}u l=${length}u ng=1"
            set device_path "@n.xm$instance.n$model"
            lappend saves "i(vm$instance)"
            foreach name {gm gds cgg cgsol cgdol cgd cdd cjd vdss} {
                lappend saves "$device_path\[$name\]"
            }
            incr instance
            incr index
        }
    }

    lappend lines ".control" "save [join $saves]"
    lappend lines [format "dc vg %g %g %g vd %g %g %g" \
        [expr {$sign * $gate_start}] [expr {$sign * $gate_stop}] [expr {$sign * $gate_step}] \
        [expr {$sign * $drain_start}] [expr {$sign * $drain_stop}] [expr {$sign * $drain_step}]]
    lappend lines "set wr_singlescale" "set appendwrite" "set numdgt=6"
    set metres [expr {$width * 1e-6}]
    for {set k 0} {$k < $instance} {incr k} {
        set device_path "@n.xm$k.n$model"
        lappend lines \
            "let id = abs(i(vm$k))" \
            "let id_w = id / $metres" \
            "let gm_id = $device_path\[gm\] / id" \
            "let gds_id = $device_path\[gds\] / id" \
            "let cgg = $device_path\[cgg\] + $device_path\[cgsol\] + $device_path\[cgdol\]" \
            "let ft = $device_path\[gm\] / (2 * pi * cgg)" \
            "let vdsat = abs($device_path\[vdss\])" \
            "let cgg_w = cgg / $metres" \
            "let cgd_w = ($device_path\[cgd\] + $device_path\[cgdol\]) / $metres" \
            "let cdd_w = ($device_path\[cdd\] + $device_path\[cgdol\] + $device_path\[cjd\]) / $metres" \
            "wrdata $body id_w gm_id gds_id ft vdsat cgg_w cgd_w cdd_w"
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

proc ::gmid::table_header {device process temperature} {
    variable lengths
    variable bulk
    variable gate
    variable drain
    variable width
    variable columns
    set rule [string repeat = 76]
    set lines [list "# $rule" \
        "# [table_name $device $process $temperature].txt    gm/ID table of one device and corner" \
        "# $rule" \
        "# Generated by gmid/build.tcl.  Quantities per metre of width, voltages" \
        "# as magnitudes, rows by length, bulk bias, drain and gate voltage." \
        [format "%-9s %s" device  [device_model $device]] \
        [format "%-9s %s" process $process] \
        [format "%-9s %s" temp    $temperature] \
        [format "%-9s %s" width   [expr {$width * 1e-6}]] \
        [format "%-9s %s" lengths [lmap length $lengths {expr {$length * 1e-6}}]] \
        [format "%-9s %s" bulk    $bulk] \
        [format "%-9s %s" gate    $gate] \
        [format "%-9s %s" drain   $drain] \
        [format "%-9s %s" columns $columns] \
        data]
    return [join $lines \n]\n
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

proc ::gmid::prepare_run {folder root kit deck} {
    file mkdir $folder
    set channel [open [kit_spiceinit $root $kit] r]
    set init [read $channel]
    close $channel
    set channel [open [file join $folder .spiceinit] w]
    puts -nonewline $channel $init
    puts $channel "set num_threads=1"
    close $channel
    set channel [open [file join $folder run.sp] w]
    puts -nonewline $channel $deck
    close $channel
}

# Runs every folder's run.sp with at most jobs ngspice processes at once.
# Returns the folders whose run failed, each with its reason.
proc ::gmid::run_all {folders root kit jobs} {
    variable pending
    variable running 0
    variable failures {}
    set pending $folders
    while {[llength $pending] || $running} {
        while {$running < $jobs && [llength $pending]} {
            set folder  [lindex $pending 0]
            set pending [lrange $pending 1 end]
            set command [list env PDK_ROOT=$root PDK=$kit SPICE_USERINIT_DIR=$folder \
                ngspice -b [file join $folder run.sp] -o [file join $folder run.log]]
            set channel [open "|$command 2>@1" r]
            fconfigure $channel -blocking 0
            fileevent $channel readable [list ::gmid::drain_run $channel $folder]
            incr running
        }
        vwait ::gmid::running
    }
    return $failures
}

proc ::gmid::drain_run {channel folder} {
    variable running
    variable failures
    read $channel
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    if {[catch {close $channel} message]} {
        lappend failures $folder "ngspice ended with an error: [string trim $message]"
    }
    incr running -1
}

# The log must report every row of the sweep and no error.
proc ::gmid::check_log {path rows} {
    set text [read_text $path "ngspice log"]
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)} $line]} {
            fail "$path: [string trim $line]"
        }
    }
    set counts [regexp -all -inline {No\. of Data Rows : (\d+)} $text]
    if {![llength $counts]} {
        fail "$path reports no sweep"
    }
    foreach {- count} $counts {
        if {$count != $rows} {
            fail "$path reports $count rows instead of $rows"
        }
    }
    if {![string match "*Simulation executed*" $text]} {
        fail "$path does not report the end of the run"
    }
}

# ----------------------------------------------------------------------------
# Table files
# ----------------------------------------------------------------------------

proc ::gmid::read_table {path} {
    variable columns
    set text [read_text $path table]
    set start [string first "\ndata\n" $text]
    if {$start < 0} {
        fail "$path has no data line"
    }
    set table [dict create path $path]
    set row 0
    foreach line [split [string range $text 0 $start] \n] {
        incr row
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        dict set table [lindex $fields 0] [lrange $fields 1 end]
    }
    foreach key {device process temp width lengths bulk gate drain columns} {
        if {![dict exists $table $key]} {
            fail "$path has no $key line"
        }
    }
    if {[dict get $table columns] ne $columns} {
        fail "$path has columns [dict get $table columns] instead of $columns"
    }
    foreach key {temp width lengths bulk gate drain} {
        foreach value [dict get $table $key] {
            if {![is_number $value]} {
                fail "$path: $key value $value is not a number"
            }
        }
    }
    foreach key {gate drain} {
        lassign [dict get $table $key] first step count
        if {[llength [dict get $table $key]] != 3 || !($step > 0) \
                || ![string is entier -strict $count] || $count < 2} {
            fail "$path: $key grid [dict get $table $key] is not START STEP COUNT"
        }
    }
    foreach key {lengths bulk} {
        set series [dict get $table $key]
        if {![llength $series]} {
            fail "$path: no $key"
        }
        foreach low [lrange $series 0 end-1] high [lrange $series 1 end] {
            if {!($high > $low)} {
                fail "$path: $key do not rise"
            }
        }
    }
    dict set table temp [lindex [dict get $table temp] 0]
    dict set table device [lindex [dict get $table device] 0]
    dict set table process [lindex [dict get $table process] 0]
    dict set table lengths [lmap length [dict get $table lengths] {expr {$length * 1e6}}]

    set gate_count  [lindex [dict get $table gate] 2]
    set drain_count [lindex [dict get $table drain] 2]
    set expected [expr {[llength [dict get $table lengths]] * [llength [dict get $table bulk]] \
        * $drain_count * $gate_count}]
    set gates [grid_values [dict get $table gate]]
    set data  [split [string trim [string range $text [expr {$start + 6}] end]] \n]
    if {[llength $data] != $expected} {
        fail "$path has [llength $data] rows instead of $expected"
    }
    foreach name [lrange $columns 1 end] {
        set values($name) {}
    }
    set index 0
    foreach line $data {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $columns]} {
            fail "$path: data row [expr {$index + 1}] has [llength $fields] fields instead of [llength $columns]"
        }
        if {[regexp {[^-+.0-9eE \t]} $line]} {
            fail "$path: data row [expr {$index + 1}] holds a field that is not a number: $line"
        }
        foreach name $columns value $fields {
            if {![string is double -strict $value]} {
                fail "$path: data row [expr {$index + 1}]: $name \"$value\" is not a number"
            }
        }
        set expected_gate [lindex $gates [expr {$index % $gate_count}]]
        if {abs(abs([lindex $fields 0]) - $expected_gate) > 1e-6} {
            fail "$path: data row [expr {$index + 1}] is at gate voltage [lindex $fields 0] instead of $expected_gate"
        }
        foreach name [lrange $columns 1 end] value [lrange $fields 1 end] {
            lappend values($name) [expr {double($value)}]
        }
        incr index
    }
    foreach name [lrange $columns 1 end] {
        dict set table values $name $values($name)
    }
    return $table
}

# Loads a table once and returns its handle.
proc ::gmid::table {folder device process temperature} {
    variable tables
    device_model $device
    set path [file join $folder [table_name $device $process $temperature].txt]
    if {![info exists tables($path)]} {
        set tables($path) [read_table $path]
    }
    return $path
}

proc ::gmid::table_data {handle} {
    variable tables
    if {![info exists tables($handle)]} {
        set tables($handle) [read_table $handle]
    }
    return $tables($handle)
}

# ----------------------------------------------------------------------------
# Interpolation
# ----------------------------------------------------------------------------
# A point outside the grid fails.  Nothing is extrapolated.

proc ::gmid::bracket_list {values value what} {
    set last [expr {[llength $values] - 1}]
    set tolerance [expr {1e-9 * max(1.0, abs([lindex $values end]))}]
    if {![is_number $value] || $value < [lindex $values 0] - $tolerance \
            || $value > [lindex $values end] + $tolerance} {
        fail "$what $value is outside the table's [lindex $values 0] to [lindex $values end]"
    }
    if {$last == 0} {
        return {0 0.0}
    }
    for {set i 0} {$i < $last - 1} {incr i} {
        if {$value <= [lindex $values [expr {$i + 1}]]} {
            break
        }
    }
    set low  [lindex $values $i]
    set high [lindex $values [expr {$i + 1}]]
    set fraction [expr {min(1.0, max(0.0, ($value - $low) / ($high - $low)))}]
    return [list $i $fraction]
}

proc ::gmid::bracket_grid {grid value what} {
    lassign $grid start step count
    set stop [expr {$start + ($count - 1) * $step}]
    set tolerance [expr {1e-9 * max(1.0, abs($stop))}]
    if {![is_number $value] || $value < $start - $tolerance || $value > $stop + $tolerance} {
        fail "$what $value is outside the table's $start to $stop"
    }
    set position [expr {min($count - 1.0, max(0.0, ($value - $start) / $step))}]
    set i [expr {min($count - 2, int(floor($position)))}]
    return [list $i [expr {$position - $i}]]
}

# Interpolates one quantity at fixed length, bulk and drain brackets and a
# gate index with its fraction.
proc ::gmid::blend {table name brackets} {
    variable logarithmic
    set values [dict get $table values $name]
    lassign [dict get $table gate] - - gate_count
    lassign [dict get $table drain] - - drain_count
    set bulk_count [llength [dict get $table bulk]]
    set length_count [llength [dict get $table lengths]]
    lassign $brackets length bulk drain gate
    set corners {}
    set weights {}
    foreach {dl wl} [list 0 [expr {1 - [lindex $length 1]}] 1 [lindex $length 1]] {
        foreach {db wb} [list 0 [expr {1 - [lindex $bulk 1]}] 1 [lindex $bulk 1]] {
            foreach {dd wd} [list 0 [expr {1 - [lindex $drain 1]}] 1 [lindex $drain 1]] {
                foreach {dg wg} [list 0 [expr {1 - [lindex $gate 1]}] 1 [lindex $gate 1]] {
                    set weight [expr {$wl * $wb * $wd * $wg}]
                    if {$weight == 0} {
                        continue
                    }
                    set li [expr {min([lindex $length 0] + $dl, $length_count - 1)}]
                    set bi [expr {min([lindex $bulk 0] + $db, $bulk_count - 1)}]
                    set di [expr {[lindex $drain 0] + $dd}]
                    set gi [expr {[lindex $gate 0] + $dg}]
                    set index [expr {(($li * $bulk_count + $bi) * $drain_count + $di) * $gate_count + $gi}]
                    lappend corners [lindex $values $index]
                    lappend weights $weight
                }
            }
        }
    }
    set positive 1
    foreach value $corners {
        if {!($value > 0)} {
            set positive 0
        }
    }
    set sum 0.0
    if {$positive && $name in $logarithmic} {
        foreach value $corners weight $weights {
            set sum [expr {$sum + $weight * log($value)}]
        }
        return [expr {exp($sum)}]
    }
    foreach value $corners weight $weights {
        set sum [expr {$sum + $weight * $value}]
    }
    return $sum
}

proc ::gmid::fixed_brackets {table bias} {
    foreach key {l vds vsb} {
        if {![dict exists $bias $key]} {
            fail "no $key given"
        }
    }
    set length [bracket_list [dict get $table lengths] [dict get $bias l] "length"]
    set bulk   [bracket_list [dict get $table bulk] [dict get $bias vsb] "bulk bias"]
    set drain  [bracket_grid [dict get $table drain] [dict get $bias vds] "drain voltage"]
    return [list $length $bulk $drain]
}

# ----------------------------------------------------------------------------
# Lookups
# ----------------------------------------------------------------------------
# lookup HANDLE QUANTITY l L vds VDS vsb VSB GIVEN VALUE, where GIVEN is vgs,
# gm_id or id_w and QUANTITY is vgs or a table column.  Lengths in um.

proc ::gmid::lookup {handle quantity args} {
    variable quantities
    set table [table_data $handle]
    if {[llength $args] % 2} {
        fail "lookup takes NAME VALUE pairs, not $args"
    }
    set bias [dict create {*}$args]
    set given [lmap key [dict keys $bias] {
        if {$key in {vgs gm_id id_w}} {set key} else continue
    }]
    foreach key [dict keys $bias] {
        if {$key ni {l vds vsb vgs gm_id id_w}} {
            fail "unknown bias $key"
        }
    }
    if {[llength $given] != 1} {
        fail "give exactly one of vgs, gm_id and id_w"
    }
    if {$quantity ne "vgs" && $quantity ni $quantities} {
        fail "unknown quantity $quantity, one of vgs [join $quantities { }]"
    }
    set target [dict get $bias $given]
    if {![is_number $target]} {
        fail "$given $target is not a number"
    }
    set fixed [fixed_brackets $table $bias]
    if {$given eq "vgs"} {
        set vgs $target
    } else {
        set vgs [solve_gate $table $fixed $given $target]
    }
    if {$quantity eq "vgs"} {
        return $vgs
    }
    set gate [bracket_grid [dict get $table gate] $vgs "gate voltage"]
    return [blend $table $quantity [list {*}$fixed $gate]]
}

# Gate voltage at which a quantity reaches the target, searched from the
# top of the sweep down.  gm/ID is taken on its falling side above its
# peak, ID/W on the first rising step, since cold PMOS curves dip just
# above VGS = 0.
proc ::gmid::solve_gate {table fixed name target} {
    lassign [dict get $table gate] start step count
    set curve {}
    for {set i 0} {$i < $count} {incr i} {
        lappend curve [blend $table $name [list {*}$fixed [list $i 0.0]]]
    }
    set peak 0
    if {$name eq "gm_id"} {
        for {set i 1} {$i < $count} {incr i} {
            if {[lindex $curve $i] > [lindex $curve $peak]} {
                set peak $i
            }
        }
        set high [lindex $curve $peak]
        set low  [tcl::mathfunc::min {*}[lrange $curve $peak end]]
        set slack [expr {1e-9 * abs($high)}]
        if {$target > $high + $slack || $target < $low - $slack} {
            fail "gm/ID $target is outside the table's $low to $high at this bias"
        }
        for {set i [expr {$count - 2}]} {$i >= $peak} {incr i -1} {
            set upper [lindex $curve $i]
            set lower [lindex $curve [expr {$i + 1}]]
            if {$target <= $upper + $slack && $target >= $lower - $slack} {
                set fraction [expr {$upper == $lower ? 0.0 : ($upper - $target) / ($upper - $lower)}]
                set fraction [expr {min(1.0, max(0.0, $fraction))}]
                return [expr {$start + ($i + $fraction) * $step}]
            }
        }
    } else {
        set low  [tcl::mathfunc::min {*}$curve]
        set high [tcl::mathfunc::max {*}$curve]
        set slack [expr {1e-9 * abs($high)}]
        if {!($target > 0) || $target < $low - $slack || $target > $high + $slack} {
            fail "ID/W $target is outside the table's $low to $high at this bias"
        }
        for {set i [expr {$count - 2}]} {$i >= 0} {incr i -1} {
            set lower [lindex $curve $i]
            set upper [lindex $curve [expr {$i + 1}]]
            if {$target >= $lower - $slack && $target <= $upper + $slack && $upper >= $lower} {
                set fraction [expr {$upper == $lower || !($lower > 0) ? 0.0 : log($target / $lower) / log($upper / $lower)}]
                set fraction [expr {min(1.0, max(0.0, $fraction))}]
                return [expr {$start + ($i + $fraction) * $step}]
            }
        }
    }
    fail "$name $target is not reached on the table's curve"
}

# ----------------------------------------------------------------------------
# Matching runs
# ----------------------------------------------------------------------------
# Each geometry has samples instances in one deck, each drawing its own
# mismatch at parse time.  The drain sits at linear_vds for the extraction
# by the maximum-slope line.

proc ::gmid::mismatch_deck {device body} {
    variable geometries
    variable samples
    variable seed
    variable linear_vds
    variable sweep
    set model [device_model $device]
    set sign  [expr {$device eq "pmos" ? -1 : 1}]
    lassign $sweep start step count
    set stop [expr {$start + ($count - 1) * $step}]
    set lines [list "* ${device}_mismatch    matching deck" \
        ".lib $::gmid::model_file mos_tt_mismatch" ".option seed=$seed" ".temp 27" \
        "vg g 0 0" [format "vd d 0 %g" [expr {$sign * $linear_vds}]]]
    set saves {}
    set instance 0
    foreach geometry $geometries {
        lassign $geometry w l
        for {set k 0} {$k < $samples} {incr k} {
            lappend lines "vm$instance d d$instance 0" \
                "xm$instance d$instance g 0 0 $model w=${w}u l=${l}u ng=1"
            lappend saves "i(vm$instance)"
            incr instance
        }
    }
    lappend lines ".control" "save [join $saves]" \
        [format "dc vg %g %g %g" [expr {$sign * $start}] [expr {$sign * $stop}] [expr {$sign * $step}]] \
        "set wr_singlescale" "set numdgt=9" "wrdata $body [join $saves]" ".endc" ".end"
    return [join $lines \n]\n
}

proc ::gmid::read_sweep {path instances points} {
    set rows [split [string trim [read_text $path "sweep data"]] \n]
    if {[llength $rows] != $points} {
        fail "$path has [llength $rows] rows instead of $points"
    }
    set curves [lrepeat $instances {}]
    set gates {}
    set row 0
    foreach line $rows {
        incr row
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $instances + 1} {
            fail "$path: row $row has [llength $fields] fields instead of [expr {$instances + 1}]"
        }
        foreach value $fields {
            if {![is_number $value]} {
                fail "$path: row $row: \"$value\" is not a number"
            }
        }
        lappend gates [expr {abs([lindex $fields 0])}]
        for {set k 0} {$k < $instances} {incr k} {
            lset curves $k end+1 [expr {abs([lindex $fields [expr {$k + 1}]])}]
        }
    }
    return [list $gates $curves]
}

# Threshold by the maximum-slope line in the linear region, and the slope
# there as beta = gm / VDS.  The peak is refined by a parabola through the
# three points around it.
proc ::gmid::extract_linear {gates currents vds} {
    set count [llength $gates]
    if {$count < 5 || [llength $currents] != $count} {
        fail "a linear-region curve needs at least 5 points and one current a gate voltage"
    }
    set slopes {}
    for {set i 1} {$i < $count - 1} {incr i} {
        set dv [expr {[lindex $gates [expr {$i + 1}]] - [lindex $gates [expr {$i - 1}]]}]
        if {!($dv > 0)} {
            fail "gate voltages do not rise"
        }
        lappend slopes [expr {([lindex $currents [expr {$i + 1}]] - [lindex $currents [expr {$i - 1}]]) / $dv}]
    }
    set peak 0
    for {set i 1} {$i < [llength $slopes]} {incr i} {
        if {[lindex $slopes $i] > [lindex $slopes $peak]} {
            set peak $i
        }
    }
    if {$peak == 0 || $peak == [llength $slopes] - 1} {
        fail "the slope peaks at the end of the sweep, so the threshold is not inside it"
    }
    set g0 [lindex $slopes [expr {$peak - 1}]]
    set g1 [lindex $slopes $peak]
    set g2 [lindex $slopes [expr {$peak + 1}]]
    set curvature [expr {$g0 - 2 * $g1 + $g2}]
    set shift [expr {$curvature < 0 ? 0.5 * ($g0 - $g2) / $curvature : 0.0}]
    set gm [expr {$g1 - 0.25 * ($g0 - $g2) * $shift}]
    set i [expr {$peak + 1}]
    set step [expr {[lindex $gates [expr {$i + 1}]] - [lindex $gates $i]}]
    set vgs [expr {[lindex $gates $i] + $shift * $step}]
    set j [expr {$shift >= 0 ? $i : $i - 1}]
    set t [expr {($vgs - [lindex $gates $j]) / ([lindex $gates [expr {$j + 1}]] - [lindex $gates $j])}]
    set id [expr {(1 - $t) * [lindex $currents $j] + $t * [lindex $currents [expr {$j + 1}]]}]
    if {!($gm > 0)} {
        fail "the curve has no rising slope"
    }
    return [list [expr {$vgs - $id / $gm - $vds / 2.0}] [expr {$gm / $vds}]]
}

proc ::gmid::deviation {values} {
    set count [llength $values]
    if {$count < 2} {
        fail "a deviation needs at least two values"
    }
    set mean [expr {[::tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [list $mean [expr {sqrt($sum / ($count - 1))}]]
}

# ----------------------------------------------------------------------------
# Pelgrom fit
# ----------------------------------------------------------------------------
# sigma = A / sqrt(W L) through the origin.  Each geometry is weighted by
# the inverse variance of its deviation, sigma^2 / (2 (n - 1)), so the
# standard error of A follows from the sample counts.

proc ::gmid::pelgrom_fit {points} {
    if {![llength $points]} {
        fail "a Pelgrom fit needs at least one geometry"
    }
    set numerator   0.0
    set denominator 0.0
    foreach point $points {
        if {[llength $point] != 4} {
            fail "geometry $point is not {W L SIGMA COUNT}"
        }
        lassign $point w l sigma count
        foreach value [list $w $l $sigma] {
            if {![is_number $value] || !($value > 0)} {
                fail "geometry $point has a value that is not positive"
            }
        }
        if {![string is entier -strict $count] || $count < 2} {
            fail "geometry $point has fewer than two samples"
        }
        set x [expr {1.0 / sqrt($w * $l)}]
        set weight [expr {2.0 * ($count - 1) / ($sigma * $sigma)}]
        set numerator   [expr {$numerator + $weight * $x * $sigma}]
        set denominator [expr {$denominator + $weight * $x * $x}]
    }
    set coefficient [expr {$numerator / $denominator}]
    return [list $coefficient [expr {1.0 / sqrt($denominator)}]]
}

# Reads the fit file that the sizer reads: device -> {a_vt a_vt_error
# a_beta a_beta_error}, in mV um and % um.
proc ::gmid::read_pelgrom {path} {
    set lines [split [read_text $path "Pelgrom fit"] \n]
    set header {device a_vt_mv_um a_vt_error a_beta_pct_um a_beta_error geometries samples seed}
    set result [dict create]
    set seen 0
    set row 0
    foreach line $lines {
        incr row
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {!$seen} {
            if {$fields ne $header} {
                fail "line $row of $path is not the header \"[join $header {  }]\""
            }
            set seen 1
            continue
        }
        if {[lindex $fields 0] eq "geometry"} {
            break
        }
        if {[llength $fields] != [llength $header]} {
            fail "line $row of $path has [llength $fields] fields instead of [llength $header]"
        }
        foreach name [lrange $header 1 end] value [lrange $fields 1 end] {
            if {![is_number $value] || $value < 0} {
                fail "line $row of $path: $name \"$value\" is not a number of at least 0"
            }
        }
        lassign $fields device a_vt a_vt_error a_beta a_beta_error
        if {!($a_vt > 0) || !($a_beta > 0)} {
            fail "line $row of $path: a coefficient is not positive"
        }
        dict set result $device [dict create a_vt $a_vt a_vt_error $a_vt_error \
            a_beta $a_beta a_beta_error $a_beta_error]
    }
    if {!$seen} {
        fail "no header line in $path"
    }
    if {![dict size $result]} {
        fail "no device in $path"
    }
    return $result
}
