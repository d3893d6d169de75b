#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# loads.tcl    wire loads of the extracted core
# ----------------------------------------------------------------------------
#
# usage: tclsh scripts/loads.tcl table     extraction into design/dtcore_loads.txt
#        tclsh scripts/loads.tcl netlist   schematic core with those loads
#
# The schematic of a drawn block carries no wire load, because LVS would see
# it. The loaded copy is only simulated, never matched.

set load_root [file normalize [file join [file dirname [info script]] ..]]
set load_paths [dict create \
    extracted [file join $load_root build extracted dtcore.spice] \
    schematic [file join $load_root build netlist dtcore.spice] \
    loaded    [file join $load_root build netlist dtcore_loaded.spice] \
    table     [file join $load_root design dtcore_loads.txt] \
    script    [file join $load_root layout dtcore.tcl]]

# nets below this total stay out of the table
set load_smallest_ff 1.0

proc load_read {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc farads {value} {
    if {![regexp -nocase {^([-+0-9.eE]+)([a-z]*)$} $value -> number suffix]} { return "" }
    set scale [dict create "" 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 a 1e-18]
    set suffix [string tolower $suffix]
    if {![dict exists $scale $suffix]} { return "" }
    expr {$number * [dict get $scale $suffix]}
}

# ----------------------------------------------------------------------------
# Table from the extraction
# ----------------------------------------------------------------------------

# Sums each named net's wiring capacitance to vss, to vdd and to other nets,
# in fF, as a dict net -> {vss vdd other}.
proc wire_loads {text} {
    set loads [dict create]
    foreach line [split $text \n] {
        if {![regexp -nocase {^C\S*\s+(\S+)\s+(\S+)\s+(\S+)} $line -> a b value]} continue
        set value [farads $value]
        if {$value eq ""} { error "no capacitance in '$line'" }
        set value [expr {$value * 1e15}]
        foreach {net other} [list $a $b $b $a] {
            if {$net in {vdd vss} || [string match net_* $net]} continue
            set side [expr {$other in {vdd vss} ? $other : "other"}]
            if {![dict exists $loads $net]} { dict set loads $net {vss 0.0 vdd 0.0 other 0.0} }
            dict set loads $net $side [expr {[dict get $loads $net $side] + $value}]
        }
    }
    return $loads
}

proc write_table {} {
    global load_paths load_smallest_ff
    set smallest_ff $load_smallest_ff
    dict with load_paths {}
    if {![file exists $extracted]} { error "no $extracted (run make lvs)" }
    set loads [wire_loads [load_read $extracted]]
    set digest [lindex [exec sha1sum $script] 0]

    set rows {}
    dict for {net sides} $loads {
        set total [expr {[dict get $sides vss] + [dict get $sides vdd] + [dict get $sides other]}]
        if {$total >= $smallest_ff} { lappend rows [list $net $total $sides] }
    }
    set handle [open $table w]
    puts $handle "# ----------------------------------------------------------------------------"
    puts $handle "# dtcore_loads.txt    wire loads of the extracted core, in fF"
    puts $handle "# ----------------------------------------------------------------------------"
    puts $handle "#"
    puts $handle "# Written by tclsh scripts/loads.tcl table from the capacitance-only"
    puts $handle "# extraction of make lvs (signoff extract) of layout/dtcore.tcl with sha1"
    puts $handle "# $digest."
    puts $handle "# Nets of $smallest_ff fF and more. The other column is the coupling to signal"
    puts $handle "# nets, which the loaded schematic puts to vss."
    puts $handle ""
    puts $handle [format "%-16s %9s %9s %9s" "# net" vss vdd other]
    foreach row [lsort -real -decreasing -index 1 $rows] {
        lassign $row net total sides
        puts $handle [format "%-16s %9.2f %9.2f %9.2f" $net [dict get $sides vss] [dict get $sides vdd] [dict get $sides other]]
    }
    close $handle
    puts "loads: [llength $rows] nets into $table"
}

# ----------------------------------------------------------------------------
# Loaded schematic netlist
# ----------------------------------------------------------------------------

proc read_table {text} {
    set rows {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[llength $line] != 4} { error "table line '$line' does not hold a net and three loads" }
        lassign $line net vss vdd other
        foreach value [list $vss $vdd $other] {
            if {![string is double -strict $value] || $value < 0} { error "load '$value' of $net is no capacitance" }
        }
        lappend rows $net [expr {$vss + $other}] $vdd
    }
    if {![llength $rows]} { error "the table holds no net" }
    return $rows
}

# Each net goes into the subcircuit that owns it: a net of dtcore itself,
# or INSTANCE_NET into the subcircuit of that instance of dtcore.
proc load_netlist {netlist table_text} {
    set lines [split $netlist \n]
    set instances [dict create]
    set nets [dict create]
    set subckt ""
    foreach line $lines {
        if {[regexp -nocase {^\.subckt\s+(\S+)\s*(.*)$} $line -> subckt ports]} {
            dict set nets $subckt [lrange $ports 0 end]
            continue
        }
        if {[regexp -nocase {^\.ends} $line]} { set subckt ""; continue }
        if {$subckt eq ""} continue
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words] || [string match {\**} [lindex $words 0]]} continue
        if {$subckt eq "dtcore" && [regexp -nocase {^x} [lindex $words 0]]} {
            dict set instances [string tolower [lindex $words 0]] [lindex $words end]
        }
        foreach word [lrange $words 1 end] {
            if {[string first = $word] >= 0} break
            dict lappend nets $subckt $word
        }
    }
    if {![dict exists $nets dtcore]} { error "no subcircuit dtcore in the schematic netlist" }

    set added [dict create]
    foreach {net to_vss to_vdd} [read_table $table_text] {
        set cell dtcore
        set local $net
        if {[regexp {^(x[^_]+)_(.+)$} $net -> instance inner] && [dict exists $instances $instance]} {
            set cell [dict get $instances $instance]
            set local $inner
        }
        if {![dict exists $nets $cell] || $local ni [dict get $nets $cell]} {
            error "net $net of the table is not in the schematic netlist (rerun scripts/loads.tcl table after make lvs)"
        }
        set name [string map {[ "" ] ""} $local]
        foreach {side value} [list vss $to_vss vdd $to_vdd] {
            if {$value > 0} { dict lappend added $cell "Cwire_${name}_$side $local $side [format %.3ff $value]" }
        }
    }

    set out [list "* dtcore_loaded.spice, generated by scripts/loads.tcl: the schematic core" \
                  "* with the wire loads of design/dtcore_loads.txt, for simulation only"]
    set subckt ""
    foreach line $lines {
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name]} { set subckt $name }
        if {[regexp -nocase {^\.ends} $line] && [dict exists $added $subckt]} {
            lappend out "* wire loads" {*}[dict get $added $subckt]
            dict unset added $subckt
        }
        lappend out $line
    }
    return [join $out \n]
}

proc write_netlist {} {
    global load_paths
    dict with load_paths {}
    foreach path [list $schematic $table] {
        if {![file exists $path]} { error "no $path" }
    }
    set text [load_netlist [load_read $schematic] [load_read $table]]
    set handle [open $loaded w]
    puts $handle $text
    close $handle
}

# ----------------------------------------------------------------------------
# Entry
# ----------------------------------------------------------------------------

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set actions {table write_table netlist write_netlist}
    if {![dict exists $actions [lindex $argv 0]]} {
        puts stderr "loads: usage: loads.tcl table|netlist"
        exit 2
    }
    if {[catch [dict get $actions [lindex $argv 0]] message]} {
        puts stderr "loads: $message"
        exit 2
    }
}
