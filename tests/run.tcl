#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# run.tcl    tests of the measurements, runner and netlists
# ----------------------------------------------------------------------------
#
# usage: tclsh tests/run.tcl
#
# Prints one line a test and closes with "N passed, N failed". A test named
# in tests/known_misses is run and printed but does not set the exit code.

set root [file normalize [file join [file dirname [info script]] ..]]
set work [file join $root build tests]
file delete -force $work
file mkdir $work

set passed 0
set failed 0
set missed {}

set known {}
if {[file exists [file join $root tests known_misses]]} {
    set handle [open [file join $root tests known_misses]]
    foreach line [split [read $handle] \n] {
        if {[regexp {^\s*([\w.-]+)} $line -> name]} { lappend known $name }
    }
    close $handle
}

proc report {name problems} {
    global passed failed missed known
    if {![llength $problems]} {
        incr passed
        puts "ok     $name"
        return
    }
    if {$name in $known} {
        lappend missed $name
        puts "miss   $name (listed in tests/known_misses): [join $problems {; }]"
        return
    }
    incr failed
    puts "FAIL   $name: [join $problems {; }]"
}

proc slurp {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# figure_problems PRINTED FIGURE VALUE TOLERANCE: what is wrong with one
# printed figure against its expected value, or nothing
proc figure_problems {printed figure value tolerance} {
    if {![dict exists $printed $figure]} { return [list "$figure not printed"] }
    set got [dict get $printed $figure]
    if {$value eq "failed"} {
        if {$got ne "failed"} { return [list "$figure = $got, expected failed"] }
    } elseif {![string is double -strict $got]} {
        return [list "$figure = $got, expected $value"]
    } elseif {abs($got - $value) > $tolerance} {
        return [list "$figure = $got, expected $value +/- $tolerance"]
    }
    return {}
}

# run_deck FOLDER LINES writes the deck, runs ngspice on it and gives its
# error lines and the "name = value" figures that it printed.
proc run_deck {folder deck} {
    set handle [open [file join $folder deck.sp] w]
    puts $handle [join $deck \n]
    close $handle

    catch {exec ngspice -b [file join $folder deck.sp] >& [file join $folder run.log]}
    set log [slurp [file join $folder run.log]]
    set errors [regexp -all -line -inline {^\s*(?:Error|error:).*$} $log]
    set printed {}
    foreach line [split $log \n] {
        if {[regexp {^(\w+) = (\S+)\s*$} $line -> figure value]} { dict set printed $figure $value }
    }
    return [list $errors $printed]
}

# ----------------------------------------------------------------------------
# Measurement include against waveforms with known answers
# ----------------------------------------------------------------------------

set mapping {
    m_rst   v(rst)
    m_clk   v(clk)
    m_done  v(done)
    m_pwm   v(pwm)
    m_hs    v(hs)
    m_ls    v(ls)
    m_idd   -i(vvdd)
    m_shs_a v(shs_a)
    m_shs_b v(shs_b)
    m_sls_a v(sls_a)
    m_sls_b v(sls_b)
    m_code4 v(code4)
    m_code3 v(code3)
    m_code2 v(code2)
    m_code1 v(code1)
    m_code0 v(code0)
}

proc measure_case {path} {
    global root work mapping
    set name [file rootname [file tail $path]]
    set folder [file join $work measure $name]
    file mkdir $folder

    set expect {}
    set samples ""
    foreach line [split [slurp $path] \n] {
        if {[regexp {^\*>\s+(\w+)\s+(\S+)\s+(\S+)} $line -> figure value tolerance]} {
            lappend expect $figure $value $tolerance
        }
        regexp {^\*!\s+samples\s+(\d+)} $line -> samples
    }
    if {![llength $expect]} {
        report measure.$name [list "the case states no expected figure"]
        return
    }

    # a case may ask for a fixed number of evenly spaced samples
    set analysis [list "tran 20p 700n"]
    if {$samples ne ""} {
        set analysis [list [format "tran %.10gn 700n" [expr {700.0 / ($samples - 1)}]] "linearize"]
    }
    set deck [list "* measurement test $name" ".include \"$path\"" \
        ".csparam vdd_level={vdd}" ".csparam vddh_level={vddh}" \
        ".control" "set num_threads=1" {*}$analysis]
    foreach {vector source} $mapping { lappend deck "let $vector = $source" }
    lappend deck ".include \"[file join $root tb measure.inc]\"" ".endc" ".end"
    lassign [run_deck $folder $deck] errors printed

    set problems {}
    foreach {figure value tolerance} $expect {
        if {$figure eq "error"} {
            if {![llength $errors]} { lappend problems "ngspice ran without error on a broken waveform" }
            if {[dict exists $printed works] && [dict get $printed works] == 1} { lappend problems "works = 1 on a broken waveform" }
            continue
        }
        lappend problems {*}[figure_problems $printed $figure $value $tolerance]
    }
    if {[llength $errors] && "error" ni $expect} { lappend problems "ngspice: [lindex $errors 0]" }
    report measure.$name $problems
}

foreach path [lsort [glob -nocomplain [file join $root tests cases *.sp]]] {
    measure_case $path
}
if {![llength [glob -nocomplain [file join $root tests cases *.sp]]]} {
    report measure.cases [list "no case in tests/cases"]
}

# ----------------------------------------------------------------------------
# Simulation runner refuses what the kit and specification lack
# ----------------------------------------------------------------------------

proc refused {name arguments pattern} {
    global root
    set status [catch {exec tclsh [file join $root scripts sim.tcl] [file join $root tests cases nominal.sp] {*}$arguments} output]
    set problems {}
    if {!$status} { lappend problems "the runner accepted $arguments" }
    if {![regexp -- $pattern $output]} { lappend problems "no clear message: [string range $output 0 200]" }
    report runner.$name $problems
}

refused wrong_kit    {nokit}              {neither a process of the kit}
refused low_supply   {ss 0.9}             {vdd = 0.9 lies outside}
refused hot          {tt "" 150}          {temp = 150 lies outside}
refused driver_high  {tt "" "" 4.0}       {vddh = 4.0 lies outside}

# options come before the deck
proc option_refused {name options pattern} {
    global root
    set status [catch {exec tclsh [file join $root scripts sim.tcl] {*}$options [file join $root tests cases nominal.sp] tt} output]
    set problems {}
    if {!$status} { lappend problems "the runner accepted $options" }
    if {![regexp -- $pattern $output]} { lappend problems "no clear message: [string range $output 0 200]" }
    report runner.$name $problems
}

option_refused bad_passives {--res nokit}      {takes wcs, typ or bcs}
option_refused bad_param    {--param 8u}       {takes NAME=VALUE}
option_refused bad_core     {--core drawn}     {takes schematic or extracted}
option_refused bad_option   {--seed 3}         {unknown option}

# ----------------------------------------------------------------------------
# Model
# ----------------------------------------------------------------------------

proc model_refused {name arguments pattern} {
    global root
    set saved [array get ::env SIGNOFF_*]
    foreach {key value} $saved { unset ::env($key) }
    set status [catch {exec tclsh [file join $root model bench.tcl] {*}$arguments} output]
    array set ::env $saved
    set problems {}
    if {!$status} { lappend problems "the model bench accepted $arguments" }
    if {![regexp -- $pattern $output]} { lappend problems "no clear message: [string range $output 0 200]" }
    report model.$name $problems
}

model_refused bad_draws  {--draws many}         {--draws takes a count}
model_refused one_seed   {--seeds 1}            {--seeds takes 0 or a count}
model_refused no_point   {--out build/tests}    {--point PROCESS}
model_refused bad_option {--corner tt}          {unknown option --corner}

# The search and the dead-time equations against a hand-set case
set binary [file join $work trim_tb.vvp]
set sources [lmap file {model/dt_model.sv model/trim_tb.sv rtl/cal_sar.sv} {file join $root $file}]
if {[catch {exec iverilog -g2012 -o $binary {*}$sources} message]} {
    report model.compiles [list $message]
} else {
    report model.compiles {}
    set status [catch {exec vvp -n $binary +trim=[file join $root tests cases model_step.params] +draws=200} output]
    set problems {}
    foreach {figure expected} {code 16 cycles 8 dead_rise_ns 9.9692 dead_fall_ns 9.9692 yield_pct 100.00} {
        if {![regexp -line "^$figure = (\\S+)$" $output -> value] || $value != $expected} {
            lappend problems "$figure is [expr {[info exists value] ? $value : {missing}}], not $expected"
        }
        unset -nocomplain value
    }
    report model.known_case $problems

    foreach {case name} {model_missing missing_parameter model_duplicate duplicate_parameter} {
        set status [catch {exec vvp -n $binary +trim=[file join $root tests cases $case.params] +draws=0} output]
        set problems {}
        if {!$status} { lappend problems "the model ran on $case.params" }
        if {![regexp {holds 23 of the 24 parameters} $output]} { lappend problems "no clear message: [string range $output 0 200]" }
        report model.$name $problems
    }
}

set status [catch {exec make -C $root -s sim CORNER=nokit} output]
report make.sim_nokit [expr {$status && [regexp {neither a process of the kit} $output] ? {} : [list "make sim CORNER=nokit: [string range $output 0 200]"]}]

# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------

# own subcircuits are repeated, never multiplied
proc own_cells {} {
    global root
    set names {}
    foreach path [glob -nocomplain [file join $root design *.sch] [file join $root design *.spice]] {
        foreach {all name} [regexp -all -inline -line {^\.subckt\s+(\S+)} [slurp $path]] { lappend names [string tolower $name] }
        if {[file extension $path] eq ".sch"} { lappend names [string tolower [file rootname [file tail $path]]] }
    }
    return $names
}

proc netlist_files {} {
    global root
    return [concat [glob -nocomplain [file join $root build netlist *.spice]] [glob -nocomplain [file join $root design *.spice]]]
}

set cells [own_cells]
set problems {}
set files [netlist_files]
if {![llength $files]} { lappend problems "no netlist in build/netlist (run make netlist)" }
foreach path $files {
    foreach line [split [slurp $path] \n] {
        set words [split [regsub -all {\s+} [string trim $line] " "] " "]
        if {![regexp -nocase {^x} [lindex $words 0]]} continue
        set model ""
        foreach word [lrange $words 1 end] {
            if {[string first = $word] >= 0} break
            set model [string tolower $word]
        }
        if {$model in $cells && [regexp -nocase {\sm\s*=} $line]} {
            lappend problems "[file tail $path]: m= on own cell $model: $line"
        }
    }
}
report netlist.no_multiplier $problems

# sg13_hv devices on the driver supply keep the rated gate lengths
set problems {}
set checked 0
foreach cell {dt_driver dt_hvlatch dt_shift dt_uvlo} {
    set path [file join $root build netlist $cell.spice]
    if {![file exists $path]} {
        lappend problems "missing netlist $cell.spice"
        continue
    }
    foreach line [split [slurp $path] \n] {
        if {![regexp -nocase {^x\S+\s+.*\s(sg13_hv_(n|p)mos)\s.*\yl\s*=\s*([0-9.]+)(u|n)?} $line -> model kind length unit]} continue
        incr checked
        set length [expr {$unit eq "n" ? $length / 1000.0 : $length}]
        set least [expr {$kind eq "n" ? 0.6 : 0.5}]
        if {$length < $least - 1e-9} { lappend problems "$cell: [lindex $line 0] is $model with L = $length um, under $least um" }
    }
}
if {!$checked && ![llength $problems]} { lappend problems "no sg13_hv device found in the driver cells" }
report netlist.hv_gate_length $problems

# junction areas reach the simulated devices: every distinct MOS size of the
# netlists is instantiated alone and its drain and source areas are read back
set sizes {}
foreach path [glob -nocomplain [file join $root build netlist *.spice]] {
    foreach line [split [slurp $path] \n] {
        if {[regexp -nocase {^x\S+\s.*\s(sg13_(?:lv|hv)_(?:n|p)mos)\s+(.*)$} $line -> model values]} {
            dict set sizes "$model [regsub -all {\s*m\s*=\s*\S+} $values {}]" 1
        }
    }
}
set problems {}
if {![dict size $sizes]} { lappend problems "no MOS device in build/netlist (run make netlist)" }
set folder [file join $work junction]
file mkdir $folder
set models $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models
set deck [list "* junction areas" ".lib $models/cornerMOSlv.lib mos_tt" ".lib $models/cornerMOShv.lib mos_tt" "vbias bias 0 0.6"]
set probes {}
set index 0
foreach size [dict keys $sizes] {
    set model [lindex $size 0]
    lappend deck "xm$index bias bias 0 0 $size"
    lappend probes [list $size "@n.xm$index.n$model\[as\]" "@n.xm$index.n$model\[ad\]"]
    incr index
}
lappend deck ".control" "op"
foreach probe $probes { lappend deck "print [lindex $probe 1] [lindex $probe 2]" }
lappend deck ".endc" ".end"
set handle [open [file join $folder deck.sp] w]
puts $handle [join $deck \n]
close $handle
set spiceinit [open [file join $folder .spiceinit] w]
foreach model [lsort [glob $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi/*.osdi]] { puts $spiceinit "osdi $model" }
close $spiceinit
set ::env(SPICE_USERINIT_DIR) $folder
catch {exec ngspice -b [file join $folder deck.sp] >& [file join $folder run.log]}
set log [slurp [file join $folder run.log]]
set index 0
foreach probe $probes {
    foreach side {as ad} {
        if {![regexp "@n\\.xm$index\\.\\S+\\\[$side\\\] = (\\S+)" $log -> value] || ![string is double -strict $value] || $value <= 0} {
            lappend problems "[lindex $probe 0]: no $side in the simulation"
        }
    }
    incr index
}
report netlist.junction_areas $problems

# ----------------------------------------------------------------------------
# Own layout rules against drawn cases
# ----------------------------------------------------------------------------

set rules_folder [file join $work rules]
file mkdir $rules_folder

# exit code and output of layout/rules.drc, -1 when it cannot be started
proc rules_run {arguments} {
    global root
    set script [file join $root layout rules.drc]
    if {[catch {exec klayout -b -r $script {*}$arguments 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} { return [list [lindex $code 2] $output] }
        return [list -1 $output]
    }
    return [list 0 $output]
}

proc rules_case {path} {
    global root rules_folder
    set base [file rootname [file tail $path]]
    set name rules.[regsub {^rules_} $base {}]
    set gds [file join $rules_folder $base.gds]
    set rpt [file join $rules_folder $base.rpt]

    set clean 0
    set expected {}
    set problems {}
    foreach line [split [slurp $path] \n] {
        if {[regexp {^\*>\s+expect\s+clean\s*$} $line]} {
            set clean 1
        } elseif {[regexp {^\*>\s+expect\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $line -> rule x y]} {
            lappend expected [list $rule $x $y]
        } elseif {[regexp {^\*>\s+expect} $line]} {
            lappend problems "unparsed line: $line"
        }
    }
    if {$clean && [llength $expected]} {
        lappend problems "the case expects clean and violations"
    } elseif {!$clean && ![llength $expected]} {
        lappend problems "the case states no expectation"
    }
    if {[llength $problems]} {
        report $name $problems
        return
    }

    set draw [file join $root tests draw_case.rb]
    if {[catch {exec klayout -b -r $draw -rd case=$path -rd output=$gds 2>@1} output] || ![file exists $gds]} {
        report $name [list "not drawn: [string range $output 0 200]"]
        return
    }

    lassign [rules_run [list -rd input=$gds -rd report=$rpt]] code output
    set found {}
    foreach {all rule x y} [regexp -all -line -inline {^(\S+)\s+at\s+(-?[\d.]+)\s+(-?[\d.]+)\s} $output] {
        lappend found [list $rule $x $y]
    }
    if {![regexp -line {^(\d+) violations? in \S+$} $output -> count]} {
        lappend problems "no closing count: [string range $output 0 200]"
    } elseif {$count != [llength $found]} {
        lappend problems "count $count for [llength $found] printed violations"
    }
    set wanted [expr {$clean ? 0 : 1}]
    if {$code != $wanted} { lappend problems "exit code $code, expected $wanted" }

    foreach item $expected {
        lassign $item rule x y
        set match -1
        for {set index 0} {$index < [llength $found]} {incr index} {
            lassign [lindex $found $index] got_rule got_x got_y
            if {$got_rule eq $rule && hypot($got_x - $x, $got_y - $y) <= 1.0} {
                set match $index
                break
            }
        }
        if {$match < 0} {
            lappend problems "$rule at $x $y not reported"
        } else {
            set found [lreplace $found $match $match]
        }
    }
    foreach item $found { lappend problems "unexpected [join $item { }]" }

    set pattern {^(?:\S+\s+at\s.*|\d+ violations? in \S+)$}
    if {![file exists $rpt]} {
        lappend problems "no report file"
    } elseif {[regexp -all -line -inline $pattern [slurp $rpt]] ne [regexp -all -line -inline $pattern $output]} {
        lappend problems "the report file differs from the printed lines"
    }
    report $name $problems
}

foreach path [lsort [glob -nocomplain [file join $root tests cases rules_*.txt]]] {
    rules_case $path
}
if {![llength [glob -nocomplain [file join $root tests cases rules_*.txt]]]} {
    report rules.cases [list "no rules_*.txt case in tests/cases"]
}

# inputs the script must refuse with exit code 2 and a message
proc rules_refused {name arguments pattern} {
    lassign [rules_run $arguments] code output
    set problems {}
    if {$code != 2} { lappend problems "exit code $code, expected 2" }
    if {![regexp -- $pattern $output]} { lappend problems "no clear message: [string range $output 0 200]" }
    report rules.$name $problems
}

proc write_bytes {path bytes} {
    set handle [open $path w]
    fconfigure $handle -translation binary
    puts -nonewline $handle $bytes
    close $handle
}

set clean_gds [file join $rules_folder rules_clean.gds]
set noise [binary format H* 000600020258]
for {set index 0} {$index < 200} {incr index} {
    append noise [binary format c [expr {($index * 73 + 11) % 256 - 128}]]
}
write_bytes [file join $rules_folder garbled.gds] $noise
write_bytes [file join $rules_folder text.gds] "garbage, no layout\n"
if {[file exists $clean_gds]} {
    set handle [open $clean_gds]
    fconfigure $handle -translation binary
    write_bytes [file join $rules_folder truncated.gds] [read $handle 120]
    close $handle
}

set kit_layers $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/layers_def.drc
set partial {}
if {[file exists $kit_layers]} {
    foreach line [split [slurp $kit_layers] \n] {
        if {![regexp {^\s*metal5_drw\s*=} $line]} { lappend partial $line }
    }
}
write_bytes [file join $rules_folder layers_partial.drc] [join $partial \n]

rules_refused no_input           {}                                                         {no layout given}
rules_refused missing_input      [list -rd input=[file join $rules_folder absent.gds]]      {absent.gds: no such file}
rules_refused not_a_stream       [list -rd input=[file join $rules_folder text.gds]]        {not a GDS or OASIS stream}
rules_refused garbled_gds        [list -rd input=[file join $rules_folder garbled.gds]]     {garbled.gds: cannot be read}
rules_refused truncated_gds      [list -rd input=[file join $rules_folder truncated.gds]]   {truncated.gds: cannot be read}
rules_refused missing_topcell    [list -rd input=$clean_gds -rd topcell=nosuchcell]         {no cell nosuchcell}
rules_refused missing_layer_map  [list -rd input=$clean_gds -rd layers=[file join $rules_folder absent.drc]] {absent.drc does not exist}
rules_refused partial_layer_map  [list -rd input=$clean_gds -rd layers=[file join $rules_folder layers_partial.drc]] {lacks metal5_drw}

# ----------------------------------------------------------------------------
# Core view of the runner and wire loads of the schematic core
# ----------------------------------------------------------------------------

source [file join $root scripts view.tcl]
set view_root [file join $work view]
file mkdir [file join $view_root layout] [file join $view_root build extracted]
set view_script [file join $view_root layout dtcore.tcl]
set view_extracted [file join $view_root build extracted dtcore_sim.spice]
write_bytes $view_script "# layout\n"
set problems {}
if {[core_view $view_root] ne "schematic"} { lappend problems "without an extraction the view is not the schematic" }
write_bytes $view_extracted "* extracted\n"
file mtime $view_script 1000000000
file mtime $view_extracted 1000000100
if {[core_view $view_root] ne "extracted"} { lappend problems "an extraction newer than the layout script is not taken" }
file mtime $view_extracted 999999900
if {[core_view $view_root] ne "schematic"} { lappend problems "an extraction older than the layout script is taken" }
report runner.core_view $problems

source [file join $root scripts loads.tcl]

set loads [wire_loads "Cw0 ramp vss 1f\nCw1 ramp vdd 2e-15\nCw2 ramp x4_tail 0.5f\nCw3 net_1_2 ramp 0.25f\n"]
set problems {}
foreach {net side expected} {ramp vss 1.0 ramp vdd 2.0 ramp other 0.75 x4_tail other 0.5} {
    set value [expr {[dict exists $loads $net $side] ? [dict get $loads $net $side] : "missing"}]
    if {$value eq "missing" || abs($value - $expected) > 1e-9} { lappend problems "$net to $side is $value fF, not $expected" }
}
if {[dict exists $loads net_1_2]} { lappend problems "an unnamed net entered the table" }
report loads.sums $problems

set cells ".subckt dtcore vdd vss ramp\nx1 vdd vss ramp inner cell\n.ends\n.subckt cell vdd vss a b\nR1 a b 1k\n.ends\n"
set problems {}
if {[catch {load_netlist $cells "# net vss vdd other\nramp 10 2 3\nx1_b 1 0 0\n"} text]} {
    lappend problems $text
} else {
    set lines [split $text \n]
    if {![string match "*generated by scripts/loads.tcl*" [lindex $lines 0]]} { lappend problems "no note that the file is generated" }
    set expected {{Cwire_ramp_vss ramp vss 13.000f} {Cwire_ramp_vdd ramp vdd 2.000f} {Cwire_b_vss b vss 1.000f}}
    foreach line $expected {
        if {$line ni $lines} { lappend problems "no '$line'" }
    }
    if {[lsearch -glob $lines "Cwire_b_vdd*"] >= 0} { lappend problems "a zero load was entered" }
    set inner [lsearch -exact $lines "Cwire_b_vss b vss 1.000f"]
    set ends [lsearch -start [lsearch -exact $lines ".subckt cell vdd vss a b"] -exact $lines ".ends"]
    if {$inner < 0 || $inner > $ends || $inner < [lsearch -exact $lines ".subckt cell vdd vss a b"]} { lappend problems "the load of x1_b is not inside cell" }
}
report loads.netlist $problems

foreach {name table pattern} {
    missing_net  "ramp 1 0 0\nx1_c 1 0 0\n"  {x1_c of the table is not in the schematic}
    negative     "ramp -1 0 0\n"              {is no capacitance}
    short_line   "ramp 1 0\n"                 {does not hold a net and three loads}
    empty        "# net vss vdd other\n"      {holds no net}
} {
    set problems {}
    if {![catch {load_netlist $cells $table} message]} {
        lappend problems "the table was accepted"
    } elseif {![regexp -- $pattern $message]} {
        lappend problems "no clear message: $message"
    }
    report loads.refuses_$name $problems
}

# the committed table fits the schematic core as it stands
set schematic_core [file join $root build netlist dtcore.spice]
set problems {}
if {![file exists $schematic_core]} {
    lappend problems "no $schematic_core (run make netlist)"
} elseif {[catch {load_netlist [slurp $schematic_core] [slurp [file join $root design dtcore_loads.txt]]} message]} {
    lappend problems $message
}
report loads.committed_table $problems

# ----------------------------------------------------------------------------
# Dead time at every edge against waveforms with known answers
# ----------------------------------------------------------------------------

proc dead_times_case {path} {
    global root work
    set name [file rootname [file tail $path]]
    set folder [file join $work dead_times $name]
    file mkdir $folder

    set expect {}
    set settings {}
    foreach line [split [slurp $path] \n] {
        if {[regexp {^\*>\s+(\w+)\s+(\S+)\s+(\S+)} $line -> figure value tolerance]} {
            lappend expect $figure $value $tolerance
        }
        if {[regexp {^\*!\s+(edges|quiet_end)\s+(\S+)} $line -> setting value]} {
            lappend settings ".csparam $setting=$value"
        }
    }
    if {![llength $expect] || [llength $settings] != 2} {
        report dead_times.$name [list "the case states no expected figure, edge count or quiet end"]
        return
    }

    set deck [list "* dead-time test $name" ".include \"$path\"" \
        ".csparam vdd_level=1.2" ".csparam vddh_level=3.3" {*}$settings \
        ".control" "set num_threads=1" "tran 20p 400n" \
        "let m_rst = v(rst)" "let m_pwm = v(pwm)" "let m_hs = v(hs)" "let m_ls = v(ls)"]
    foreach bit {4 3 2 1 0} { lappend deck "let m_code$bit = v(code$bit)" }
    lappend deck ".include \"[file join $root tb dead_times.inc]\"" ".endc" ".end"
    lassign [run_deck $folder $deck] errors printed

    set problems {}
    foreach {figure value tolerance} $expect {
        if {$figure eq "error"} {
            if {![llength $errors]} { lappend problems "ngspice ran without error on a missing waveform" }
            foreach bound {dead_min_ns dead_max_ns} {
                if {[dict exists $printed $bound] && [string is double -strict [dict get $printed $bound]]} {
                    lappend problems "$bound printed as a number without its waveform"
                }
            }
            continue
        }
        lappend problems {*}[figure_problems $printed $figure $value $tolerance]
    }
    if {[llength $errors] && "error" ni $expect} { lappend problems "ngspice: [lindex $errors 0]" }
    report dead_times.$name $problems
}

# every deck of tests/cases/KIND through RUNNER, and a miss when there is none
proc run_cases {kind runner} {
    global root
    set paths [lsort [glob -nocomplain [file join $root tests cases $kind *.sp]]]
    foreach path $paths {
        $runner $path
    }
    if {![llength $paths]} {
        report $kind.cases [list "no case in tests/cases/$kind"]
    }
}

run_cases dead_times dead_times_case

# ----------------------------------------------------------------------------
# Idle windows of the step limit
# ----------------------------------------------------------------------------

# Each case names its windows and what the run must end with: ran, or the
# error for a window over a PWM edge (edge) or out of order (order).
proc tran_idle_case {path} {
    global root work
    set name [file rootname [file tail $path]]
    set folder [file join $work tran_idle $name]
    file mkdir $folder

    set want ""
    set windows {}
    foreach line [split [slurp $path] \n] {
        if {[regexp {^\*>\s+(ran|edge|order)\s*$} $line -> outcome]} { set want $outcome }
        if {[regexp {^\*!\s+(from|to)\s+(.+)$} $line -> side times]} { dict set windows $side [string trim $times] }
    }
    if {$want eq "" || [dict size $windows] != 2} {
        report tran_idle.$name [list "the case states no outcome or no windows"]
        return
    }

    set deck [list "* idle window test $name" ".include \"$path\"" ".control" "set num_threads=1" \
        "let t_stop = 200n" "compose idle_from values [dict get $windows from]" \
        "compose idle_to values [dict get $windows to]" \
        ".include \"[file join $root tb tran_idle.inc]\"" "let idle_ran = 1" {echo "idle_ran = $&idle_ran"} ".endc" ".end"]
    lassign [run_deck $folder $deck] errors printed
    set log [slurp [file join $folder run.log]]

    set problems {}
    set ran [expr {[dict exists $printed idle_ran] && [dict get $printed idle_ran] == 1}]
    set edge [regexp {tran_idle: a PWM edge lies inside idle window} $log]
    set order [regexp {tran_idle: idle window \S+ is out of order} $log]
    switch -- $want {
        ran {
            if {!$ran} { lappend problems "the run did not reach its end" }
            if {$edge || $order || [llength $errors]} { lappend problems "the run reported an error" }
        }
        edge {
            if {$ran || !$edge} { lappend problems "a window over a PWM edge went unreported" }
        }
        order {
            if {$ran || !$order} { lappend problems "windows out of order went unreported" }
        }
    }
    report tran_idle.$name $problems
}

run_cases tran_idle tran_idle_case

# ----------------------------------------------------------------------------
# Simulated copy of the extraction
# ----------------------------------------------------------------------------

proc simnet_run {input output} {
    global root
    catch {exec tclsh [file join $root scripts simnet.tcl] $input $output} message options
    return [list [dict get $options -code] $message]
}

set simnet_folder [file join $work simnet]
file mkdir $simnet_folder
set simnet_out [file join $simnet_folder core_sim.spice]
lassign [simnet_run [file join $root tests cases simnet_core.spice] $simnet_out] status message
set problems {}
if {$status} {
    lappend problems "refused the case: $message"
} else {
    set kept [lmap line [split [slurp $simnet_out] \n] { lindex $line 0 }]
    foreach name {Xa Xb} {
        if {$name in $kept} { lappend problems "$name, every terminal on one rail, was kept" }
    }
    foreach name {Xc Xd Xe X0 C0 C1 .subckt .ends} {
        if {$name ni $kept} { lappend problems "$name was left out" }
    }
    if {![regexp {2 of 5 MOS} $message]} { lappend problems "no count of 2 of 5: $message" }
}
report simnet.drops_rail_dummies $problems

set simnet_text [slurp [file join $root tests cases simnet_core.spice]]
foreach {name text pattern} [list \
    no_mos       ".subckt core vdd vss\nC0 vdd vss 1f\n.ends\n"                 {no MOS} \
    continued    "[string map [list "pre_layout=0\nXb" "\n+ pre_layout=0\nXb"] $simnet_text]" {continuation line} \
    two_cells    "$simnet_text$simnet_text"                                    {2 subcircuits}] {
    set path [file join $simnet_folder $name.spice]
    write_bytes $path $text
    lassign [simnet_run $path $simnet_out] status message
    set problems {}
    if {!$status} { lappend problems "accepted" }
    if {![regexp -- $pattern $message]} { lappend problems "no clear message: $message" }
    report simnet.refuses_$name $problems
}
lassign [simnet_run [file join $simnet_folder missing.spice] $simnet_out] status message
report simnet.refuses_missing [expr {$status && [regexp {no .*missing.spice} $message] ? {} : [list "status $status: $message"]}]

# ----------------------------------------------------------------------------
# Summary
# ----------------------------------------------------------------------------

if {[llength $missed]} { puts "listed misses: [join $missed {, }]" }
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
