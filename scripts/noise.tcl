#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# noise.tcl    jitter estimate at the corners into results/noise.md
# ----------------------------------------------------------------------------

set root    [file normalize [file join [file dirname [info script]] ..]]
set corners {tt ss_hot ss_cold ff_cold}

# Trimmed codes of the transistor run that make model records, in the
# order of its corner columns
set summary [file join $root results model.md]
if {![file exists $summary]} { fail "no $summary (run make model)" }
set handle [open $summary]
set text [read $handle]
close $handle
if {![regexp -line {^\| Figure \| (.*) \|$} $text -> header] ||
    ![regexp -line {^\| Trimmed code, transistors \| (.*) \|$} $text -> row]} {
    fail "$summary holds no trimmed codes of the transistors"
}
set codes {}
foreach corner [split $header |] code [split $row |] {
    set corner [string trim $corner]
    set code [string trim $code]
    if {![string is integer -strict $code]} { fail "$summary: code '$code' at $corner is no number" }
    dict set codes $corner $code
}
foreach corner $corners {
    if {![dict exists $codes $corner]} { fail "$summary holds no trimmed code at $corner" }
}

set tables {
    ramp   {noise_current_ua noise_ramp_ff noise_ramp_ns noise_slope_mv_ns noise_unit_gain}
    noise  {noise_comparator_uv noise_divider_uv noise_divider_ktc_uv noise_reset_uv noise_vbp_uv
            noise_current_ppm noise_density_1k_pa noise_density_10meg_pa}
    jitter {comparator_ps divider_ps reset_ps dac_ps mirror_ps sink_ps current_ps jitter_ps
            jitter_from_1hz_ps}
}

proc fail {message} {
    puts stderr "noise: $message"
    exit 2
}

proc figure {value} {
    if {abs($value) >= 1000} { return [format %.0f $value] }
    return [format %.3g $value]
}

# base units of the DAC, as the model sets them
proc base_units {root} {
    set handle [open [file join $root model dt_model.sv]]
    set text [read $handle]
    close $handle
    if {![regexp {BASE_UNITS\s*=\s*(\d+)} $text -> units]} { fail "model/dt_model.sv sets no BASE_UNITS" }
    return $units
}

