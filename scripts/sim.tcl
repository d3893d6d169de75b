#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# sim.tcl    run one testbench at one corner
# ----------------------------------------------------------------------------
#
# usage: tclsh scripts/sim.tcl ?OPTIONS? DECK CORNER ?VDD? ?TEMP? ?VDDH? ?SEED?
#        tclsh scripts/sim.tcl --check CORNER ?VDD? ?TEMP? ?VDDH?
#
# CORNER is a process (tt ss ff sf fs) or a corner name of the locked limits.
# A blank VDD, TEMP or VDDH takes the corner's value. Options:
#   --res wcs|typ|bcs, --cap wcs|typ|bcs   passives other than the corner's
#   --core schematic|extracted             view of dtcore, by default the
#                                          extracted one where it is newer
#                                          than layout/dtcore.tcl
#   --param NAME=VALUE                     one more .param, repeatable

set root [file normalize [file join [file dirname [info script]] ..]]

proc fail {message} {
    puts stderr "sim: $message"
    exit 2
}

# ----------------------------------------------------------------------------
# Corners of the locked limits
# ----------------------------------------------------------------------------

source [file join $root scripts limits.tcl]
source [file join $root scripts view.tcl]
set limits [file join $root signoff outcal.limits.toml]
if {![file exists $limits]} { fail "missing $limits" }
set corners [read_corners $limits]

# Process-only corners take the supply and temperature range of the specification
set processes {
    tt {vdd 1.20 temp 27  res typ cap typ vddh 3.3}
    ss {vdd 1.08 temp 27  res wcs cap wcs vddh 3.0}
    ff {vdd 1.32 temp 27  res bcs cap bcs vddh 3.6}
    sf {vdd 1.20 temp 27  res typ cap typ vddh 3.3}
    fs {vdd 1.20 temp 27  res typ cap typ vddh 3.3}
}
set range(vdd)  {1.08 1.32}
set range(temp) {-40 125}
set range(vddh) {2.7 3.6}

set options [dict create res "" cap "" core "" params {}]
while {[string match --* [lindex $argv 0]] && [lindex $argv 0] ne "--check"} {
    set argv [lassign $argv option value]
    switch -- $option {
        --res - --cap {
            if {$value ni {wcs typ bcs}} { fail "$option takes wcs, typ or bcs, not '$value'" }
            dict set options [string range $option 2 end] $value
        }
        --core {
            if {$value ni {schematic extracted}} { fail "--core takes schematic or extracted, not '$value'" }
            dict set options core $value
        }
        --param {
            if {![regexp {^\w+=\S+$} $value]} { fail "--param takes NAME=VALUE, not '$value'" }
            dict lappend options params $value
        }
        default { fail "unknown option $option" }
    }
}

lassign $argv deck corner vdd temp vddh seed
if {$deck eq "" || $corner eq ""} { fail "usage: sim.tcl DECK CORNER ?VDD? ?TEMP? ?VDDH? ?SEED?" }

if {[dict exists $corners $corner]} {
    set point [dict get $corners $corner]
} elseif {[dict exists $processes $corner]} {
    set point [dict merge [dict get $processes $corner] [dict create process $corner]]
} else {
    fail "corner '$corner' is neither a process of the kit ([join [dict keys $processes]]) nor a corner of the specification ([join [dict keys $corners]])"
}
foreach {name value} [list vdd $vdd temp $temp vddh $vddh] {
    if {$value eq ""} continue
    if {![string is double -strict $value]} { fail "$name = '$value' is no number" }
    lassign $range($name) low high
    if {$value < $low || $value > $high} { fail "$name = $value lies outside the specification's range $low to $high" }
    dict set point $name $value
}
foreach side {res cap} {
    if {[dict get $options $side] ne ""} { dict set point $side [dict get $options $side] }
}
if {$deck eq "--check"} exit
if {![file exists $deck]} { fail "no deck $deck" }
if {[dict get $options core] eq ""} { dict set options core [core_view $root] }

# ----------------------------------------------------------------------------
# Run folder and deck
# ----------------------------------------------------------------------------

