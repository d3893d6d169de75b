#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# plots.tcl    datasheet plots from named runs
# ----------------------------------------------------------------------------
#
# usage: tclsh scripts/plots.tcl ?--values PATH? ?--drift DIR? ?PLOT ...?
#
# PLOT is ramp, edges, dead or drift, all four when none is given.

package require csv

set root [file normalize [file join [file dirname [info script]] ..]]
set work [file join $root build plots]
set jobs 3

proc fail {message} {
    puts stderr "plots: $message"
    exit 2
}

proc number {value} {
    return [string is double -strict $value]
}

proc write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc read_file {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc relative {path} {
    global root
    if {[string first $root/ $path] == 0} { return [string range $path [string length $root/] end] }
    return $path
}

proc today {} {
    return [clock format [clock seconds] -format {%Y-%m-%d} -timezone :UTC]
}

# ----------------------------------------------------------------------------
# Options
# ----------------------------------------------------------------------------

set values_path [file join $root build signoff outcal spec values.csv]
set drift_dir [file join $root results]
set plots {}
while {[llength $argv]} {
    set argv [lassign $argv argument]
    switch -glob -- $argument {
        --values {
            if {![llength $argv]} { fail "--values takes a path" }
            set argv [lassign $argv values_path]
            set values_path [file normalize $values_path]
        }
        --drift {
            if {![llength $argv]} { fail "--drift takes a folder" }
            set argv [lassign $argv drift_dir]
            set drift_dir [file normalize $drift_dir]
        }
        -* { fail "unknown option $argument" }
        default {
            if {$argument ni {ramp edges dead drift}} { fail "no plot '$argument' (ramp, edges, dead or drift)" }
            if {$argument ni $plots} { lappend plots $argument }
        }
    }
}
set asked $plots
if {![llength $plots]} { set plots {ramp edges dead drift} }

if {[auto_execok gnuplot] eq ""} { fail "no gnuplot on the path (Debian package gnuplot-nox)" }
file mkdir $work

# An error inside a pipe handler would leave the event loop waiting.
interp bgerror {} [list apply {{message options} { fail "internal error: $message" }}]

# ----------------------------------------------------------------------------
# Locked limits: corners and the dead-time rows
# ----------------------------------------------------------------------------

# Each [[corner]] and [[spec]] table becomes a dict of its plain keys.
proc read_limits {path} {
    if {![file exists $path]} { fail "no $path" }
    set tables {}
    set current {}
    set kind ""
    foreach line [split [read_file $path] \n] {
        set line [string trim [regsub {#.*$} $line ""]]
        if {[regexp {^\[\[(\w+)\]\]$} $line -> name]} {
            if {$kind ne ""} { lappend tables [list $kind $current] }
            set kind $name
            set current {}
            continue
        }
        if {[string match {\[*} $line]} {
            if {$kind ne ""} { lappend tables [list $kind $current] }
            set kind ""
            continue
        }
        if {$kind ne "" && [regexp {^(\w+)\s*=\s*(.*)$} $line -> key value]} {
            dict set current $key [string trim $value {"}]
        }
    }
    if {$kind ne ""} { lappend tables [list $kind $current] }
    return $tables
}

set limits_path [file join $root signoff outcal.limits.toml]
set corners {}
set rows {}
foreach table [read_limits $limits_path] {
    lassign $table kind fields
    if {$kind eq "corner"} { lappend corners [dict get $fields name] }
    if {$kind eq "spec"} { dict set rows [dict get $fields name] $fields }
}

proc row_limit {row bound} {
    global rows limits_path
    if {![dict exists $rows $row $bound] || ![number [dict get $rows $row $bound]]} {
        fail "row $row of $limits_path has no number for $bound"
    }
    return [dict get $rows $row $bound]
}

# ----------------------------------------------------------------------------
# Simulations, at most three side by side
# ----------------------------------------------------------------------------

# runs is a list of {key arguments}; the answer maps each key to a dict of
# status, text, log and the figures the run printed
proc run_all {runs} {
    global root jobs pending results running
    set pending $runs
    set results {}
    set running 0
    while {[llength $pending] || $running} {
        while {$running < $jobs && [llength $pending]} {
            set pending [lassign $pending run]
            lassign $run key arguments
            set pipe [open |[list tclsh [file join $root scripts sim.tcl] {*}$arguments 2>@1] r]
            fconfigure $pipe -blocking 0
            dict set results $key [dict create status running text "" command "tclsh scripts/sim.tcl [join $arguments]"]
            fileevent $pipe readable [list collect $pipe $key]
            incr running
            puts "plots: start [dict get $results $key command]"
        }
        vwait running
    }
    return $results
}

proc collect {pipe key} {
    global results running
    set text [dict get $results $key text][read $pipe]
    dict set results $key text $text
    if {![eof $pipe]} return
    fconfigure $pipe -blocking 1
    set status [expr {[catch {close $pipe}] ? "failed" : "ran"}]
    set figures {}
    set log ""
    foreach line [split $text \n] {
        if {[regexp {^(\w+)\s*=\s*(\S+)$} $line -> name value]} { dict set figures $name $value }
        regexp {^log: (.*)$} $line -> log
    }
    dict set results $key status $status
    dict set results $key figures $figures
    dict set results $key log $log
    puts "plots: $status $key"
    incr running -1
}

# A failed run stops the script with the end of its output.
proc run_result {key} {
    global results
    set result [dict get $results $key]
    if {[dict get $result status] ne "ran" || [dict get $result log] eq ""} {
        set lines [lrange [split [string trim [dict get $result text]] \n] end-9 end]
        fail "run $key failed: [dict get $result command]\n[join $lines \n]"
    }
    return $result
}

proc figure {key name} {
    global results
    set figures [dict get $results $key figures]
    if {![dict exists $figures $name] || ![number [dict get $figures $name]]} {
        fail "run $key printed no number for $name"
    }
    return [dict get $figures $name]
}

# ----------------------------------------------------------------------------
# gnuplot
# ----------------------------------------------------------------------------

proc quote {text} {
    return '[string map {' ''} $text]'
}

# Variables go in with -e. The picture is written under build/plots first and
# copied to doc/ only when gnuplot ends cleanly. gnuplot exits 0 on a data
# file it cannot read, so any output of it, warnings too, counts as failure.
proc draw {name variables} {
    global root work
    set script [file join $root doc plots $name.gp]
    set target [file join $work $name.png]
    if {![file exists $script]} { fail "no $script" }
    file delete $target
    set settings [list "output=[quote $target]"]
    foreach {variable value} $variables {
        lappend settings "$variable=[quote $value]"
    }
    if {[catch {exec gnuplot -e [join $settings {; }] $script 2>@1} message] || $message ne ""} {
        fail "gnuplot $name.gp failed:\n$message"
    }
    if {![file exists $target] || [file size $target] == 0} { fail "gnuplot $name.gp wrote no $target" }
    set document [file join $root doc [file tail $target]]
    file copy -force $target $document
    set kilobytes [expr {[file size $document] / 1024}]
    puts "plots: wrote doc/[file tail $target] ($kilobytes kB)"
    if {$kilobytes > 60} { puts "plots: doc/[file tail $target] is larger than 60 kB" }
}

# ----------------------------------------------------------------------------
# Ramp delay against code, four corners
# ----------------------------------------------------------------------------

set ramp_corners {tt ss_hot ss_cold ff_cold}

proc ramp_runs {} {
    global ramp_corners
    set runs {}
    foreach corner $ramp_corners {
        lappend runs [list "core $corner" [list --core extracted tb/core.sp $corner]]
    }
    return $runs
}

proc plot_ramp {} {
    global ramp_corners work
    set table [dict create]
    foreach corner $ramp_corners {
        set result [run_result "core $corner"]
        if {[figure "core $corner" delays_found] != 1} { fail "run core $corner found no delay at some code" }
        set log [dict get $result log]
        foreach {-> code steady} [regexp -all -inline -line {^code (\d+) trial \S+ steady (\S+)\s*$} [read_file $log]] {
            if {![number $steady]} { fail "$log: delay at code $code is '$steady'" }
            dict set table $code $corner $steady
        }
        for {set code 0} {$code < 32} {incr code} {
            if {![dict exists $table $code $corner]} { fail "$log holds no line 'code $code trial T steady S'" }
        }
        puts [format "plots: %-8s ramp delay %.2f, %.2f, %.2f ns at codes 0, 16, 31" $corner \
            [dict get $table 0 $corner] [dict get $table 16 $corner] [dict get $table 31 $corner]]
    }

    set text "code $ramp_corners\n"
    for {set code 0} {$code < 32} {incr code} {
        set line $code
        foreach corner $ramp_corners { lappend line [dict get $table $code $corner] }
        append text [join $line] \n
    }
    set data [file join $work ramp.dat]
    write_file $data $text

    set label "extracted core, tb/core.sp, ngspice, [today]"
    draw ramp_delay [list data $data label $label]
}

# ----------------------------------------------------------------------------
# Output edges after the trim, tt
# ----------------------------------------------------------------------------

proc edges_runs {} {
    return [list [list "whole tt" [list --core extracted --param wave=1 tb/whole.sp tt]]]
}

# first crossing of column index through level after start, linear
proc crossing {samples index level direction start} {
    set previous {}
    foreach sample $samples {
        set time [lindex $sample 0]
        set value [lindex $sample $index]
        if {$previous ne "" && $time > $start} {
            lassign $previous before old
            set passed [expr {$direction eq "rise" ? $old < $level && $value >= $level : $old > $level && $value <= $level}]
            if {$passed} { return [expr {$before + ($level - $old) * ($time - $before) / ($value - $old)}] }
        }
        set previous [list $time $value]
    }
    return ""
}

proc plot_edges {} {
    global work started
    set result [run_result "whole tt"]
    if {[figure "whole tt" works] != 1} { fail "run whole tt reports works = [figure {whole tt} works]" }
    set dead_rise [figure "whole tt" dead_rise_ns]
    set dead_fall [figure "whole tt" dead_fall_ns]

    # An old file from an earlier run must not be taken for this one.
    set waves [file join [file dirname [dict get $result log]] waves.dat]
    if {![file exists $waves] || [file mtime $waves] < $started} { fail "run whole tt wrote no $waves" }
    set lines [split [string trim [read_file $waves]] \n]
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {$header ne {time v(pwm) v(hs) v(ls)}} { fail "$waves begins '$header', not 'time v(pwm) v(hs) v(ls)'" }

    set samples {}
    foreach line [lrange $lines 1 end] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 4} { fail "$waves: line '$line' has no four columns" }
        lassign $fields time pwm hs ls
        lappend samples [list [expr {$time * 1e9}] $pwm $hs $ls]
    }

    # PWM edges after the trim, where pwm first rises and then falls
    set pwm_rise [crossing $samples 1 0.6 rise 0]
    set pwm_fall [crossing $samples 1 0.6 fall 0]
    if {$pwm_rise eq "" || $pwm_fall eq "" || $pwm_fall < $pwm_rise} { fail "$waves: no PWM rise and fall" }

    # 50 % crossings of the driver supply, as the dead time is measured
    set middle [expr {3.3 / 2}]
    set ls_off [crossing $samples 3 $middle fall $pwm_rise]
    set hs_on  [crossing $samples 2 $middle rise $pwm_rise]
    set hs_off [crossing $samples 2 $middle fall $pwm_fall]
    set ls_on  [crossing $samples 3 $middle rise $pwm_fall]
    foreach name {ls_off hs_on hs_off ls_on} {
        if {[set $name] eq ""} { fail "$waves: no $name crossing of [format %.2f $middle] V" }
    }
    puts [format "plots: dead time %.2f ns at PWM rise, %.2f ns at PWM fall (run), %.2f and %.2f ns (waves)" \
        $dead_rise $dead_fall [expr {$hs_on - $ls_off}] [expr {$ls_on - $hs_off}]]

    # windows of 30 ns from 4 ns before each PWM edge
    set text "# time_ns pwm_v hs_v ls_v\n"
    foreach edge [list $pwm_rise $pwm_fall] {
        set from [expr {$edge - 4}]
        set to [expr {$edge + 26}]
        foreach sample $samples {
            set time [lindex $sample 0]
            if {$time >= $from && $time <= $to} { append text [join $sample] \n }
        }
        append text \n\n
    }
    set data [file join $work edges.dat]
    write_file $data $text

    set label "extracted core, tb/whole.sp --param wave=1 at tt, ngspice, [today]"
    draw output_edges [list data $data label $label \
        middle $middle ls_off $ls_off hs_on $hs_on hs_off $hs_off ls_on $ls_on \
        rise_from [expr {$pwm_rise - 4}] fall_from [expr {$pwm_fall - 4}] \
        dead_rise [format %.2f $dead_rise] dead_fall [format %.2f $dead_fall]]
}

# ----------------------------------------------------------------------------
# Dead time from the sign-off values
# ----------------------------------------------------------------------------

proc value_of {values row where} {
    global values_path
    if {![dict exists $values $row $where]} { fail "$values_path has no row $row at '$where'" }
    set value [dict get $values $row $where]
    if {![number $value]} { fail "$values_path: $row at '$where' is '$value'" }
    return $value
}

proc plot_dead {} {
    global values_path corners rows work
    if {![file exists $values_path]} { fail "no sign-off values $values_path (signoff run signoff/outcal.toml, or --values PATH)" }
    set lines [split [string trim [read_file $values_path]] \n]
    if {[string trim [lindex $lines 0]] ne "row,where,value,unit,netlist"} {
        fail "$values_path begins '[lindex $lines 0]', not 'row,where,value,unit,netlist'"
    }
    set values {}
    foreach line [lrange $lines 1 end] {
        lassign [csv::split $line] row where value
        dict set values $row $where $value
    }

    set text "# corner dead_rise_ns dead_fall_ns\n"
    foreach corner $corners {
        append text "$corner [value_of $values dead_time_rise $corner] [value_of $values dead_time_fall $corner]\n"
    }
    set corner_data [file join $work dead_corners.dat]
    write_file $corner_data $text

    if {![dict exists $rows mc_dead_rise corners] || ![regexp {"?(\w+)"?} [dict get $rows mc_dead_rise corners] -> mc_corner]} {
        fail "row mc_dead_rise of the limits names no corner"
    }
    set samples [row_limit mc_dead_rise samples]
    set text "# sample dead_rise_ns dead_fall_ns\n"
    set rises {}
    set falls {}
    for {set sample 1} {$sample <= $samples} {incr sample} {
        set where "$mc_corner sample $sample"
        lappend rises [value_of $values mc_dead_rise $where]
        lappend falls [value_of $values mc_dead_fall $where]
        append text "$sample [lindex $rises end] [lindex $falls end]\n"
    }
    set mc_data [file join $work dead_mc.dat]
    write_file $mc_data $text
    puts [format "plots: mismatch at %s, %d draws: rise %.2f to %.2f ns, fall %.2f to %.2f ns" $mc_corner $samples \
        [tcl::mathfunc::min {*}$rises] [tcl::mathfunc::max {*}$rises] [tcl::mathfunc::min {*}$falls] [tcl::mathfunc::max {*}$falls]]

    # one pair of limit lines stands for both edges
    foreach {rise fall} {dead_time_rise dead_time_fall mc_dead_rise mc_dead_fall} {
        foreach bound {min max} {
            if {[row_limit $rise $bound] != [row_limit $fall $bound]} { fail "rows $rise and $fall have different limits" }
        }
    }

    set made [clock format [file mtime $values_path] -format {%Y-%m-%d} -timezone :UTC]
    set label "extracted core, tb/whole.sp in signoff run signoff/outcal.toml, values of $made"
    draw dead_time [list corners $corner_data mismatch $mc_data label $label mc_corner $mc_corner \
        corner_min [row_limit dead_time_rise min] corner_max [row_limit dead_time_rise max] \
        mc_min [row_limit mc_dead_rise min] mc_max [row_limit mc_dead_rise max]]
}

# ----------------------------------------------------------------------------
# Drift after the trim, from the model sweep
# ----------------------------------------------------------------------------

# Rows of a whitespace table with a word in the first column and numbers in
# the others; at least one row is needed.
proc read_table {path columns} {
    set table {}
    foreach line [split [read_file $path] \n] {
        set line [string trim [regsub {#.*$} $line ""]]
        if {$line eq ""} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $columns} { fail "$path: '$line' has not $columns columns" }
        foreach field [lrange $fields 1 end] {
            if {![number $field]} { fail "$path: '$field' in '$line' is no number" }
        }
        lappend table $fields
    }
    if {![llength $table]} { fail "$path holds no data" }
    return $table
}

proc drift_sweep {path} {
    global work
    set table [read_table $path 4]
    foreach row $table {
        if {[lindex $row 0] ni {tt ss ff}} { fail "$path: process '[lindex $row 0]' is not tt, ss or ff" }
    }
    set text "# x dead_rise_ns dead_fall_ns, one block a process: tt, ss, ff\n"
    foreach process {tt ss ff} {
        set points [lsort -real -index 1 [lsearch -all -inline -index 0 $table $process]]
        if {[llength $points] < 2} { fail "$path holds fewer than two points of process $process" }
        foreach point $points { append text [join [lrange $point 1 end]] \n }
        append text \n\n
    }
    set data [file join $work [file tail $path]]
    write_file $data $text
    return $data
}

proc plot_drift {} {
    global drift_dir work asked
    foreach name {drift_vdd drift_temp drift_check} {
        set path [file join $drift_dir $name.dat]
        if {![file exists $path]} {
            set message "drift skipped, no $path yet (written by the model sweep)"
            if {"drift" in $asked} { fail $message }
            puts "plots: $message"
            return
        }
    }
    set vdd_data [drift_sweep [file join $drift_dir drift_vdd.dat]]
    set temp_data [drift_sweep [file join $drift_dir drift_temp.dat]]

    set checks [read_table [file join $drift_dir drift_check.dat] 5]
    set names {}
    set text "# vdd_v temp_c dead_rise_ns dead_fall_ns, one block a kind of check\n"
    foreach check $checks {
        if {[lindex $check 0] ni $names} { lappend names [lindex $check 0] }
    }
    foreach name $names {
        foreach check [lsearch -all -inline -index 0 $checks $name] { append text [join [lrange $check 1 end]] \n }
        append text \n\n
    }
    set check_data [file join $work drift_check.dat]
    write_file $check_data $text

    set folder [relative $drift_dir]
    set label "model sweep, $folder/drift_vdd.dat and drift_temp.dat, checks from $folder/drift_check.dat"
    draw drift [list vdd_data $vdd_data temp_data $temp_data check_data $check_data checks [join $names] label $label]
}

# ----------------------------------------------------------------------------
# Runs, then plots
# ----------------------------------------------------------------------------

# longest run first
set runs {}
if {"edges" in $plots} { lappend runs {*}[edges_runs] }
if {"ramp" in $plots} { lappend runs {*}[ramp_runs] }
if {"dead" in $plots && ![file exists $values_path]} { fail "no sign-off values $values_path (signoff run signoff/outcal.toml, or --values PATH)" }
set started [clock seconds]
if {[llength $runs]} { run_all $runs }

foreach plot $plots { plot_$plot }
