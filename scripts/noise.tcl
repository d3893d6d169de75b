#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# noise.tcl    jitter estimate at the corners into results/noise.md
# ----------------------------------------------------------------------------

set root    [file normalize [file join [file dirname [info script]] ..]]
set corners {tt ss_hot ss_cold ff_cold}
set figures {noise_comparator_uv noise_divider_uv noise_reset_uv noise_total_uv noise_slope_mv_ns jitter_ps}

proc fail {message} {
    puts stderr "noise: $message"
    exit 2
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

# The bench instantiates the core's subcircuits, which only the schematic
# netlist holds, so it runs on the schematic view with its wire loads.
set rows {}
foreach corner $corners {
    if {[catch {exec tclsh [file join $root scripts sim.tcl] --core schematic \
            [file join $root tb noise.sp] $corner 2>@1} output]} {
        fail "tb/noise.sp at $corner failed:\n$output"
    }
    set row [list $corner]
    foreach figure $figures {
        if {![regexp -line "^$figure\\s*=\\s*(\\S+)\$" $output -> value] || ![string is double -strict $value]} {
            fail "no $figure at $corner"
        }
        lappend row [format %.3g $value]
    }
    lappend rows $row
    puts "$corner: jitter [lindex $row end] ps rms"
}

# ----------------------------------------------------------------------------
# Results
# ----------------------------------------------------------------------------

set handle [open [file join $root results noise.md] w]
puts $handle "# Dead-time jitter estimate"
puts $handle ""
puts $handle "Written by \`make noise\` (scripts/noise.tcl), which runs tb/noise.sp on the schematic core with the wire loads of its extraction at each corner. The figures are an estimate from .noise, since ngspice has no periodic noise analysis and its devices are silent in transient. The comparator's noise is its first stage's output noise, input-referred by the stage's gain at 1 kHz, with vref held noiseless. The divider's noise is that of vref, and the reset noise is that of the ramp capacitor with the reset switch on. Each is integrated from 1 kHz to 10 GHz, and their root sum of squares over the ramp slope at the crossing (vref over 9 ns) gives the jitter. The noise of the DAC current over the ramp and of the bias sink is not included."
puts $handle ""
puts $handle "| Corner | Comparator (uV rms) | Divider (uV rms) | Ramp reset (uV rms) | Total (uV rms) | Slope (mV/ns) | Jitter (ps rms) |"
puts $handle "|---|---|---|---|---|---|---|"
foreach row $rows { puts $handle "| [join $row { | }] |" }
close $handle
