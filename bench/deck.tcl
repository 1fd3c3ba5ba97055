# ============================================================================
# deck.tcl    Stand-alone bench deck for one corner
# ============================================================================
# Writes FOLDER/run.sp: the bench with the stage's netlist, the corner's
# model sections, supply and temperature, absolute include paths and any
# parameters given as NAME=VALUE.  seed=N takes the mismatch sections and
# draws sample N, as signoff's samples do.
# Signoff supplies all of these itself; this serves runs outside it.

set corners {
    tt           {tt 1.20  27 typ}
    ss           {ss 1.08  85 wcs}
    ff           {ff 1.32 -40 bcs}
    ff_hot       {ff 1.32  85 bcs}
    ss_cold      {ss 1.08 -40 bcs}
    ff_hot_low   {ff 1.08  85 wcs}
    sf_low_hot   {sf 1.08  85 typ}
    sf_low_cold  {sf 1.08 -40 typ}
    sf_high_hot  {sf 1.32  85 typ}
    sf_high_cold {sf 1.32 -40 typ}
    fs_low_hot   {fs 1.08  85 typ}
    fs_low_cold  {fs 1.08 -40 typ}
    fs_high_hot  {fs 1.32  85 typ}
    fs_high_cold {fs 1.32 -40 typ}
}

proc fail {message} {
    puts stderr "deck: $message"
    exit 1
}

if {[llength $argv] < 3} {
    fail "usage: tclsh bench/deck.tcl BENCH CORNER FOLDER ?NETLIST? ?NAME=VALUE ...?"
}
lassign $argv bench corner folder netlist
set overrides {}
set seed      ""
foreach setting [lrange $argv 4 end] {
    if {![regexp {^([a-z_]+)=([-+.0-9eE]+[a-z]*)$} $setting -> name value]} {
        fail "parameter $setting is not NAME=VALUE"
    }
    if {$name eq "seed"} {
        if {![string is entier -strict $value] || $value < 1} {
            fail "seed $value is not a whole number of at least 1"
        }
        set seed $value
        continue
    }
    lappend overrides ".param $name = $value"
}
set root [file normalize [file join [file dirname [info script]] ..]]
if {$netlist eq ""} {
    set netlist [file join $root netlist dca.spice]
}
set netlist [file normalize $netlist]
set source  [file join $root bench $bench.sp]
if {![file isfile $source]} {
    fail "no bench $source"
}
if {![file isfile $netlist]} {
    fail "no netlist $netlist"
}
if {![dict exists $corners $corner]} {
    fail "unknown corner $corner, one of [dict keys $corners]"
}
lassign [dict get $corners $corner] process vdd temp passives

# ----------------------------------------------------------------------------
# Rewrite
# ----------------------------------------------------------------------------

set channel [open $source r]
set lines [split [read $channel] \n]
close $channel

set output [list [lindex $lines 0] ".include $netlist" ".temp $temp" ".option klu"]
if {$seed ne ""} {
    lappend output ".option seed=$seed"
}
set found 0
foreach line [lrange $lines 1 end] {
    if {[regexp {^\.lib\s+(\S+)\s+(\S+)$} $line -> file section]} {
        switch -glob -- $section {
            mos_*  { set section mos_$process }
            res_*  { set section res_$passives }
            cap_*  { set section cap_$passives }
        }
        if {$seed ne ""} {
            append section _mismatch
        }
        set line ".lib $file $section"
    } elseif {[regexp {^\.include\s+(\S+)$} $line -> path]} {
        set line ".include [file normalize [file join $root bench $path]]"
    } elseif {[regexp {^\.param\s+vdd\s*=} $line]} {
        set line ".param vdd = $vdd"
        incr found
    }
    lappend output $line
}
if {$found != 1} {
    fail "$source sets vdd $found times instead of once"
}

# The last definition of a parameter wins, as in signoff's own decks.
set end [lsearch -exact $output .end]
if {$end < 0} {
    fail "$source has no .end"
}
set output [linsert $output $end {*}$overrides]

file mkdir $folder
set channel [open [file join $folder run.sp] w]
puts -nonewline $channel [join $output \n]
close $channel
