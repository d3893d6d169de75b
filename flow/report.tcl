# ----------------------------------------------------------------------------
# report.tcl    final timing of cal_sar at one corner
# ----------------------------------------------------------------------------

# Run by run.sh in an openroad session of its own for each corner, so that
# one corner's Liberty is loaded at a time. It reads the routed design,
# extracts it with the flow's OpenRCX rules, reads the SDC as the flow did
# after the tree, derates every delay by 5 % and prints on stdout
#
#     setup_slack = X       worst of setup, recovery and max delay, in ns
#     hold_slack = Y        worst of hold and removal, in ns
#     antenna_nets = N      only with CAL_SAR_ANTENNA = 1
#
# Inputs come from the environment: CAL_SAR_CORNER, CAL_SAR_LIB, CAL_SAR_ODB,
# CAL_SAR_SDC, CAL_SAR_RCX, CAL_SAR_RC_SCALE, CAL_SAR_REPORTS and
# CAL_SAR_ANTENNA. Any error ends the session with a non-zero status.

proc fail {message} {
    puts stderr "report.tcl: $message"
    exit 1
}

foreach name {CORNER LIB ODB SDC RCX RC_SCALE REPORTS ANTENNA} {
    if {![info exists ::env(CAL_SAR_$name)]} { fail "CAL_SAR_$name is not set" }
    set [string tolower $name] $::env(CAL_SAR_$name)
}

# ----------------------------------------------------------------------------
# Design and parasitics
# ----------------------------------------------------------------------------

read_liberty $lib
read_db $odb

# The rules are nominal. The slow corner takes 11 % more resistance and
# capacitance and the fast one 11 % less, about the spread of the kit's
# worst and best interconnect.
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $rcx
adjust_rc -res_factor $rc_scale -cc_factor $rc_scale -gndc_factor $rc_scale
set spef [file join $reports final_$corner.spef]
write_spef $spef
read_spef $spef

# ----------------------------------------------------------------------------
# Constraints
# ----------------------------------------------------------------------------

# As after the tree in the flow: the port budgets count from the built tree.
# set_load in the SDC counts only once the parasitics are read again.
set ::clock_tree_built 1
source $sdc
read_spef $spef
set_propagated_clock [all_clocks]

# 5 % on every cell and net delay, early paths faster and late ones slower.
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# A constraint that leaves an endpoint or a clock out makes the slack
# meaningless, so check_setup must be silent.
with_output_to_variable problems { check_setup -verbose }
if {[string trim $problems] ne ""} {
    puts stderr $problems
    fail "check_setup found problems at the $corner corner"
}

# ----------------------------------------------------------------------------
# Reports and figures
# ----------------------------------------------------------------------------

set paths [file join $reports timing_$corner.rpt]
set handle [open $paths w]
puts $handle "cal_sar at the $corner corner, RC x $rc_scale, 5 % derate"
close $handle
with_output_to_variable text {
    report_checks -path_delay max -group_path_count 5 -format full_clock_expanded \
        -fields {slew cap fanout} -digits 4
    report_checks -path_delay min -group_path_count 5 -format full_clock_expanded \
        -fields {slew cap fanout} -digits 4
    report_check_types -max_slew -max_capacitance -max_fanout -violators -digits 4
}
set handle [open $paths a]
puts $handle $text
close $handle

set setup [worst_slack -max]
set hold [worst_slack -min]
foreach {name value} [list setup $setup hold $hold] {
    if {![string is double -strict $value] || abs($value) > 1e6} {
        fail "no $name path at the $corner corner (worst slack $value)"
    }
}
puts [format "setup_slack = %.4f" $setup]
puts [format "hold_slack = %.4f" $hold]

# Power at the 50 MHz clock with the tool's default activity (0.1 on every
# input), the figure that the datasheet adds to the core current
set power [lindex [sta::design_power [sta::cmd_scene]] 3]
if {![string is double -strict $power] || $power <= 0} { fail "no power at the $corner corner ($power)" }
puts [format "power_uw = %.3f" [expr {$power * 1e6}]]

if {$antenna} {
    set nets [check_antennas -report_file [file join $reports final_antennas.rpt]]
    if {![string is integer -strict $nets]} { fail "check_antennas gave no count ($nets)" }
    puts "antenna_nets = $nets"
}