set bench [file rootname [file tail $deck]]
set tag   [join [list $corner [dict get $point vdd] [dict get $point temp] [dict get $point vddh]] _]
foreach side {res cap} {
    if {[dict get $options $side] ne ""} { append tag _$side[dict get $options $side] }
}
foreach param [dict get $options params] { append tag _[string map {= ""} $param] }
if {[dict get $options core] eq "extracted"} { append tag _extracted }
if {$seed ne ""} { append tag _seed$seed }
set folder [file join $root build sim $bench $tag]
file mkdir $folder

set pdk   $::env(PDK_ROOT)/ihp-sg13g2
set spice [open [file join $folder .spiceinit] w]
puts $spice "set num_threads=1"
puts $spice "set ng_nomodcheck"
puts $spice "set numdgt=10"
foreach model [lsort [glob $pdk/libs.tech/ngspice/osdi/*.osdi]] { puts $spice "osdi $model" }
close $spice


# Project includes are read in, with $ROOT set, as sign-off reads them. A
# deck includes the schematic core, and the extracted core or the schematic
# with its wire loads stands in for it.
set schematic_core [file join $root build netlist dtcore.spice]
set extracted_core [file join $root build extracted dtcore_sim.spice]
set loaded_core    [file join $root build netlist dtcore_loaded.spice]
if {[dict get $options core] eq "extracted"} {
    set core_file $extracted_core
    set core_name "extracted core"
    set core_hint "run make lvs"
} else {
    set core_file $loaded_core
    set core_name "schematic core with wire loads"
    set core_hint "run make netlist"
}
set core_used 0

proc expand {path root {depth 0}} {
    global schematic_core core_file core_hint core_used
    if {$depth > 8} { fail "includes nest deeper than 8 at $path" }
    set handle [open $path]
    set text [string map [list {$ROOT} $root {$PDK_ROOT} $::env(PDK_ROOT)] [read $handle]]
    close $handle
    set lines {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.inc\w*\s+["']?([^"'\s]+)["']?\s*$} $line -> name]} {
            if {[file pathtype $name] eq "relative"} { set name [file join [file dirname $path] $name] }
            set name [file normalize $name]
            if {$name eq $schematic_core} {
                if {![file exists $core_file]} { fail "no $core_file ($core_hint)" }
                set name $core_file
                set core_used 1
            }
            if {![string match */libs.tech/* $name] && ![string match */libs.ref/* $name]} {
                if {![file exists $name]} { fail "$path includes $name, which does not exist" }
                lappend lines "* from $name" {*}[expand $name $root [expr {$depth + 1}]]
                continue
            }
            set line ".include \"$name\""
        }
        lappend lines $line
    }
    return $lines
}
set lines [expand [file normalize $deck] $root]
if {$core_used} { puts "core: $core_name, [file join {*}[lrange [file split $core_file] end-2 end]]" }

set run [open [file join $folder run.sp] w]
puts $run "* $bench at $tag"
puts $run [kit_header [dict get $point process] [dict get $point res] [dict get $point cap] [dict get $point temp] $seed]
puts $run [join [lrange $lines 1 end] \n]
puts $run ".param vdd=[dict get $point vdd] vddh=[dict get $point vddh]"
foreach param [dict get $options params] { puts $run ".param $param" }
puts $run ".end"
close $run

# ----------------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------------

cd $folder
set ::env(SPICE_USERINIT_DIR) $folder
set ::env(PDK) ihp-sg13g2
set started [clock milliseconds]
set status [catch {exec ngspice -b run.sp >& run.log} message]
set seconds [expr {([clock milliseconds] - $started) / 1000.0}]

set handle [open run.log]
set log [read $handle]
close $handle
set errors [regexp -all -inline -line {^.*(?:Error|error:|Timestep too small|aborted|failed!).*$} $log]
foreach line [split $log \n] {
    if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)} $line -> name value] && ![regexp {^(Note|Warning)} $line]} {
        if {[string is double -strict $value] || $value eq "failed"} { puts [format "%-16s = %s" $name $value] }
    }
}
puts [format "%-16s = %.1f" wall_s $seconds]
puts "log: [file join $folder run.log]"
if {$status || [llength $errors]} {
    foreach line [lrange $errors 0 4] { puts stderr "sim: $line" }
    exit 1
}
