#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# batch.tcl    mismatch and crossing runs, results recorded
# ----------------------------------------------------------------------------
#
# usage: tclsh scripts/batch.tcl mc ?SEEDS? ?JOBS? ?CORE?
#        tclsh scripts/batch.tcl crossings ?JOBS? ?CORE?
#
# Each run is one ngspice thread through scripts/sim.tcl, JOBS of them side by
# side. CORE is schematic or extracted. The results go to results/ and name
# the command that made them.

set root [file normalize [file join [file dirname [info script]] ..]]

proc fail {message} {
    puts stderr "batch: $message"
    exit 2
}

# ----------------------------------------------------------------------------
# Runs side by side
# ----------------------------------------------------------------------------

# runs is a list of {key arguments}; the answer maps each key to
# {status figures}, where figures is a dict of what the run printed
proc run_all {runs jobs} {
    global root pending results running
    set pending $runs
    set results {}
    set running 0
    while {[llength $pending] || $running} {
        while {$running < $jobs && [llength $pending]} {
            set pending [lassign $pending run]
            lassign $run key arguments
            set pipe [open |[list tclsh [file join $root scripts sim.tcl] {*}$arguments 2>@1] r]
            fconfigure $pipe -blocking 0
            dict set results $key [list running {} ""]
            fileevent $pipe readable [list collect $pipe $key]
            incr running
            puts "start  $key"
        }
        vwait running
    }
    return $results
}

proc collect {pipe key} {
    global results running
    lassign [dict get $results $key] status figures text
    append text [read $pipe]
    if {![eof $pipe]} {
        dict set results $key [list $status $figures $text]
        return
    }
    fconfigure $pipe -blocking 1
    set status [expr {[catch {close $pipe}] ? "failed" : "ran"}]
    foreach line [split $text \n] {
        if {[regexp {^(\w+)\s*=\s*(\S+)$} $line -> name value]} { dict set figures $name $value }
    }
    dict set results $key [list $status $figures $text]
    puts "$status [format %-6s ""] $key"
    incr running -1
}

proc command_line {} {
    global argv
    return "tclsh scripts/batch.tcl [join $argv]"
}

proc write_file {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    puts "wrote $path"
}

proc number {value} {
    return [string is double -strict $value]
}

# ----------------------------------------------------------------------------
# Mismatch at slow, 1.08 V, -40 C
# ----------------------------------------------------------------------------

proc mismatch {seeds jobs core} {
    global root
    set runs {}
    for {set seed 1} {$seed <= $seeds} {incr seed} {
        lappend runs [list $seed [list --core $core tb/whole.sp ss 1.08 -40 3.0 $seed]]
    }
    set results [run_all $runs $jobs]

    # smallest and largest of every figure over the samples
    set figures {works flips dead_rise_ns dead_fall_ns overlap_v toff_ns edge_ns cal_cycles code idd_cal_ua}
    set failed {}
    set lows {}
    set highs {}
    set counts {}
    dict for {seed result} $results {
        lassign $result status values
        set broken [expr {$status ne "ran"}]
        foreach figure $figures {
            if {![dict exists $values $figure] || ![number [dict get $values $figure]]} {
                set broken 1
                continue
            }
            set value [dict get $values $figure]
            dict incr counts $figure
            if {![dict exists $lows $figure] || $value < [dict get $lows $figure]} { dict set lows $figure $value }
            if {![dict exists $highs $figure] || $value > [dict get $highs $figure]} { dict set highs $figure $value }
        }
        if {$broken || ![dict exists $values works] || [dict get $values works] != 1} { lappend failed $seed }
    }

    set text "# Mismatch runs of the whole circuit\n\n"
    append text "The whole testbench (reset, trim and one 50 ns PWM pulse) was run at ss, 1.08 V core, 3.0 V driver and -40 C with seeds 1 to $seeds, one ngspice thread a run, with the $core dead-time core. The command was `[command_line]`. The table gives the smallest and largest value of each figure over the samples that printed it.\n\n"
    append text "| Figure | Samples | Smallest | Largest |\n|---|---|---|---|\n"
    foreach figure $figures {
        if {[dict exists $counts $figure]} {
            append text "| $figure | [dict get $counts $figure] | [dict get $lows $figure] | [dict get $highs $figure] |\n"
        } else {
            append text "| $figure | 0 | none | none |\n"
        }
    }
    append text "\n"
    if {[llength $failed]} {
        append text "Samples that failed to run or to work (works below 1): [join [lsort -integer $failed] {, }].\n"
    } else {
        append text "Every sample ran and worked (works = 1).\n"
    }
    write_file [file join $root results mc_$core.md] $text
    return [llength $failed]
}