# Ramp time of the model, its ramp capacitance times vref over the DAC
# current of the trimmed code with the half unit on, as after the trim
proc model_ramp_ns {root corner code} {
    set path [file join $root results model $corner.params]
    if {![file exists $path]} { fail "no $path (run make model)" }
    set handle [open $path]
    foreach line [split [read $handle] \n] {
        if {[regexp {^(\w+)\s+(\S+)$} $line -> name value]} { set params($name) $value }
    }
    close $handle
    set current [expr {$params(unit_current) * ([base_units $root] + $code) + $params(half_current)}]
    return [expr {1e9 * $params(ramp_capacitance) * $params(vref_fraction) * $params(vdd) / $current}]
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

# The bench instantiates the core's subcircuits, which only the schematic
# netlist holds, so it runs on the schematic view with its wire loads.
foreach corner $corners {
    set code [dict get $codes $corner]
    if {[catch {exec tclsh [file join $root scripts sim.tcl] --core schematic --param code=$code \
            [file join $root tb noise.sp] $corner 2>@1} output]} {
        fail "tb/noise.sp at $corner failed:\n$output"
    }
    foreach {table figures} $tables {
        set row [list $corner]
        if {$table eq "ramp"} { lappend row $code }
        foreach figure $figures {
            if {![regexp -line "^$figure\\s*=\\s*(\\S+)\$" $output -> value] || ![string is double -strict $value]} {
                fail "no $figure at $corner"
            }
            lappend row [figure $value]
            if {$figure eq "noise_ramp_ns"} {
                lappend ramp_times $value
                lappend row [figure [model_ramp_ns $root $corner $code]]
            }
        }
        dict lappend rows $table $row
    }
    puts "$corner: jitter [lindex [dict get $rows jitter] end end-1] ps rms"
}

# ----------------------------------------------------------------------------
# Results
# ----------------------------------------------------------------------------

proc table {header rows} {
    set lines [list "| [join $header { | }] |" "|[string repeat ---| [llength $header]]"]
    foreach row $rows { lappend lines "| [join $row { | }] |" }
    return [join $lines \n]
}

set ramp_low  [format %.1f [tcl::mathfunc::min {*}$ramp_times]]
set ramp_high [format %.1f [tcl::mathfunc::max {*}$ramp_times]]

set text "# Dead-time jitter estimate

Written by `make noise` (scripts/noise.tcl), which runs tb/noise.sp at each corner with the core's cells from the schematic netlist. The figures are an estimate from .noise, since ngspice has no periodic noise analysis and its devices are silent in transient.

## What was run

The terms are listed below. The two cores of the current runs are the whole dtcore with the wire loads of its extraction, at the trimmed code of the corner, with the ramp released and held halfway to the trip point.

| Term | Run | Band |
|---|---|---|
| Comparator | .noise of the first stage's output against a noiseless vref, input-referred by the stage's gain at 1 kHz, at the trip point | 1 kHz to 10 GHz |
| Divider | .noise of vref | 1 kHz to 10 GHz |
| Ramp reset | kT/C of the ramp node, with C the node's capacitance at 1 MHz in the core | all, fresh at each ramp |
| Ramp current | .noise of the DAC current into the ramp node of the core fed by the bench's cascoded NMOS sink on iref, weighted by the ramp's window | 1 kHz to 10 GHz |
| vbp | .noise of vbp in the same core, weighted by the window, times the DAC unit's relative gain from vbp at 1 kHz | 1 kHz to 10 GHz |
| vbp without the sink | the same in a second core fed by a noiseless current | 1 kHz to 10 GHz |

The ramp integrates the DAC current for the ramp time T, from release to the crossing, so a current spectrum counts with the window's weight |sin(pi f T)/(pi f T)|^2. T is the ramp node's capacitance times the trip level over the DAC current, $ramp_low to $ramp_high ns, and the ramp table gives beside it the ramp time of the model fitted on the extracted core. A mean current error moves the crossing by T times the relative error, and a voltage error moves it by the error over the slope, the trip level over T. The spectra have 100 points a decade.

Every band starts at 1 kHz. The trim is made once and the ramp then runs afresh at each PWM edge, so noise slower than about a millisecond moves the dead time over the life of a trim rather than from one edge to the next, and it is counted with the drift after the trim (Outcal datasheet, section 8.3, Drift after the trim). The last column of the jitter table gives the total with every band starting at 1 Hz instead. The terms are taken as uncorrelated and added in root sum of squares. The DAC units column is what remains of the ramp current after vbp's share, so it also holds the small share of vbc. The mirror and filter column is vbp's share in the core without the sink, and the bias sink column is what the sink adds to it.

The kit's rppd resistors (r3_cmc) and MOS (PSP 103) make noise in .noise. The divider, which is rppd alone, gives the kT/C of the capacitance on vref, which a third ramp cell measures. The DAC current's density falls more than twenty times from 1 kHz to 10 MHz, as flicker noise gives way to thermal noise.

## Left out

The noise of the edge logic, the start path, the output channels and the clock is not included, nor noise on the supplies, which are ideal. .noise holds one operating point, so the switching of the reset and of the DAC current is not modelled, and the comparator is taken at its trip point with the ramp held rather than while the ramp moves through it. The mirror that biases the comparator takes an ideal reference, so the sink's noise reaches the estimate through the DAC current only. The comparator and divider runs hold the bare cells, without the wire loads.

## Results

The ramp at each corner is listed below.

[table {Corner Code {DAC current (uA)} {Ramp capacitance (fF)} {Ramp time (ns)} {Ramp time, model (ns)} {Slope (mV/ns)} {Unit gain from vbp (1/V)}} [dict get $rows ramp]]

The noise of each term is listed below, in uV rms at the comparator's input and in ppm rms of the DAC current after the window. The densities are those of the DAC current.

[table {Corner {Comparator (uV)} {Divider (uV)} {Divider, kT/C (uV)} {Ramp reset (uV)} {vbp (uV)} {Ramp current (ppm)} {Density at 1 kHz (pA/rtHz)} {Density at 10 MHz (pA/rtHz)}} [dict get $rows noise]]

The jitter of each term and the total are listed below, in ps rms. The ramp current column is the root sum of squares of the DAC units, mirror and filter, and bias sink columns.

[table {Corner Comparator Divider {Ramp reset} {DAC units} {Mirror and filter} {Bias sink} {Ramp current} Total {Total from 1 Hz}} [dict get $rows jitter]]"

set handle [open [file join $root results noise.md] w]
puts $handle $text
close $handle
