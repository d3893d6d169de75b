#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# bench.tcl    model fit from block runs, model against transistors
# ----------------------------------------------------------------------------
#
# usage: tclsh model/bench.tcl ?--fit-only? ?--draws N? ?--seeds N? ?--drift VDD?
#            under signoff, which sets SIGNOFF_HEADER, SIGNOFF_NETLIST and
#            SIGNOFF_DIR
#        tclsh model/bench.tcl ?--fit-only? ?--draws N? ?--seeds N? ?--drift VDD?
#            ?--core extracted|schematic? --out DIR --point PROCESS VDD TEMP VDDH RES CAP
#            from make model and make sweep, on build/extracted (or the
#            schematic core with its wire loads) and build/netlist
#
# Prints "name = value" lines. With --fit-only the transistor run and the
# mismatch draws are left out and only the parameters are written, to
# DIR/model.params. The spreads come from 8 mismatch runs of the channel
# and the comparator; --seeds 0 leaves them out and writes zero spreads.
# --drift VDD makes only the whole-circuit run, with the core supply moved
# to VDD after the trim, and prints its code and dead times.

set root [file normalize [file join [file dirname [info script]] ..]]
set pdk  [file join $::env(PDK_ROOT) ihp-sg13g2]

proc fail {message} {
    puts stderr "model: $message"
    exit 1
}

# ----------------------------------------------------------------------------
# Options and the point
# ----------------------------------------------------------------------------

set fit_only 0
set drift    ""
set core     extracted
set draws    2000
set seeds    8
set out      ""
set point    {}
while {[llength $argv]} {
    set argv [lassign $argv option]
    switch -- $option {
        --fit-only { set fit_only 1 }
        --draws    { set argv [lassign $argv draws] }
        --seeds    { set argv [lassign $argv seeds] }
        --drift    { set argv [lassign $argv drift] }
        --core     { set argv [lassign $argv core] }
        --out      { set argv [lassign $argv out] }
        --point    { set point [lrange $argv 0 5]; set argv [lrange $argv 6 end] }
        default    { fail "unknown option $option" }
    }
}
if {![string is integer -strict $draws] || $draws < 0} { fail "--draws takes a count, not '$draws'" }
if {![string is integer -strict $seeds] || $seeds in {1 2} || $seeds < 0} { fail "--seeds takes 0 or a count of 3 or more, not '$seeds'" }
if {$core ni {extracted schematic}} { fail "--core takes extracted or schematic, not '$core'" }
if {$drift ne "" && (![string is double -strict $drift] || $drift < 1.08 || $drift > 1.32)} { fail "--drift takes a core supply of 1.08 to 1.32 V, not '$drift'" }