# ----------------------------------------------------------------------------
# Crossings of the ranges
# ----------------------------------------------------------------------------

# name, process, vdd, temp, vddh, extra options. The pairings of passives,
# supply and bias reference at the end need the most units of the DAC
# (worst passives, 1.32 V, 8 uA) or the fewest (best passives, 1.08 V, 12 uA).
set crossings {
    ss_cold_3v6      ss 1.08 -40 3.6 {}
    ff_hot_1v08      ff 1.08 125 3.3 {}
    ff_hot_high      ff 1.32 125 3.6 {}
    sf_cold          sf 1.20 -40 3.3 {}
    sf_hot           sf 1.20 125 3.3 {}
    fs_cold          fs 1.20 -40 3.3 {}
    fs_hot           fs 1.20 125 3.3 {}
    ss_best_passive  ss 1.08 27  3.0 {--res bcs --cap bcs}
    ff_worst_passive ff 1.32 27  3.6 {--res wcs --cap wcs}
    tt_most_cold     tt 1.32 -40 3.3 {--res wcs --cap wcs --param iref=8u}
    tt_most_hot      tt 1.32 125 3.3 {--res wcs --cap wcs --param iref=8u}
    ss_most_cold     ss 1.32 -40 3.0 {--res wcs --cap wcs --param iref=8u}
    ss_most_hot      ss 1.32 125 3.0 {--res wcs --cap wcs --param iref=8u}
    ff_most          ff 1.32 27  3.6 {--res wcs --cap wcs --param iref=8u}
    tt_fewest        tt 1.08 27  3.3 {--res bcs --cap bcs --param iref=12u}
    tt_fewest_hot    tt 1.08 125 3.3 {--res bcs --cap bcs --param iref=12u}
    ss_fewest_cold   ss 1.08 -40 3.0 {--res bcs --cap bcs --param iref=12u}
    ff_fewest_cold   ff 1.08 -40 3.6 {--res bcs --cap bcs --param iref=12u}
    ff_fewest_hot    ff 1.08 125 3.6 {--res bcs --cap bcs --param iref=12u}
}

# benches whose bias sink takes the parameter iref
set reference_benches {core edge trim}

# The options of a crossing that a bench takes
proc crossing_options {extra bench} {
    global reference_benches
    set options {}
    foreach {option value} $extra {
        if {$option eq "--param" && [string match iref=* $value] && $bench ni $reference_benches} continue
        lappend options $option $value
    }
    return $options
}

proc crossing_passives {extra} {
    set words {}
    foreach {option value} $extra {
        if {$option in {--res --cap}} { lappend words "[string range $option 2 end] $value" }
    }
    expr {[llength $words] ? [join $words {, }] : "of the process"}
}

proc crossing_reference {extra} {
    foreach {option value} $extra {
        if {$option eq "--param" && [regexp {^iref=(\d+)u$} $value -> micro]} { return "$micro uA" }
    }
    return "10 uA"
}

# Each block's shortest bench is judged by the rows of signoff/outcal.toml
# that read its figures, so the limits are the ones sign-off holds.
set benches {core chain startup edge trim}