if {[info exists ::env(SIGNOFF_HEADER)]} {
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_VDDH} {
        if {![info exists ::env($name)]} { fail "$name is not set" }
    }
    set handle [open $::env(SIGNOFF_HEADER)]
    set header [read $handle]
    close $handle
    set cells $::env(SIGNOFF_NETLIST)
    set work  $::env(SIGNOFF_DIR)
    set vdd   $::env(SIGNOFF_VDD)
    set vddh  $::env(SIGNOFF_VDDH)
} else {
    if {$out eq "" || [llength $point] != 6} { fail "outside signoff, --out DIR and --point PROCESS VDD TEMP VDDH RES CAP are needed" }
    lassign $point process vdd temp vddh res cap
    source [file join $root scripts limits.tcl]
    set header [kit_header $process $res $cap $temp]
    set work [file normalize $out]
    file mkdir $work

    # the drawn core from its extraction or its schematic, the other cells
    # as schematics
    set core_file [file join $root build {*}[dict get {extracted {extracted dtcore_sim.spice} schematic {netlist dtcore_loaded.spice}} $core]]
    set cells [file join $work cells.spice]
    set handle [open $cells w]
    foreach part [list $core_file {*}[lmap cell {dt_latch dt_shift dt_hvlatch dt_uvlo dt_driver} {file join $root build netlist $cell.spice}]] {
        if {![file exists $part]} { fail "no $part (make all lvs)" }
        set source [open $part]
        puts $handle [read $source]
        close $source
    }
    close $handle

    # An extraction older than the schematic can lack ports, which ngspice
    # reports only as a node count.
    set ports {}
    foreach part [list [file join $root build netlist dtcore.spice] $core_file] {
        set handle [open $part]
        if {![regexp -line {^\.subckt\s+dtcore\s+(.*)$} [read $handle] -> names]} { fail "no dtcore in $part" }
        close $handle
        lappend ports [llength $names]
    }
    if {[lindex $ports 0] != [lindex $ports 1]} {
        fail "dtcore has [lindex $ports 1] ports in $core_file and [lindex $ports 0] in its schematic (make lvs)"
    }
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

# The kit's own mismatch sections with a fixed seed, for the spreads
proc mismatch_header {seed} {
    global header
    set text [regsub -all -line {^(\.lib\s+\S+\s+(?:mos|res|cap)_[a-z]+)\s*$} $header {\1_mismatch}]
    set text [regsub -line {^\.option seed=\d+.*$} $text ".option seed=$seed"]
    if {[regexp -all {_mismatch} $text] != 4} { fail "cannot find the MOS, resistor and capacitor sections in the header" }
    return $text
}

# The deck's own cell includes are dropped, since the cells come from
# $cells. Project files are read in with $ROOT set, as sign-off reads them,
# and the supplies of the point are set last, so that they override the deck.
proc expand {path text} {
    global root
    set lines {}
    foreach line [split [string map [list {$ROOT} $root {$PDK_ROOT} $::env(PDK_ROOT)] $text] \n] {
        if {[regexp -nocase {^\s*\.end\s*$} $line]} continue
        if {[regexp -nocase {^\s*\.inc\w*\s+(\S+)\s*$} $line -> name]} {
            if {[string match *build/netlist/* $name]} continue
            if {[file pathtype $name] eq "relative"} { set name [file join [file dirname $path] $name] }
            set name [file normalize $name]
            if {![string match $root/* $name]} {
                lappend lines ".include $name"
                continue
            }
            if {![file exists $name]} { fail "$path includes $name, which does not exist" }
            set handle [open $name]
            lappend lines "* from $name" {*}[expand $name [read $handle]]
            close $handle
            continue
        }
        lappend lines $line
    }
    return $lines
}

proc assemble {template header params {text ""}} {
    global root cells vdd vddh
    set path [file join $root $template]
    if {$text eq ""} {
        set handle [open $path]
        set text [read $handle]
        close $handle
    }
    set lines [expand $path $text]
    set deck [list [lindex $lines 0] $header ".include $cells" {*}[lrange $lines 1 end]]
    lappend deck ".param vdd=$vdd vddh=$vddh [join $params]" ".end"
    return [join $deck \n]
}

proc simulate {name template {params {}} {seed ""} {text ""}} {
    global work header pdk
    set folder [file join $work $name]
    file mkdir $folder
    set handle [open [file join $folder .spiceinit] w]
    puts $handle "set num_threads=1\nset ng_nomodcheck\nset numdgt=10"
    foreach model [lsort [glob $pdk/libs.tech/ngspice/osdi/*.osdi]] { puts $handle "osdi $model" }
    close $handle
    set lines [expr {$seed eq "" ? $header : [mismatch_header $seed]}]
    set handle [open [file join $folder run.sp] w]
    puts $handle [assemble $template $lines $params $text]
    close $handle

    set ::env(SPICE_USERINIT_DIR) $folder
    set status [catch {exec sh -c "cd '$folder' && ngspice -b run.sp > run.log 2>&1"} message]
    set handle [open [file join $folder run.log]]
    set log [read $handle]
    close $handle
    set errors [regexp -all -inline -line {^.*(?:Error|error:|Timestep too small|aborted|failed!).*$} $log]
    if {$status || [llength $errors]} {
        fail "$name: [join [lrange $errors 0 2] {; }] (see $folder/run.log)"
    }
    return $log
}

# lines "TAG a b c ..." of a log with WIDTH fields, each as a list, where
# all but the first NAMES fields are numbers
proc rows {log tag count width {names 0}} {
    set found {}
    foreach line [split $log \n] {
        if {[lindex $line 0] ne $tag || [llength $line] != $width + 1} continue
        set values [lrange $line 1 end]
        foreach value [lrange $values $names end] {
            if {![string is double -strict $value]} { fail "unread line '$line'" }
        }
        lappend found $values
    }
    if {[llength $found] != $count} { fail "expected $count '$tag' lines, found [llength $found]" }
    return $found
}

proc figure {log name} {
    if {![regexp -line "^\\s*$name\\s*=\\s*(\\S+)" $log -> value] || ![string is double -strict $value]} {
        fail "no figure $name"
    }
    return $value
}

proc mean {values} {
    expr {[tcl::mathop::+ {*}$values] / double([llength $values])}
}

proc sigma {values} {
    set average [mean $values]
    set sum 0.0
    foreach value $values { set sum [expr {$sum + ($value - $average) ** 2}] }
    expr {sqrt($sum / ([llength $values] - 1))}
}

# ----------------------------------------------------------------------------
# Transistors: reset, trim and one PWM pulse of the whole circuit
# ----------------------------------------------------------------------------

# The whole testbench as it stands. With a supply after the trim, the clock
# stops after ten cycles, vdd moves to the new supply from 210 to 220 ns,
# and the 50 ns PWM pulse waits until 4.2 us, more than twice the 1.8 us of
# the vbp filter, so the drift is read settled. The clock and PWM sources
# keep their swing.
proc whole_run {name {supply ""}} {
    global root
    set handle [open [file join $root tb whole.sp]]
    set text [read $handle]
    close $handle
    if {$supply ne ""} {
        set count [regsub -line {^(Vpwm\s+pwm_src\s+0\s+)pwl\(.*\)$} $text "\\1pwl(0 0 4200n 0 4200.15n {vdd} 4250n {vdd} 4250.15n 0)" text]
        incr count [regsub -line {^(tran \S+ )\S+(.*)$} $text "\\14280n\\2" text]
        incr count [regsub -line {^(Vvdd\s+vdd\s+0\s+)\{vdd\}$} $text "\\1pwl(0 {vdd} 210n {vdd} 220n $supply)" text]
        incr count [regsub -line {^(Vclk\s+clk_src\s+0\s+pulse\(0 \{vdd\} 5n 100p 100p 9.9n 20n)\)$} $text {\1 10)} text]
        if {$count != 4} { fail "tb/whole.sp has no PWM source, supply, clock or transient line to change" }
    }
    set log [simulate $name tb/whole.sp {} "" $text]
    set works [figure $log works]
    if {$works != 1} { fail "the whole circuit did not trim and switch (works = $works)" }
    set figures {}
    foreach figure {code dead_rise_ns dead_fall_ns} { dict set figures $figure [figure $log $figure] }
    return $figures
}

if {$drift ne ""} {
    set figures [whole_run whole_drift $drift]
    puts "drift_vdd = $drift"
    foreach figure {code dead_rise_ns dead_fall_ns} { puts "transistor_$figure = [dict get $figures $figure]" }
    exit
}

# ----------------------------------------------------------------------------
# DAC current and the unit's spread
# ----------------------------------------------------------------------------

# The DAC's base, as the model counts it, so that fit and model agree
set handle [open [file join $root model dt_model.sv]]
set model_text [read $handle]
close $handle
if {![regexp {BASE_UNITS\s*=\s*(\d+)} $model_text -> base_units]} { fail "model/dt_model.sv sets no BASE_UNITS" }

set log [simulate current model/current.sp]
set numerator 0.0
set denominator 0.0
set steps {}
foreach row [rows $log current 5 3] {
    lassign $row code search run
    set units [expr {$base_units + $code}]
    set numerator [expr {$numerator + abs($search) * $units}]
    set denominator [expr {$denominator + $units * $units}]
    lappend steps [expr {abs($run) - abs($search)}]
}
set unit_current [expr {$numerator / $denominator}]
set half_current [mean $steps]
if {$half_current <= 0} { fail "the DAC current does not rise when cal falls" }

lassign [lindex [rows $log bias 1 4] 0] i_low vsg_low i_high vsg_high
set gm_over_id [expr {log(abs($i_high) / abs($i_low)) / ($vsg_high - $vsg_low)}]

# Threshold and gain-factor spread of the unit source from the kit's
# coefficients, sigma = A / sqrt(W L), with W and L of dt_dac_unit M1.
# Its current then spreads by gm / Id times the threshold spread. The half
# unit's sources MH1 and MH2 in series count as one device of their summed
# area at the same gm / Id.
set handle [open [file join $pdk libs.tech ngspice models sg13g2_moslv_mismatch.lib]]
set kit [read $handle]
close $handle
if {![regexp {sg13g2_lv_pmos_delvto_mm\s*=\s*(\S+)} $kit -> a_vth] ||
    ![regexp {sg13g2_lv_pmos_factuo_mm\s*=\s*(\S+)} $kit -> a_beta]} {
    fail "no lv PMOS mismatch coefficients in the kit"
}
set handle [open [file join $root design dt_dac_unit.sch]]
set schematic [read $handle]
close $handle
if {![regexp {name=M1 l=([0-9.]+)u w=([0-9.]+)u} $schematic -> length width]} {
    fail "no unit source M1 in design/dt_dac_unit.sch"
}
set area [expr {$width * $length}]
set sigma_unit [expr {hypot($gm_over_id * $a_vth / sqrt($area), $a_beta / sqrt($area))}]

set handle [open [file join $root design dt_dac.sch]]
set schematic [read $handle]
close $handle
set area 0.0
foreach device {MH1 MH2} {
    if {![regexp "name=$device l=(\[0-9.\]+)u w=(\[0-9.\]+)u" $schematic -> length width]} {
        fail "no half-unit source $device in design/dt_dac.sch"
    }
    set area [expr {$area + $width * $length}]
}
set sigma_half [expr {hypot($gm_over_id * $a_vth / sqrt($area), $a_beta / sqrt($area))}]

# ----------------------------------------------------------------------------
# Ramp: t_cross - t_start = t0 + Cr vref / I, t_trip - t_cross = tc + kc / sqrt(I / Cr)
# ----------------------------------------------------------------------------

# least squares line through the points, as {intercept slope}
proc line {xs ys} {
    set x_mean [mean $xs]
    set y_mean [mean $ys]
    set sxy 0.0
    set sxx 0.0
    foreach x $xs y $ys {
        set sxy [expr {$sxy + ($x - $x_mean) * ($y - $y_mean)}]
        set sxx [expr {$sxx + ($x - $x_mean) ** 2}]
    }
    set slope [expr {$sxy / $sxx}]
    list [expr {$y_mean - $slope * $x_mean}] $slope
}

set log [simulate ramp model/ramp.sp]
set vref [figure $log vref_v]
set inverse {}
set crossing {}
set rows [rows $log ramp 5 4]
foreach row $rows {
    lassign $row code t_start t_cross t_trip
    if {$t_start <= 0 || $t_cross <= $t_start || $t_trip <= $t_cross} { fail "no ramp crossing at code $code" }
    lappend inverse [expr {1.0 / ($unit_current * ($base_units + $code))}]
    lappend crossing [expr {$t_cross - $t_start}]
    set delay($code) [expr {$t_trip - $t_start}]
}
lassign [line $inverse $crossing] ramp_offset charge
set ramp_capacitance [expr {$charge / $vref}]
set vref_fraction [expr {$vref / $vdd}]

set root_slope {}
set comparator {}
foreach row $rows {
    lassign $row code t_start t_cross t_trip
    lappend root_slope [expr {1.0 / sqrt($unit_current * ($base_units + $code) / $ramp_capacitance)}]
    lappend comparator [expr {$t_trip - $t_cross}]
}
lassign [line $root_slope $comparator] comp_delay comp_overdrive

proc modelled {code} {
    global ramp_offset ramp_capacitance vref unit_current comp_delay comp_overdrive base_units
    set current [expr {$unit_current * ($base_units + $code)}]
    expr {$ramp_offset + $ramp_capacitance * $vref / $current + $comp_delay + $comp_overdrive / sqrt($current / $ramp_capacitance)}
}
set fit_residual 0.0
foreach code {0 8 16 24 31} {
    set fit_residual [expr {max($fit_residual, abs([modelled $code] - $delay($code)))}]
}

# ----------------------------------------------------------------------------
# Edge path
# ----------------------------------------------------------------------------

set log [simulate path model/path.sp]
set capture [lindex [rows $log capture 1 1] 0 0]
if {$capture == -1} { fail "the decision flip-flop took no trip in the capture search" }
foreach row [rows $log path 7 3 1] {
    lassign $row name from to
    if {$to <= $from} { fail "path $name ends before it starts" }
    set path($name) [expr {$to - $from}]
}

# ----------------------------------------------------------------------------
# Channels, nominal and over the mismatch draws
# ----------------------------------------------------------------------------

set log [simulate chain tb/chain.sp]
set channel_on  [expr {[figure $log chain_ton_ns] * 1e-9}]
set channel_off [expr {[figure $log chain_toff_ns] * 1e-9}]

set ons {}
set offs {}
set levels {}
for {set seed 1} {$seed <= $seeds} {incr seed} {
    set log [simulate chain_seed$seed tb/chain.sp {} $seed]
    lappend ons  [expr {[figure $log chain_ton_ns] * 1e-9}]
    lappend offs [expr {[figure $log chain_toff_ns] * 1e-9}]
    set log [simulate offset_seed$seed model/offset.sp {} $seed]
    lappend levels [lindex [rows $log offset 1 2] 0 0]
}
if {$seeds} {
    set sigma_on  [sigma $ons]
    set sigma_off [sigma $offs]
    set sigma_offset [sigma $levels]
    set covariance 0.0
    foreach on $ons off $offs {
        set covariance [expr {$covariance + ($on - [mean $ons]) * ($off - [mean $offs])}]
    }
    set rho [expr {$covariance / ($seeds - 1) / ($sigma_on * $sigma_off)}]
} else {
    lassign {0.0 0.0 0.0 0.0} sigma_on sigma_off sigma_offset rho
}

# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------

set parameters [list \
    vdd              $vdd \
    unit_current     $unit_current \
    half_current     $half_current \
    ramp_capacitance $ramp_capacitance \
    vref_fraction    $vref_fraction \
    ramp_offset      $ramp_offset \
    comp_delay       $comp_delay \
    comp_overdrive   $comp_overdrive \
    clk_to_start     $path(clk_to_start) \
    capture          $capture \
    pwm_rise_start   $path(pwm_rise_start) \
    pwm_fall_start   $path(pwm_fall_start) \
    trip_to_hs_in    $path(trip_to_hs_in) \
    trip_to_ls_in    $path(trip_to_ls_in) \
    pwm_to_ls_off    $path(pwm_to_ls_off) \
    pwm_to_hs_off    $path(pwm_to_hs_off) \
    channel_on       $channel_on \
    channel_off      $channel_off \
    sigma_unit       $sigma_unit \
    sigma_half       $sigma_half \
    sigma_offset     $sigma_offset \
    sigma_on         $sigma_on \
    sigma_off        $sigma_off \
    rho_on_off       $rho]

set handle [open [file join $work model.params] w]
puts $handle "# dt_model parameters, written by model/bench.tcl from the runs in $work"
foreach {name value} $parameters { puts $handle [format "%-17s %.6g" $name $value] }
close $handle

puts [format "unit_current_ua = %.5f" [expr {$unit_current * 1e6}]]
puts [format "half_current_ua = %.5f" [expr {$half_current * 1e6}]]
puts [format "half_units = %.4f" [expr {$half_current / $unit_current}]]
puts [format "ramp_capacitance_pf = %.5f" [expr {$ramp_capacitance * 1e12}]]
puts [format "vref_fraction = %.5f" $vref_fraction]
puts [format "ramp_offset_ns = %.4f" [expr {$ramp_offset * 1e9}]]
puts [format "comp_delay16_ns = %.4f" [expr {($comp_delay + $comp_overdrive / sqrt($unit_current * 48 / $ramp_capacitance)) * 1e9}]]
puts [format "fit_residual_ns = %.4f" [expr {$fit_residual * 1e9}]]
puts [format "capture_ns = %.4f" [expr {$capture * 1e9}]]
puts [format "channel_on_ns = %.4f" [expr {$channel_on * 1e9}]]
puts [format "channel_off_ns = %.4f" [expr {$channel_off * 1e9}]]
puts [format "sigma_unit_pct = %.4f" [expr {$sigma_unit * 100}]]
puts [format "sigma_half_pct = %.4f" [expr {$sigma_half * 100}]]
puts [format "sigma_offset_mv = %.4f" [expr {$sigma_offset * 1e3}]]
puts [format "sigma_on_ps = %.3f" [expr {$sigma_on * 1e12}]]
puts [format "sigma_off_ps = %.3f" [expr {$sigma_off * 1e12}]]
if {$fit_only} exit

# ----------------------------------------------------------------------------
# Model: trim search, dead time and the mismatch draws
# ----------------------------------------------------------------------------

set sources [lmap file {model/dt_model.sv model/trim_tb.sv rtl/cal_sar.sv} {file join $root $file}]
set binary [file join $work trim_tb.vvp]
if {[catch {exec iverilog -g2012 -o $binary {*}$sources} message]} { fail "iverilog: $message" }
if {[catch {exec vvp -n $binary +trim=[file join $work model.params] +draws=$draws +seed=1} model_log]} {
    fail "vvp: $model_log"
}
foreach name {code dead_rise_ns dead_fall_ns yield_pct sigma_rise_ns sigma_fall_ns dead_lowest_ns dead_highest_ns code_step_ns half_step_ns vref_drift_ns} {
    set model($name) [figure $model_log $name]
}

foreach {figure value} [whole_run whole] { set transistor($figure) $value }

set error [expr {max(abs($model(dead_rise_ns) - $transistor(dead_rise_ns)), abs($model(dead_fall_ns) - $transistor(dead_fall_ns)))}]

puts "model_code = $model(code)"
puts "model_dead_rise_ns = $model(dead_rise_ns)"
puts "model_dead_fall_ns = $model(dead_fall_ns)"
puts "model_code_step_ns = $model(code_step_ns)"
puts "model_half_step_ns = $model(half_step_ns)"
puts "model_vref_drift_ns = $model(vref_drift_ns)"
puts "transistor_code = $transistor(code)"
puts "transistor_dead_rise_ns = $transistor(dead_rise_ns)"
puts "transistor_dead_fall_ns = $transistor(dead_fall_ns)"
puts [format "error_ns = %.4f" $error]
puts "yield_pct = $model(yield_pct)"
puts "sigma_rise_ns = $model(sigma_rise_ns)"
puts "sigma_fall_ns = $model(sigma_fall_ns)"
puts "dead_lowest_ns = $model(dead_lowest_ns)"
puts "dead_highest_ns = $model(dead_highest_ns)"