proc read_rows {path benches} {
    if {![file exists $path]} { fail "no $path" }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set checks {}
    foreach bench $benches { dict set checks $bench {} }
    foreach block [lrange [split [string map [list "\[\[spec\]\]" \x01] $text] \x01] 1 end] {
        regexp {^.*?(?=\n\[|$)} $block block
        if {![regexp -line {^figure\s*=\s*"(\w+)\.(\w+)"} $block -> bench figure]} { fail "a \[\[spec\]\] of $path has no figure" }
        if {$bench ni $benches} continue

        # A row run with no bias current holds a case that no crossing makes.
        if {[regexp -line {^at\s*=.*\miref\s*=\s*\[?\s*"0"} $block]} continue

        set limits {}
        foreach bound {min max} {
            if {[regexp -line "^$bound\\s*=\\s*(\\S+)" $block -> value]} {
                if {![string is double -strict $value]} { fail "$bound = $value of $bench.$figure is no number" }
                dict set limits $bound $value
            }
        }
        if {![dict size $limits]} { fail "$bench.$figure in $path has no limit" }
        dict set checks $bench $figure $limits
    }
    dict for {bench rows} $checks {
        if {![dict size $rows]} { fail "no row of $path reads the $bench bench" }
    }
    return $checks
}

proc crossing_runs {jobs core} {
    global root crossings benches
    set checks [read_rows [file join $root signoff outcal.toml] $benches]
    set runs {}
    foreach {name process vdd temp vddh extra} $crossings {
        foreach bench [dict keys $checks] {
            set arguments [crossing_options $extra $bench]
            if {$bench in {core edge trim}} { lappend arguments --core $core }
            lappend arguments tb/$bench.sp $process $vdd $temp $vddh
            lappend runs [list "$name $bench" $arguments]
        }
    }
    set results [run_all $runs $jobs]

    set misses 0
    set text "# Block benches at the crossings of the ranges\n\n"
    append text "Each block's shortest testbench was run once at every crossing below, one ngspice thread a run, with the $core dead-time core where the bench holds it. The command was `[command_line]`. A figure outside its row is marked MISS, and a run that failed or printed no figure is marked FAILED.\n\n"
    append text "| Crossing | Process | vdd | Temperature | vddh | Passives | Bias reference |\n|---|---|---|---|---|---|---|\n"
    foreach {name process vdd temp vddh extra} $crossings {
        append text "| $name | $process | $vdd V | $temp C | $vddh V | [crossing_passives $extra] | [crossing_reference $extra] |\n"
    }
    append text "\nThe figures of every crossing are listed below.\n\n| Crossing | Bench | Figure | Value | Row | Verdict |\n|---|---|---|---|---|---|\n"
    foreach {name process vdd temp vddh extra} $crossings {
        dict for {bench rows} $checks {
            lassign [dict get $results "$name $bench"] status values
            dict for {figure limits} $rows {
                set row [string trim "[expr {[dict exists $limits min] ? "min [dict get $limits min]" : ""}] [expr {[dict exists $limits max] ? "max [dict get $limits max]" : ""}]"]
                if {$status ne "ran" || ![dict exists $values $figure] || ![number [dict get $values $figure]]} {
                    set value [expr {[dict exists $values $figure] ? [dict get $values $figure] : "none"}]
                    append text "| $name | $bench | $figure | $value | $row | FAILED |\n"
                    incr misses
                    continue
                }
                set value [dict get $values $figure]
                set good 1
                if {[dict exists $limits min] && $value < [dict get $limits min]} { set good 0 }
                if {[dict exists $limits max] && $value > [dict get $limits max]} { set good 0 }
                if {!$good} { incr misses }
                append text "| $name | $bench | $figure | $value | $row | [expr {$good ? "met" : "MISS"}] |\n"
            }
        }
    }
    append text "\n[expr {$misses ? "$misses figures missed their row or failed to run." : "Every figure met its row."}]\n"
    write_file [file join $root results crossings_$core.md] $text
    return $misses
}

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

set what [lindex $argv 0]
switch -- $what {
    mc {
        lassign $argv what seeds jobs core
        if {$seeds eq ""} { set seeds 30 }
        if {$jobs eq ""} { set jobs 6 }
        if {$core eq ""} { set core extracted }
        if {![string is integer -strict $seeds] || $seeds < 1} { fail "SEEDS must be a count, not '$seeds'" }
        if {![string is integer -strict $jobs] || $jobs < 1} { fail "JOBS must be a count, not '$jobs'" }
        exit [expr {[mismatch $seeds $jobs $core] > 0}]
    }
    crossings {
        lassign $argv what jobs core
        if {$jobs eq ""} { set jobs 6 }
        if {$core eq ""} { set core extracted }
        if {![string is integer -strict $jobs] || $jobs < 1} { fail "JOBS must be a count, not '$jobs'" }
        exit [expr {[crossing_runs $jobs $core] > 0}]
    }
    default { fail "usage: batch.tcl mc ?SEEDS? ?JOBS? ?CORE? | crossings ?JOBS? ?CORE?" }
}
