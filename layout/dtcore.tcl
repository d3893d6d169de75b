# ----------------------------------------------------------------------------
# dtcore.tcl    dead-time core layout, Magic batch script
# ----------------------------------------------------------------------------

# Run in the output folder:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc dtcore.tcl
# It writes dtcore.gds. EXTBlock is added afterwards by extblock.py.

# ============================================================================
# DAC unit array, reference mirror and code drivers
# ============================================================================

# ===============================================================
# Floor plan
# ===============================================================

set array_unit_w   6.4
set array_unit_h   3.8
set array_columns  11
set array_rows     13
set array_x0       18.0
set array_y0       9.5
set array_driver_x 2.0
set array_driver_y 11.5
set array_slice_h  5.1

# Unit plan, top row first. Columns 0 and 10 and rows 0 and 12 are
# dummies (D). Rows 1 to 7 hold the DAC: B is a base unit, a digit
# is the code bit of a binary unit, and the 16 sites that the base
# leaves free are dummies too. Every group, the base and the inner
# dummies are point symmetric about the LSB unit in the centre, so
# each centroid sits there. Rows 8 to 11 hold the 36 mirror units
# (R). Row 8 borders the DAC's top row with active units of the same
# device, and row 12 and the side columns are a dummy ring around the
# mirror.
set array_plan {
    {D D D D D D D D D D D}
    {D R R R R R R R R R D}
    {D R R R R R R R R R D}
    {D R R R R R R R R R D}
    {D R R R R R R R R R D}
    {D B 2 D 4 B 3 D 4 B D}
    {D 4 D 1 B 4 D 3 B 4 D}
    {D D 4 B 2 D 4 B 3 D D}
    {D 3 B 4 D 0 D 4 B 3 D}
    {D D 3 B 4 D 2 B 4 D D}
    {D 4 B 3 D 4 B 1 D 4 D}
    {D B 4 D 3 B 4 D 2 B D}
    {D D D D D D D D D D D}
}

# Gate bus below the array, top line first: net, layer and riser x.
# The lines alternate between Metal2 and Metal4, so that two lines on
# one layer are 1.3 um apart. Each gate net has its own Metal3 track
# only in the columns that hold one of its units.
set array_bus {
    vbc   metal2   8.5
    on4   metal4  14.4
    onb4  metal2  15.4
    on3   metal4  12.8
    onb3  metal2  13.6
    on2   metal4  11.5
    onb2  metal2  12.1
    on1   metal4  10.3
    onb1  metal2  10.9
    on0   metal4   9.1
    onb0  metal2   9.7
}
set array_bus_top   8.1
set array_bus_pitch 0.65

# Column track slots (unit-local x). The first takes only a switch
# gate on the out side, so that its Via2 stays off the Via1 of the
# dump gate. vbc rises on Metal4 left of the unit.
set array_slots    {1.15 2.45 3.75 5.05}
set array_slots6   {1.15 2.1 3.05 4.0 4.95 5.9}
set array_vbc_x    0.0

# Bias block above the array: cascode M2 of 16 fingers of 4 um, R1,
# and the vbp filter resistor RF of 24 divider units in two columns
set array_cascode_fingers    16
set array_cascode_w          4.0
set array_r1_l               16.0
set array_filter_per_column  12
set array_filter_a           39.0
set array_filter_b           79.2

# Decoupling MIMs over the whole cell, 3 x 2, bottom plates abutting
# across 0.6 um gaps of Metal5
set array_mim_w    29.0
set array_mim_l    30.0
set array_mim_gap  0.6

# ===============================================================
# Painting helpers
# ===============================================================

proc array_rect {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

# Via1 or Via2 of drawn size 0.2 um centred at x, y
proc array_via {layer x y} {
    array_rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Via1, Via2 and Via3 stacked, with 0.4 um pads on Metal1 to Metal4
proc array_stack {x y} {
    foreach layer {metal1 metal2 metal3 metal4} {
        array_rect $layer [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
    foreach layer {via1 via2 via3} { array_via $layer $x $y }
}

proc array_label {name layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name FreeSans 0.2 0 0 0 c $layer
}

proc array_bus_index {net} {
    global array_bus
    return [expr {[lsearch -exact $array_bus $net] / 3}]
}

proc array_bus_y {net} {
    global array_bus_top array_bus_pitch
    return [expr {$array_bus_top - $array_bus_pitch * [array_bus_index $net]}]
}

proc array_bus_layer {net} {
    global array_bus
    return [lindex $array_bus [expr {3 * [array_bus_index $net] + 1}]]
}

proc array_riser_x {net} {
    global array_bus
    return [lindex $array_bus [expr {3 * [array_bus_index $net] + 2}]]
}

# Via from a Metal3 track onto its bus line
proc array_bus_via {net x} {
    set y [array_bus_y $net]
    if {[array_bus_layer $net] eq "metal4"} {
        array_via via3 $x $y
    } else {
        array_via via2 $x $y
    }
}

# Via2 and Via3 stacked, with Metal3 and Metal4 pads of minimum area
proc array_via23 {x y} {
    foreach layer {metal3 metal4} {
        array_rect $layer [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    }
    array_via via2 $x $y
    array_via via3 $x $y
}

proc array_column_x {column} {
    global array_x0 array_unit_w
    return [expr {$array_x0 + $column * $array_unit_w}]
}

proc array_row_y {row} {
    global array_y0 array_unit_h
    return [expr {$array_y0 + $row * $array_unit_h}]
}

# ===============================================================
# DAC unit
# ===============================================================

# M1 (w 1 l 4) lies on top with its current along x, the switches
# M2 (out) and M3 (dump) share one diffusion below it, and an ntap
# rail runs along the bottom edge. Coordinates are unit-local.
proc array_u {layer x1 y1 x2 y2} {
    global array_ox array_oy
    array_rect $layer [expr {$array_ox + $x1}] [expr {$array_oy + $y1}] \
        [expr {$array_ox + $x2}] [expr {$array_oy + $y2}]
}

proc array_v {layer x y} {
    global array_ox array_oy
    array_via $layer [expr {$array_ox + $x}] [expr {$array_oy + $y}]
}

proc array_unit_common {{source_on_rail 1}} {

    # ntap rail
    array_u ntap 0 0.10 6.4 0.46
    for {set i 0} {$i < 16} {incr i} {
        set x [expr {0.12 + 0.4 * $i}]
        array_u nsc $x 0.20 [expr {$x + 0.16}] 0.36
    }
    array_u metal1 0 0.13 6.4 0.43

    # switches M2 and M3
    array_u pdiff 0.30 1.15 1.76 1.45
    array_u poly 0.64 0.97 0.84 1.95
    array_u poly 0.43 1.65 0.84 1.95
    array_u poly 1.22 0.65 1.42 1.63
    array_u poly 1.17 0.65 1.47 0.95
    array_u pc 0.50 1.72 0.66 1.88
    array_u pc 1.24 0.72 1.40 0.88
    array_u metal1 0.43 1.65 0.73 1.95
    array_u metal1 1.17 0.65 1.47 0.95
    foreach x {0.37 0.95 1.53} {
        array_u pdc $x 1.22 [expr {$x + 0.16}] 1.38
    }
    array_u metal1 0.32 1.02 0.56 1.45
    array_u metal1 1.50 1.17 1.72 1.43

    # current source M1
    array_u pdiff 0.88 2.35 5.56 3.35
    array_u poly 1.22 2.17 5.22 3.72
    foreach x {0.95 5.33} {
        foreach y {2.42 2.77 3.12} {
            array_u pdc $x $y [expr {$x + 0.16}] [expr {$y + 0.16}]
        }
    }
    foreach x {1.52 2.32 3.12 3.92 4.72} {
        array_u pc $x 3.49 [expr {$x + 0.16}] 3.65
    }
    array_u metal1 1.40 3.44 5.00 3.70

    # source to rail
    if {$source_on_rail} {
        array_u metal1 5.30 0.13 5.52 3.33
    } else {
        array_u metal1 5.30 2.35 5.52 3.33
    }
}

# kind: base, bit, dummy or ref, or one of the two sources of the half
# unit: half_switch (source off the rail, with the switches) and
# half_rail (switches tied off)
proc array_unit {kind ox oy} {
    global array_ox array_oy
    set array_ox $ox
    set array_oy $oy
    array_unit_common [expr {$kind ne "half_switch"}]

    switch $kind {
        base - bit - half_switch {
            array_u metal1 0.92 1.17 1.14 3.33
            array_v via1 0.45 1.30
            array_u metal1 1.50 1.17 1.72 2.40
            array_v via1 1.61 2.25
            array_v via1 3.20 3.57
            array_v via1 0.58 1.80
            if {$kind eq "base"} {
                array_u metal1 1.17 0.43 1.47 0.65
            } else {
                array_v via1 1.32 0.80
            }
        }
        dummy - ref - half_rail {
            array_u metal1 0.40 1.40 0.60 1.70
            array_u metal1 0.32 0.43 0.56 1.02
            array_u metal1 1.17 0.43 1.72 0.95
            array_u metal1 1.50 0.95 1.72 1.43

            # The switches' shared diffusion goes to the rail too, so that
            # every terminal of a tied-off device sits on vdd and LVS drops
            # it. A dummy's source follows; a reference source keeps its
            # drain as node x.
            array_u metal1 0.92 0.43 1.72 0.95
            if {$kind eq "dummy"} {
                array_u metal1 0.92 0.95 1.14 3.33
                array_u metal1 4.90 3.13 5.52 3.70
            } else {
                array_u metal1 0.92 0.95 1.14 1.45
                array_u metal1 0.92 2.10 1.14 3.33
                array_v via1 3.20 3.57
                if {$kind eq "ref"} { array_v via1 1.03 2.25 }
            }
        }
    }
}

# Gate nets of each column: array_rows_of(net,column) lists the rows
# of its units, array_slot(net,column) the unit-local x of its track.
# Bits with more units in the column take the slots nearest the pads.
proc array_gate_plan {} {
    global array_plan array_rows array_columns array_rows_of array_slot
    global array_slots array_slots6 array_vbc_x
    array unset array_rows_of
    array unset array_slot
    for {set row 0} {$row < $array_rows} {incr row} {
        set line [lindex $array_plan [expr {$array_rows - 1 - $row}]]
        for {set column 0} {$column < $array_columns} {incr column} {
            set code [lindex $line $column]
            if {$code eq "B"} {
                lappend array_rows_of(vbc,$column) $row
            } elseif {[string is digit $code]} {
                lappend array_rows_of(on$code,$column) $row
                lappend array_rows_of(onb$code,$column) $row
            }
        }
    }
    for {set column 0} {$column < $array_columns} {incr column} {
        if {[info exists array_rows_of(vbc,$column)]} {
            set array_slot(vbc,$column) $array_vbc_x
        }
        set bits {}
        for {set bit 4} {$bit >= 0} {incr bit -1} {
            if {[info exists array_rows_of(on$bit,$column)]} {
                lappend bits [list $bit [llength $array_rows_of(on$bit,$column)]]
            }
        }
        set bits [lsort -integer -decreasing -index 1 $bits]
        set slots [expr {[llength $bits] > 2 ? $array_slots6 : $array_slots}]
        set index 0
        foreach entry $bits {
            set bit [lindex $entry 0]
            set array_slot(on$bit,$column) [lindex $slots $index]
            set array_slot(onb$bit,$column) [lindex $slots [expr {$index + 1}]]
            incr index 2
        }
    }
}

# y of the gate stub of a net in a unit row
proc array_stub_y {net row} {
    set y [array_row_y $row]
    return [expr {[string match onb* $net] ? $y + 0.80 : $y + 1.80}]
}

# Metal2 stub from a switch gate pad to the track of its net, with the
# Via2 (and Via3 for the Metal4 vbc track)
proc array_gate_stub {column row net} {
    global array_slot
    set ox [array_column_x $column]
    set y [array_stub_y $net $row]
    set tx [expr {$ox + $array_slot($net,$column)}]
    if {[string match onb* $net]} {
        set px1 1.17; set px2 1.47
    } else {
        set px1 0.43; set px2 0.73
    }
    set x1 [expr {min($ox + $px1, $tx - 0.15)}]
    set x2 [expr {max($ox + $px2, $tx + 0.15)}]
    array_rect metal2 $x1 [expr {$y - 0.1}] $x2 [expr {$y + 0.1}]
    if {$net eq "vbc"} {
        array_via23 $tx $y
    } else {
        array_via via2 $tx $y
    }
}

# ===============================================================
# Unit array
# ===============================================================

proc array_units {} {
    global array_plan array_rows array_columns

    for {set row 0} {$row < $array_rows} {incr row} {
        set line [lindex $array_plan [expr {$array_rows - 1 - $row}]]
        for {set column 0} {$column < $array_columns} {incr column} {
            set code [lindex $line $column]
            set ox [array_column_x $column]
            set oy [array_row_y $row]
            switch $code {
                D { array_unit dummy $ox $oy }
                R { array_unit ref $ox $oy }
                B {
                    array_unit base $ox $oy
                    array_gate_stub $column $row vbc
                }
                default {
                    array_unit bit $ox $oy
                    array_gate_stub $column $row on$code
                    array_gate_stub $column $row onb$code
                }
            }
        }
    }
}

# ===============================================================
# Row tracks, gate tracks and bus
# ===============================================================

# The out spine stands in the dummy column 10, so that the out rows
# stop short of the vbp spine. A vdd track on the ntap rail of rows 2
# to 8 shields each out row, and the mirror's x track in row 8, from
# the vbp row below it.
proc array_routing {} {
    global array_x0 array_y0 array_unit_w array_unit_h array_columns
    global array_bus array_rows_of array_slot array_bus_top

    set right  [expr {$array_x0 + $array_columns * $array_unit_w}]
    set first  [expr {[array_column_x 1] + 0.2}]
    set last   [array_column_x 10]
    set out_x  [expr {$last + 1.0}]
    set vbp_x  [expr {$right + 4.0}]
    set vss_x  [expr {$right + 1.8}]
    set edge   [expr {$right + 5.0}]

    # out, dump and vbp tracks on Metal2
    for {set row 1} {$row <= 7} {incr row} {
        set oy [array_row_y $row]
        array_rect metal2 $first [expr {$oy + 1.20}] [expr {$out_x + 0.15}] [expr {$oy + 1.40}]
        array_via via2 $out_x [expr {$oy + 1.30}]
        array_rect metal2 $array_x0 [expr {$oy + 2.15}] [expr {$vss_x + 0.2}] [expr {$oy + 2.35}]
        array_via via2 [expr {$vss_x + 0.05}] [expr {$oy + 2.25}]
    }
    for {set row 1} {$row <= 11} {incr row} {
        set oy [array_row_y $row]
        array_rect metal2 $array_x0 [expr {$oy + 3.47}] [expr {$vbp_x + 0.2}] [expr {$oy + 3.67}]
        array_via via2 [expr {$vbp_x + 0.05}] [expr {$oy + 3.57}]
    }

    # vdd shields
    for {set row 2} {$row <= 8} {incr row} {
        set oy [array_row_y $row]
        array_rect metal2 [array_column_x 1] [expr {$oy + 0.13}] $last [expr {$oy + 0.43}]
        for {set column 1} {$column <= 9} {incr column} {
            array_via via1 [expr {[array_column_x $column] + 3.0}] [expr {$oy + 0.28}]
        }
    }

    # out and vbp out to the right edge
    set oy [array_row_y 4]
    array_rect metal2 $out_x [expr {$oy + 1.20}] $edge [expr {$oy + 1.40}]
    array_label out metal2 [expr {$edge - 0.5}] [expr {$oy + 1.20}] $edge [expr {$oy + 1.40}]
    set oy [array_row_y 5]
    array_rect metal2 $vbp_x [expr {$oy + 3.47}] $edge [expr {$oy + 3.67}]
    array_label vbp metal2 [expr {$edge - 0.5}] [expr {$oy + 3.47}] $edge [expr {$oy + 3.67}]
    array_label vbc metal2 [expr {$edge - 0.5}] [expr {$array_bus_top - 0.1}] $edge [expr {$array_bus_top + 0.1}]

    # spines on Metal3
    set top7 [expr {[array_row_y 7] + 3.67}]
    set top11 [expr {[array_row_y 11] + 3.67}]
    array_rect metal3 [expr {$out_x - 0.15}] [expr {[array_row_y 1] + 1.15}] [expr {$out_x + 0.15}] [expr {[array_row_y 7] + 1.45}]
    array_rect metal3 [expr {$vss_x - 0.2}] [expr {$array_y0 - 1.0}] [expr {$vss_x + 0.2}] $top7
    # The DAC rows take vbp and the mirror rows vbpd, so the spine breaks
    # between rows 7 and 8.
    array_rect metal3 [expr {$vbp_x - 0.2}] [expr {[array_row_y 1] + 3.2}] [expr {$vbp_x + 0.2}] $top7
    array_rect metal3 [expr {$vbp_x - 0.2}] [expr {[array_row_y 8] + 3.2}] [expr {$vbp_x + 0.2}] $top11

    # gate tracks, each from its bus line up to its top unit
    foreach {net layer riser} $array_bus {
        set reach [array_riser_x $net]
        for {set column 1} {$column <= 9} {incr column} {
            if {![info exists array_rows_of($net,$column)]} continue
            set x [expr {[array_column_x $column] + $array_slot($net,$column)}]
            set top [expr {[array_stub_y $net [tcl::mathfunc::max {*}$array_rows_of($net,$column)]] + 0.15}]
            set y [array_bus_y $net]
            if {$net eq "vbc"} {
                array_rect metal4 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] $top
                array_via23 $x $y
            } else {
                array_rect metal3 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] $top
                array_bus_via $net $x
            }
            set reach [expr {max($reach, $x)}]
        }
        if {$net eq "vbc"} { set reach [expr {$edge - 0.15}] }
        set y [array_bus_y $net]
        array_rect $layer [expr {$riser - 0.15}] [expr {$y - 0.1}] [expr {$reach + 0.15}] [expr {$y + 0.1}]
    }
}

# ===============================================================
# Well, ties and supplies
# ===============================================================

proc array_supplies {} {
    global array_x0 array_y0 array_unit_w array_unit_h array_columns array_rows

    set left   $array_x0
    set right  [expr {$array_x0 + $array_columns * $array_unit_w}]
    set bottom $array_y0
    set top    [expr {$array_y0 + $array_rows * $array_unit_h}]

    array_rect nwell [expr {$left - 1.3}] [expr {$bottom - 0.3}] [expr {$right + 1.3}] [expr {$top + 0.3}]

    # rails out to the vdd straps
    for {set row 0} {$row < $array_rows} {incr row} {
        set oy [expr {$array_y0 + $row * $array_unit_h}]
        array_rect metal1 [expr {$left - 1.0}] [expr {$oy + 0.13}] [expr {$right + 1.0}] [expr {$oy + 0.43}]
    }
    array_rect metal1 [expr {$left - 1.0}] $bottom [expr {$left - 0.4}] [expr {$top - 0.2}]
    array_rect metal1 [expr {$right + 0.4}] $bottom [expr {$right + 1.0}] [expr {$top - 0.2}]

    # substrate ring
    set x1 [expr {$left - 2.0}]
    set x2 [expr {$right + 2.0}]
    set y1 [expr {$bottom - 1.0}]
    set y2 [expr {$top + 1.0}]
    array_ring $x1 $y1 $x2 $y2

    # supply straps on Metal4
    global array_driver_x array_driver_y
    set ytop [expr {$y2 + 3.1}]
    set ybot [expr {$y1 - 8.5}]
    set xl [expr {$array_driver_x - 2.0}]
    set xr [expr {$right + 5.0}]
    array_rect metal4 $xl $ytop $xr [expr {$ytop + 1.0}]
    array_rect metal4 $xl $ybot $xr [expr {$ybot + 1.0}]
    set x [expr {$array_driver_x - 0.7}]
    array_stack $x [expr {$array_driver_y + 24.5}]
    array_rect metal4 [expr {$x - 0.3}] [expr {$array_driver_y + 24.3}] [expr {$x + 0.3}] $ytop
    array_label vdd metal4 $xl $ytop [expr {$xl + 0.5}] [expr {$ytop + 1.0}]
    array_label vss metal4 $xl $ybot [expr {$xl + 0.5}] [expr {$ybot + 1.0}]
    foreach x [list [expr {$left - 0.7}] [expr {$right + 0.7}]] {
        array_stack $x [expr {$top - 0.5}]
        array_rect metal4 [expr {$x - 0.3}] [expr {$top - 0.7}] [expr {$x + 0.3}] $ytop
    }

    # The left tie stands clear of the gate risers and of the Metal4
    # bus lines, on a Metal1 spur of the ring.
    set tie [expr {$array_driver_x + 5.7}]
    array_rect metal1 [expr {$tie - 0.2}] $y1 $x1 [expr {$y1 + 0.4}]
    foreach x [list $tie [expr {$x2 - 0.2}]] {
        array_stack $x [expr {$y1 + 0.2}]
        array_rect metal4 [expr {$x - 0.3}] [expr {$ybot + 1.0}] [expr {$x + 0.3}] [expr {$y1 + 0.4}]
    }
}

# ptap ring 0.4 um wide with its Metal1
proc array_ring {x1 y1 x2 y2} {
    foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1 + 0.4}] \
                           $x1 [expr {$y2 - 0.4}] $x2 $y2 \
                           $x1 $y1 [expr {$x1 + 0.4}] $y2 \
                           [expr {$x2 - 0.4}] $y1 $x2 $y2] {
        array_rect ptap $a $b $c $d
        array_rect metal1 $a $b $c $d
    }
    for {set x [expr {$x1 + 0.12}]} {$x < $x2 - 0.3} {set x [expr {$x + 0.5}]} {
        array_rect psc $x [expr {$y1 + 0.12}] [expr {$x + 0.16}] [expr {$y1 + 0.28}]
        array_rect psc $x [expr {$y2 - 0.28}] [expr {$x + 0.16}] [expr {$y2 - 0.12}]
    }
    for {set y [expr {$y1 + 0.62}]} {$y < $y2 - 0.7} {set y [expr {$y + 0.5}]} {
        array_rect psc [expr {$x1 + 0.12}] $y [expr {$x1 + 0.28}] [expr {$y + 0.16}]
        array_rect psc [expr {$x2 - 0.28}] $y [expr {$x2 - 0.12}] [expr {$y + 0.16}]
    }
}

# ===============================================================
# Code drivers
# ===============================================================

# One slice per bit: ptap rail, NMOS row, gate pads, PMOS row in its
# own well, ntap rail. Poly columns A (code to codeb), B (code to on)
# and C (codeb to onb) each cross one NMOS and one PMOS.
proc array_driver_slice {bit ox oy} {
    global array_ox array_oy array_driver_x array_x0
    set array_ox $ox
    set array_oy $oy

    # rails
    array_u ptap 0.5 0 5.6 0.36
    array_u nwell 0.4 2.2 5.7 4.8
    array_u ntap 0.7 4.0 5.4 4.36
    for {set x 0.62} {$x < 5.4} {set x [expr {$x + 0.5}]} {
        array_u psc $x 0.10 [expr {$x + 0.16}] 0.26
    }
    for {set x 0.82} {$x < 5.2} {set x [expr {$x + 0.5}]} {
        array_u nsc $x 4.1 [expr {$x + 0.16}] 4.26
    }
    array_u metal1 0.5 0.03 [expr {$array_x0 - 1.6 - $ox}] 0.33
    array_u metal1 -1.0 4.03 5.4 4.33

    # column A: MN1 and MP1
    array_u ndiff 0.795 0.8 1.605 1.1
    array_u pdiff 0.795 3.1 1.605 3.6
    array_u poly 1.135 0.62 1.265 3.78
    array_u poly 0.80 2.1 1.265 2.5
    array_u ndc 0.865 0.87 1.025 1.03
    array_u ndc 1.375 0.87 1.535 1.03
    array_u pdc 0.865 3.27 1.025 3.43
    array_u pdc 1.375 3.27 1.535 3.43

    # columns B and C: MN2, MP2 and MN3, MP3
    foreach dx {0 1.8} {
        array_u ndiff [expr {2.595 + $dx}] 0.8 [expr {3.405 + $dx}] 1.8
        array_u pdiff [expr {2.51 + $dx}] 3.3 [expr {3.49 + $dx}] 3.6
        array_u poly [expr {2.935 + $dx}] 0.62 [expr {3.065 + $dx}] 2.2
        array_u poly [expr {2.85 + $dx}] 2.2 [expr {3.15 + $dx}] 3.78
        array_u poly [expr {2.67 + $dx}] 2.1 [expr {3.15 + $dx}] 2.5
        foreach y {0.87 1.22 1.57} {
            array_u ndc [expr {2.665 + $dx}] $y [expr {2.825 + $dx}] [expr {$y + 0.16}]
            array_u ndc [expr {3.175 + $dx}] $y [expr {3.335 + $dx}] [expr {$y + 0.16}]
        }
        array_u pdc [expr {2.58 + $dx}] 3.37 [expr {2.74 + $dx}] 3.53
        array_u pdc [expr {3.26 + $dx}] 3.37 [expr {3.42 + $dx}] 3.53
    }

    # gate contacts
    foreach x {0.87 2.74 4.54} {
        array_u pc $x 2.22 [expr {$x + 0.16}] 2.38
        array_u metal1 [expr {$x - 0.07}] 2.15 [expr {$x + 0.23}] 2.45
    }

    # source and drain metal
    array_u metal1 0.845 0.03 1.045 1.08
    array_u metal1 0.845 3.22 1.045 4.33
    array_u metal1 1.345 0.82 1.565 3.48
    foreach dx {0 1.8} {
        array_u metal1 [expr {2.635 + $dx}] 0.82 [expr {2.855 + $dx}] 1.78
        array_u metal1 [expr {2.56 + $dx}] 3.32 [expr {2.76 + $dx}] 4.33
        array_u metal1 [expr {3.15 + $dx}] 0.82 [expr {3.45 + $dx}] 3.58
    }

    # code and codeb
    array_v via1 0.95 2.3
    array_v via1 2.82 2.3
    array_u metal2 [expr {$array_driver_x - 2.0 - $ox}] 2.2 2.97 2.4
    array_v via1 1.455 2.9
    array_v via1 4.62 2.3
    array_u metal2 1.305 2.8 4.72 3.0
    array_u metal2 4.52 2.15 4.72 3.0

    # vbc, on and onb out to the risers
    set vbc_x [expr {[array_riser_x vbc] - $ox}]
    set on_x  [expr {[array_riser_x on$bit] - $ox}]
    set onb_x [expr {[array_riser_x onb$bit] - $ox}]
    array_v via1 2.745 1.3
    array_v via1 4.545 1.3
    array_u metal2 2.595 1.2 [expr {$vbc_x + 0.15}] 1.4
    array_v via2 $vbc_x 1.3
    array_v via1 3.30 1.8
    array_u metal2 3.15 1.7 [expr {$on_x + 0.15}] 1.9
    array_v via2 $on_x 1.8
    array_u metal3 [expr {$on_x - 0.1}] [expr {[array_bus_y on$bit] - 0.15 - $oy}] \
        [expr {$on_x + 0.1}] 1.95
    array_v via1 5.10 3.4
    array_u metal2 4.95 3.3 [expr {$onb_x + 0.15}] 3.5
    array_v via2 $onb_x 3.4
    array_u metal3 [expr {$onb_x - 0.1}] [expr {[array_bus_y onb$bit] - 0.15 - $oy}] \
        [expr {$onb_x + 0.1}] 3.55

    array_u metal2 [expr {$array_driver_x - 2.0 - $ox}] 2.2 [expr {$array_driver_x - 1.6 - $ox}] 2.4
    box [format %.3fum [expr {$array_driver_x - 2.0}]] [format %.3fum [expr {$oy + 2.2}]] \
        [format %.3fum [expr {$array_driver_x - 1.8}]] [format %.3fum [expr {$oy + 2.4}]]
    label code\[$bit\] FreeSans 0.2 0 0 0 c metal2
}

proc array_drivers {} {
    global array_driver_x array_driver_y array_slice_h array_bus
    for {set bit 0} {$bit < 5} {incr bit} {
        array_driver_slice $bit $array_driver_x [expr {$array_driver_y + $array_slice_h * $bit}]
    }

    # vbc riser, the risers' bus vias and the slices' vdd strap
    set x [array_riser_x vbc]
    set top [expr {$array_driver_y + 4 * $array_slice_h + 1.45}]
    array_rect metal3 [expr {$x - 0.1}] [expr {[array_bus_y vbc] - 0.15}] [expr {$x + 0.1}] $top
    foreach {net layer riser} $array_bus {
        array_bus_via $net $riser
    }
    set x1 [expr {$array_driver_x - 1.0}]
    array_rect metal1 $x1 $array_driver_y [expr {$x1 + 0.6}] [expr {$array_driver_y + 5 * $array_slice_h}]
}

# ===============================================================
# Reference mirror: cascode M2, R1, R2 and the vbp filter RF
# ===============================================================

# rppd strip with its centre at x, y, laid along x unless along_x is 0.
# Returns the two head positions along its length.
proc array_resistor {name length x y {along_x 1}} {
    box 0 0 0 0
    magic::gencell sg13g2::rppd $name w 0.5 l $length bar 0 guard 0
    select cell $name
    if {$along_x} { rotate 90 }
    select cell $name
    set bbox [box values]
    set width  [expr {[lindex $bbox 2] - [lindex $bbox 0]}]
    set height [expr {[lindex $bbox 3] - [lindex $bbox 1]}]
    move to [format %.3fum [expr {$x - $width / 2.0}]] [format %.3fum [expr {$y - $height / 2.0}]]
    select clear
    set head [expr {$length / 2.0 + 0.24}]
    if {!$along_x} {
        array_via via1 $x [expr {$y - $head}]
        array_via via1 $x [expr {$y + $head}]
        return [list [expr {$y - $head}] [expr {$y + $head}]]
    }
    array_via via1 [expr {$x - $head}] $y
    array_via via1 [expr {$x + $head}] $y
    return [list [expr {$x - $head}] [expr {$x + $head}]]
}

proc array_mirror {} {
    global array_ox array_oy array_x0 array_y0 array_unit_w array_unit_h array_columns
    global array_driver_x array_cascode_fingers array_cascode_w array_r1_l
    global array_filter_a array_filter_b array_filter_per_column
    set mx [expr {$array_x0 - 8.0}]
    set top [expr {$array_y0 + 13 * $array_unit_h + 1.0}]
    set line_y [expr {$top + 1.49}]
    set strap_y [expr {$top + 3.1}]
    set vbpd_y [expr {$strap_y + 1.8}]
    set vbp_x [expr {$array_x0 + $array_columns * $array_unit_w + 4.0}]
    set cx [expr {$array_driver_x + 0.5}]
    set cy [expr {$strap_y + 2.5}]
    set w $array_cascode_w
    set n $array_cascode_fingers
    set width [expr {$n * 0.58 + 0.3}]

    # mirror node x on the middle track of rows 8 to 11, up to the cascode
    set join_x [expr {$mx + 4.3}]
    foreach row {8 9 10 11} {
        set y [expr {$array_y0 + $row * $array_unit_h + 2.25}]
        array_rect metal2 [expr {$join_x - 0.15}] [expr {$y - 0.1}] [expr {$array_x0 + 10 * $array_unit_w}] [expr {$y + 0.1}]
        array_via via2 $join_x $y
    }
    set source_y [expr {$cy + 1.0}]
    array_rect metal3 [expr {$join_x - 0.1}] [expr {$array_y0 + 8 * $array_unit_h + 2.1}] \
        [expr {$join_x + 0.1}] [expr {$source_y + 0.15}]
    array_via via2 $join_x $source_y

    # cascode M2 above the vdd strap, sources on even contact columns
    set array_ox $cx
    set array_oy $cy
    array_u pdiff 0 0 $width $w
    for {set j 0} {$j < $n} {incr j} {
        set x [expr {0.34 + 0.58 * $j}]
        array_u poly $x -0.18 [expr {$x + 0.2}] [expr {$w + 0.2}]
    }
    array_u poly 0.29 [expr {$w + 0.2}] [expr {0.59 + 0.58 * ($n - 1)}] [expr {$w + 0.5}]
    set gate_x [expr {0.65 + 0.58 * ($n / 2 - 1)}]
    array_u pc $gate_x [expr {$w + 0.27}] [expr {$gate_x + 0.16}] [expr {$w + 0.43}]
    array_u metal1 [expr {$gate_x - 0.07}] [expr {$w + 0.2}] [expr {$gate_x + 0.23}] [expr {$w + 0.5}]
    array_v via1 [expr {$gate_x + 0.08}] [expr {$w + 0.35}]
    for {set i 0} {$i <= $n} {incr i} {
        set x [expr {0.07 + 0.58 * $i}]
        for {set y 0.07} {$y + 0.16 <= $w - 0.07} {set y [expr {$y + 0.36}]} {
            array_u pdc $x $y [expr {$x + 0.16}] [expr {$y + 0.16}]
        }
        array_u metal1 [expr {$x - 0.03}] 0.02 [expr {$x + 0.19}] [expr {$w - 0.02}]
        array_v via1 [expr {$x + 0.08}] [expr {$i % 2 ? $w - 1.0 : 1.0}]
    }
    array_u nwell -1.0 -0.5 [expr {$width + 0.4}] [expr {$w + 0.55}]
    array_u ntap -0.75 0 -0.39 $w
    for {set y 0.1} {$y < $w - 0.1} {set y [expr {$y + 0.5}]} {
        array_u nsc -0.65 $y -0.49 [expr {$y + 0.16}]
    }
    array_u metal1 -0.75 -2.2 -0.39 $w
    array_stack [expr {$cx - 0.57}] [expr {$strap_y + 0.5}]

    # source and drain straps
    array_rect metal2 $cx [expr {$source_y - 0.1}] [expr {$join_x + 0.15}] [expr {$source_y + 0.1}]
    set drain_y [expr {$cy + $w - 1.0}]
    set drain_x [expr {$join_x + 1.2}]
    array_rect metal2 $cx [expr {$drain_y - 0.1}] [expr {$drain_x + 0.15}] [expr {$drain_y + 0.1}]
    array_rect metal2 [expr {$drain_x - 0.15}] [expr {$vbpd_y - 0.15}] [expr {$drain_x + 0.15}] [expr {$drain_y + 0.1}]

    # R2 (iref to cascode) on the line above the ring, without guard
    # rings so that EXTBlock clears every tie contact
    set r2 [array_resistor array_r2 3.6 [expr {$mx + 4.5}] $line_y]
    array_rect metal2 [expr {$array_driver_x - 2.0}] [expr {$line_y - 0.1}] [expr {[lindex $r2 0] + 0.15}] [expr {$line_y + 0.1}]
    box [format %.3fum [expr {$array_driver_x - 2.0}]] [format %.3fum [expr {$line_y - 0.1}]] \
        [format %.3fum [expr {$array_driver_x - 1.8}]] [format %.3fum [expr {$line_y + 0.1}]]
    label iref FreeSans 0.2 0 0 0 c metal2

    # R1 (cascode to vbpd) upright beside the cascode
    set r1_x [expr {$drain_x + 1.0}]
    set r1_bottom [expr {$vbpd_y + 1.5}]
    set r1 [array_resistor array_r1 $array_r1_l $r1_x [expr {$r1_bottom + $array_r1_l / 2.0 + 0.24}] 0]
    array_rect metal2 [expr {$r1_x - 0.15}] [expr {$vbpd_y - 0.15}] [expr {$r1_x + 0.15}] [expr {[lindex $r1 0] + 0.15}]

    # cascode gate: R2, M2 and the top of R1 on one Metal3 riser
    set riser_x [expr {$mx + 3.6}]
    set gate_y [expr {$cy + $w + 0.35}]
    array_rect metal2 [expr {$mx + 3.45}] [expr {$line_y - 0.1}] [expr {[lindex $r2 1] + 0.15}] [expr {$line_y + 0.1}]
    array_via via2 $riser_x $line_y
    array_rect metal3 [expr {$riser_x - 0.1}] [expr {$line_y - 0.15}] [expr {$riser_x + 0.1}] [expr {[lindex $r1 1] + 0.15}]
    array_rect metal2 [expr {$cx + $gate_x - 0.07}] [expr {$gate_y - 0.1}] [expr {$riser_x + 0.15}] [expr {$gate_y + 0.1}]
    array_via via2 $riser_x $gate_y
    array_rect metal2 [expr {$riser_x - 0.15}] [expr {[lindex $r1 1] - 0.1}] [expr {$r1_x + 0.15}] [expr {[lindex $r1 1] + 0.1}]
    array_via via2 $riser_x [lindex $r1 1]

    # vbpd to the mirror rows through the right spine
    array_rect metal2 [expr {[lindex $r2 1] + 0.66}] [expr {$line_y - 0.1}] [expr {$vbp_x + 0.2}] [expr {$line_y + 0.1}]
    array_via via2 [expr {$vbp_x + 0.05}] $line_y
    array_rect metal3 [expr {$vbp_x - 0.2}] [expr {$array_y0 + 11 * $array_unit_h + 3.2}] [expr {$vbp_x + 0.2}] [expr {$line_y + 0.15}]
    set tap_x [expr {$array_filter_a - 9.0}]
    array_rect metal2 [expr {$tap_x - 0.15}] [expr {$line_y - 0.1}] [expr {$tap_x + 0.15}] [expr {$vbpd_y + 0.15}]

    # Filter resistor RF from vbpd to vbp: two columns of units laid
    # along x, up column A from its lower right end and down column B
    # to its lower left end.
    set half [expr {38.6 / 2.0 + 0.24}]
    set first_y [expr {$vbpd_y + 1.2}]
    set units [expr {2 * $array_filter_per_column}]
    for {set u 0} {$u < $units} {incr u} {
        if {$u < $array_filter_per_column} {
            set x $array_filter_a
            set y [expr {$first_y + 1.5 * $u}]
        } else {
            set x $array_filter_b
            set y [expr {$first_y + 1.5 * ($units - 1 - $u)}]
        }
        array_resistor array_rf$u 38.6 $x $y
        set head_y($u) $y
    }
    for {set u 0} {$u < $units - 1} {incr u} {
        set next [expr {$u + 1}]
        if {$u == $array_filter_per_column - 1} {
            set y $head_y($u)
            array_rect metal2 [expr {$array_filter_a + $half - 0.15}] [expr {$y - 0.15}] \
                [expr {$array_filter_b - $half + 0.15}] [expr {$y + 0.15}]
            continue
        }
        if {$u < $array_filter_per_column} {
            set x [expr {$u % 2 ? $array_filter_a + $half : $array_filter_a - $half}]
        } else {
            set k [expr {$u - $array_filter_per_column}]
            set x [expr {$k % 2 ? $array_filter_b - $half : $array_filter_b + $half}]
        }
        array_rect metal2 [expr {$x - 0.15}] [expr {min($head_y($u), $head_y($next)) - 0.15}] \
            [expr {$x + 0.15}] [expr {max($head_y($u), $head_y($next)) + 0.15}]
    }

    # vbpd into column A, vbp out of column B on Metal3 below the units
    set start_x [expr {$array_filter_a + $half}]
    array_rect metal2 [expr {$drain_x - 0.15}] [expr {$vbpd_y - 0.15}] [expr {$start_x + 0.15}] [expr {$vbpd_y + 0.15}]
    array_rect metal2 [expr {$start_x - 0.15}] [expr {$vbpd_y - 0.15}] [expr {$start_x + 0.15}] [expr {$first_y + 0.15}]
    set end_x [expr {$array_filter_b - $half}]
    set exit_y [expr {$strap_y - 0.5}]
    array_via via2 $end_x $first_y
    array_rect metal2 [expr {$end_x - 0.2}] [expr {$first_y - 0.2}] [expr {$end_x + 0.2}] [expr {$first_y + 0.2}]
    array_rect metal3 [expr {$end_x - 0.15}] [expr {$exit_y - 0.15}] [expr {$end_x + 0.15}] [expr {$first_y + 0.15}]
    array_rect metal3 [expr {$end_x - 0.15}] [expr {$exit_y - 0.15}] [expr {$vbp_x + 1.0}] [expr {$exit_y + 0.15}]

    # Supply share RS from vbpd to vss, five units (about 99 kohm) in
    # three rows above the filter. vbpd enters column A's top unit at its
    # left end. Its right end returns over the column on Metal2 between
    # the upper rows to the left end of the unit below, and the string
    # runs across to column B, back, and out at the left end of column
    # A's lowest unit. vbpd rises on Metal2 between R1 and column A, and
    # vss comes up from the ring on Metal3 beside it.
    set share_y0 [expr {$first_y + 1.5 * $array_filter_per_column}]
    set share_y1 [expr {$share_y0 + 1.5}]
    set share_y2 [expr {$share_y1 + 1.5}]
    set share_x [list $array_filter_a $array_filter_a $array_filter_b $array_filter_b $array_filter_a]
    set share_y [list $share_y2 $share_y1 $share_y1 $share_y0 $share_y0]
    for {set u 0} {$u < 5} {incr u} {
        array_resistor array_rs$u 38.6 [lindex $share_x $u] [lindex $share_y $u]
    }
    set a_left  [expr {$array_filter_a - $half}]
    set a_right [expr {$array_filter_a + $half}]
    set b_left  [expr {$array_filter_b - $half}]
    set b_right [expr {$array_filter_b + $half}]
    foreach y [list $share_y0 $share_y1] {
        array_rect metal2 [expr {$a_right - 0.15}] [expr {$y - 0.15}] [expr {$b_left + 0.15}] [expr {$y + 0.15}]
    }
    array_rect metal2 [expr {$b_right - 0.15}] [expr {$share_y0 - 0.15}] [expr {$b_right + 0.15}] [expr {$share_y1 + 0.15}]

    # top unit back to the row below
    set return_y [expr {$share_y1 + 0.75}]
    array_rect metal2 [expr {$a_right - 0.15}] [expr {$return_y - 0.15}] [expr {$a_right + 0.15}] [expr {$share_y2 + 0.15}]
    array_rect metal2 [expr {$a_left - 0.15}] [expr {$return_y - 0.15}] [expr {$a_right + 0.15}] [expr {$return_y + 0.15}]
    array_rect metal2 [expr {$a_left - 0.15}] [expr {$share_y1 - 0.15}] [expr {$a_left + 0.15}] [expr {$return_y + 0.15}]

    # vbpd feed and vss riser
    set feed_x [expr {$a_left - 1.85}]
    array_rect metal2 [expr {$feed_x - 0.15}] [expr {$vbpd_y - 0.15}] [expr {$feed_x + 0.15}] [expr {$share_y2 + 0.15}]
    array_rect metal2 [expr {$feed_x - 0.15}] [expr {$share_y2 - 0.15}] [expr {$a_left + 0.15}] [expr {$share_y2 + 0.15}]
    set ground_x [expr {$a_left - 0.95}]
    set ring_y [expr {$top - 0.2}]
    array_rect metal2 [expr {$ground_x - 0.2}] [expr {$share_y0 - 0.15}] [expr {$a_left + 0.15}] [expr {$share_y0 + 0.15}]
    array_via via2 $ground_x $share_y0
    array_rect metal3 [expr {$ground_x - 0.15}] [expr {$ring_y - 0.2}] [expr {$ground_x + 0.15}] [expr {$share_y0 + 0.15}]
    foreach layer {metal2 metal3} {
        array_rect $layer [expr {$ground_x - 0.2}] [expr {$ring_y - 0.2}] [expr {$ground_x + 0.2}] [expr {$ring_y + 0.2}]
    }
    array_via via1 $ground_x $ring_y
    array_via via2 $ground_x $ring_y

    array_switch [expr {$end_x + 1.55}] $top $line_y $exit_y
}

# ===============================================================
# Start-up switch across the filter
# ===============================================================

# MT1 and MT2 short RF while rst is high, and MT3/MT4 make rstb. They
# stand in the strip between the ring and the filter, where the vbpd
# line and the filter's vbp exit both cross column B, so neither net
# gets more wire. The ring is the NMOS tie and the well takes vdd from
# the strap above. Column A (x = 0) is the inverter.
proc array_switch {x top line_y exit_y} {
    global array_ox array_oy array_driver_x
    set array_ox $x
    set array_oy $top
    set b 1.3

    # MT4, MT3 and their poly with the rst pad on the left
    array_u ndiff -0.405 0.44 0.405 0.74
    array_u pdiff -0.405 2.70 0.405 3.20
    array_u poly -0.065 0.26 0.065 3.38
    array_u poly -0.465 1.45 0.065 1.75
    array_u pc -0.395 1.52 -0.235 1.68

    # MT1 takes rst from column A under the drain strips. MT2's poly
    # turns back to a pad on the rstb strip.
    array_u ndiff [expr {$b - 0.405}] 0.44 [expr {$b + 0.405}] 0.94
    array_u pdiff [expr {$b - 0.405}] 2.70 [expr {$b + 0.405}] 3.20
    array_u poly [expr {$b - 0.065}] 0.26 [expr {$b + 0.065}] 1.25
    array_u poly -0.065 1.12 [expr {$b + 0.065}] 1.25
    array_u poly [expr {$b - 0.065}] 2.00 [expr {$b + 0.065}] 3.38
    array_u poly 0.38 2.00 [expr {$b + 0.065}] 2.30
    array_u pc 0.45 2.07 0.61 2.23

    # diffusion contacts
    foreach dx [list -0.335 0.175 [expr {$b - 0.335}] [expr {$b + 0.175}]] y {0.51 0.51 0.61 0.61} {
        array_u ndc $dx $y [expr {$dx + 0.16}] [expr {$y + 0.16}]
        array_u pdc $dx 2.87 [expr {$dx + 0.16}] 3.03
    }

    # vss to the ring, vdd to the tap rail, rstb between the drains
    array_u metal1 -0.365 -0.40 -0.145 0.72
    array_u metal1 -0.365 2.82 -0.145 3.93
    array_u metal1 0.145 0.46 0.365 3.08
    array_u metal1 0.145 2.00 0.68 2.30

    # vbpd on the left of column B, vbp on the right
    array_u metal1 [expr {$b - 0.365}] 0.56 [expr {$b - 0.145}] 3.08
    array_v via1 [expr {$b - 0.255}] [expr {$line_y - $top}]
    array_u metal1 [expr {$b + 0.145}] 0.56 [expr {$b + 0.365}] 3.08
    set y [expr {$exit_y - $top}]
    array_u metal2 [expr {$b + 0.105}] [expr {$y - 0.24}] [expr {$b + 0.405}] [expr {$y + 0.24}]
    array_v via1 [expr {$b + 0.255}] $y
    array_v via2 [expr {$b + 0.255}] $y

    # Magic reads a well narrower than 2.28 um back from GDS as a
    # pnpMPA, so this one is taller than the PMOS need.
    array_u nwell -0.85 1.95 [expr {$b + 1.45}] 4.40
    array_u ntap -0.60 3.60 [expr {$b + 1.20}] 3.96
    for {set tap_x -0.48} {$tap_x < $b + 1.0} {set tap_x [expr {$tap_x + 0.5}]} {
        array_u nsc $tap_x 3.70 [expr {$tap_x + 0.16}] 3.86
    }
    array_u metal1 -0.60 3.63 [expr {$b + 1.20}] 3.93
    array_stack [expr {$x + $b + 0.85}] [expr {$top + 3.78}]

    # rst from the left edge on Metal2 under the line of vbpd
    array_u metal1 -0.90 0.45 -0.60 1.75
    array_u metal1 -0.90 1.45 -0.165 1.75
    array_u metal2 -0.90 0.45 -0.60 0.75
    array_v via1 -0.75 0.60
    array_rect metal2 [expr {$array_driver_x - 2.0}] [expr {$top + 0.5}] [expr {$x - 0.75}] [expr {$top + 0.7}]
    array_label rst metal2 [expr {$array_driver_x - 2.0}] [expr {$top + 0.5}] \
        [expr {$array_driver_x - 1.8}] [expr {$top + 0.7}]
}

# ===============================================================
# vbc decoupling
# ===============================================================

# The top plates are joined by TopMetal1 bridges and reach the vbc bus
# at the right edge through a tab as in the analog cell. The bottom
# plates are joined across the gaps and land on the vss strap.
proc array_decap {} {
    global array_mim_w array_mim_l array_mim_gap array_bus_top
    set plate_w [expr {$array_mim_w + 1.2}]
    set plate_h [expr {$array_mim_l + 1.2}]
    set pitch_x [expr {$plate_w + $array_mim_gap}]
    set pitch_y [expr {$plate_h + $array_mim_gap}]
    set width   [expr {3 * $plate_w + 2 * $array_mim_gap}]
    set height  [expr {2 * $plate_h + $array_mim_gap}]

    # capacitors C2 to C7
    set index 2
    for {set row 0} {$row < 2} {incr row} {
        for {set column 0} {$column < 3} {incr column} {
            set x [expr {$column * $pitch_x}]
            set y [expr {$row * $pitch_y}]
            box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
            magic::gencell sg13g2::cap_cmim array_C$index w $array_mim_w l $array_mim_l
            incr index
        }
    }

    # bottom plates
    foreach column {1 2} {
        set x [expr {$column * $pitch_x - $array_mim_gap}]
        array_rect metal5 $x 0 [expr {$x + $array_mim_gap}] $height
    }
    array_rect metal5 0 $plate_h $width [expr {$plate_h + $array_mim_gap}]
    for {set x 1.0} {$x < $width - 0.5} {set x [expr {$x + 2.0}]} {
        analog_via via4 $x 0.3
    }

    # top plates
    for {set row 0} {$row < 2} {incr row} {
        set y [expr {$row * $pitch_y + $plate_h / 2.0}]
        foreach column {0 1} {
            set x [expr {$column * $pitch_x + $array_mim_w}]
            array_rect metal6 $x [expr {$y - 1.0}] [expr {$x + $pitch_x - $array_mim_w + 1.2}] [expr {$y + 1.0}]
        }
    }
    for {set column 0} {$column < 3} {incr column} {
        set x [expr {$column * $pitch_x + $plate_w / 2.0}]
        array_rect metal6 [expr {$x - 1.0}] $array_mim_l [expr {$x + 1.0}] [expr {$pitch_y + 1.2}]
    }
    set island [expr {$width + 0.85}]
    analog_mim_tab [expr {$width - 1.8}] 6.0 $island 6.0 $island $array_bus_top
    array_via23 $island $array_bus_top
}

# ===============================================================
# Entry
# ===============================================================

proc array_draw {} {
    load dtcore_array
    box 0 0 0 0
    array_gate_plan
    array_units
    array_routing
    array_supplies
    array_drivers
    array_mirror
    array_decap
    save dtcore_array
}

# ============================================================================
# Comparator, ramp, divider strip and capacitors
# ============================================================================

# ===============================================================
# Floor plan
# ===============================================================

# Transistor block, bottom to top: NMOS drain channel, vss rail,
# NMOS row (gates up), gate channel, PMOS row (gates down), vdd
# rail, PMOS drain channel. Drains and sources leave each device on
# the side away from its gate, so a Metal2 stub never passes a gate
# pad. Nets cross channels on Metal4 risers.
set analog_block_x    25.0
set analog_width      60.5
set analog_pitch       0.6

set analog_bottom_y    1.0
set analog_vss_y       5.0
set analog_ngate_y     9.2
set analog_gate_y     10.0
set analog_pgate_y    16.2
set analog_vdd_y      24.2
set analog_top_y      26.6
set analog_strip_lo_y 30.6
set analog_strip_y    36.8
set analog_strip_hi_y 77.0

# Half unit of the DAC, below the cell beside the ramp riser
set analog_half_x     24.4
set analog_half_y     -4.6

# Ramp capacitor left of the input pair, between the cell's lower edge
# and the vbp track, right edge fixed beside the ramp riser
set analog_ramp_w     14.6
set analog_ramp_l     11.8
set analog_ramp_right 21.9

# Channel tracks, bottom first. ramp and vref lie at the PMOS side
# of the gate channel, start and startb at the NMOS side below a
# grounded track.
set analog_channels {
    bottom   {trip second first mirror startb ramp}
    gate     {startb start vss second first mirror vbp tail vref ramp}
    top      {tail mirror first second trip startb}
    strip_lo {vss div1 rail1 div3 div5 rail3 div7 vref vbc div10}
    strip_hi {vdd div2 rail2 div4 div6 rail4 div8 div9 vss}
}

# Devices: name, type, finger width, length, gate column (um from
# the block origin), drain, gate, source. Multi-finger devices are
# drawn as single fingers in parallel.
set analog_devices {
    MD1   pmos  5.0   0.2   2   tail    tail    tail
    M2a   pmos  5.0   0.2   4   mirror  ramp    tail
    M3a   pmos  5.0   0.2   6   first   vref    tail
    M3b   pmos  5.0   0.2   8   first   vref    tail
    M2b   pmos  5.0   0.2  10   mirror  ramp    tail
    MD2   pmos  5.0   0.2  12   tail    tail    tail
    M1a   pmos  2.7   0.25 18   tail    vbp     vdd
    M1b   pmos  2.7   0.25 20   tail    vbp     vdd
    M7    pmos  3.0   0.25 22   second  vbp     vdd
    M8    pmos  1.0   0.13 24   trip    second  vdd
    RM1   pmos  1.5   0.13 26   startb  start   vdd
    RM3a  nmos  2.0   0.13  1   ramp    startb  vss
    RM3b  nmos  2.0   0.13  3   ramp    startb  vss
    MD3   nmos  1.0   0.25  5   vss     vss     vss
    M4    nmos  1.0   0.25  7   mirror  mirror  vss
    M5    nmos  1.0   0.25  9   first   mirror  vss
    MD4   nmos  1.0   0.25 11   vss     vss     vss
    M6    nmos  1.0   0.25 13   second  first   vss
    M9    nmos  0.5   0.13 24   trip    second  vss
    RM2   nmos  0.75  0.13 26   startb  start   vss
}

# Risers on Metal4: net, x, channels joined, rail reached
set analog_risers {
    ramp    23.6  {bottom gate}                 {}
    tail    26.0  {top gate}                    {}
    mirror  31.0  {bottom gate top}             {}
    vref    32.4  {gate strip_lo}               {}
    first   35.0  {bottom gate top}             {}
    second  41.0  {bottom gate top}             {}
    trip    50.0  {bottom top}                  {}
    startb  53.0  {bottom gate top}             {}
    vdd     55.0  {strip_hi}                    vdd
    vss     56.0  {gate strip_lo strip_hi}      vss
}

# Divider strip: D dummy, A reference divider (R1 to R12), B cascode
# divider (R3 to R8 of the mirror). Every third unit is a B.
set analog_strip_plan  {D D A B A A B A A B A A B A A B A A B A D D}
set analog_strip_x0    12.0
set analog_strip_pitch  1.5
set analog_chain_a     {vdd div1 div2 div3 div4 div5 div6 div7 div8 vref div9 div10 vss}
set analog_chain_b     {vdd rail1 rail2 rail3 rail4 vbc vss}

# ===============================================================
# Drawing primitives
# ===============================================================

proc analog_snap {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc analog_box {x1 y1 x2 y2} {
    set xa [analog_snap [expr {min($x1, $x2)}]]
    set xb [analog_snap [expr {max($x1, $x2)}]]
    set ya [analog_snap [expr {min($y1, $y2)}]]
    set yb [analog_snap [expr {max($y1, $y2)}]]
    box ${xa}um ${ya}um ${xb}um ${yb}um
}

proc analog_rect {layer x1 y1 x2 y2} {
    analog_box $x1 $y1 $x2 $y2
    paint $layer
}

# Vertical or horizontal wire of a given width
proc analog_wire {layer x1 y1 x2 y2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    if {$x1 == $x2} {
        analog_rect $layer [expr {$x1 - $half}] $y1 [expr {$x1 + $half}] $y2
    } else {
        analog_rect $layer $x1 [expr {$y1 - $half}] $x2 [expr {$y1 + $half}]
    }
}

proc analog_square {layer x y size} {
    set half [expr {$size / 2.0}]
    analog_rect $layer [expr {$x - $half}] [expr {$y - $half}] \
        [expr {$x + $half}] [expr {$y + $half}]
}

# Cut of 0.2 um in pads of 0.3 um, so each metal covers it by 0.05 um
proc analog_via {type x y} {
    set pads {via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4} via4 {metal4 metal5}}
    foreach layer [dict get $pads $type] {analog_square $layer $x $y 0.3}
    analog_square $type $x $y 0.2
}

proc analog_port {net layer x1 y1 x2 y2} {
    analog_rect $layer $x1 $y1 $x2 $y2
    label $net center $layer
    port make
}

proc analog_label_point {path} {
    goto $path
    set where [box values]
    return [list [lindex $where 0] [lindex $where 1]]
}

proc analog_move {name dx dy} {
    select cell $name
    if {$dx > 0} {move e [analog_snap $dx]um}
    if {$dx < 0} {move w [analog_snap [expr {-$dx}]]um}
    if {$dy > 0} {move n [analog_snap $dy]um}
    if {$dy < 0} {move s [analog_snap [expr {-$dy}]]um}
    select clear
}

proc analog_pin {channel net x y} {
    global analog_pin_list
    lappend analog_pin_list($channel) [list $net $x $y]
}

# ===============================================================
# Transistors
# ===============================================================

# Places one finger with its gate contact at (x, y); PMOS gates
# face down, NMOS gates face up. Returns the gate pin. At w = 0.5 um
# the generator's gate Via1 sits too close to the drain Via1 (V1.b),
# so that gate is taken up on Metal1 to a Via1 of its own.
proc analog_mos {name type w l x y} {
    set gate_via [expr {$w > 0.5 ? 100 : 0}]
    box ${x}um ${y}um ${x}um ${y}um
    if {$type eq "pmos"} {
        magic::gencell sg13g2::sg13_lv_pmos $name w $w l $l nf 1 topc 0 botc 1 viagate $gate_via
        set away -1
    } else {
        magic::gencell sg13g2::sg13_lv_nmos $name w $w l $l nf 1 topc 1 botc 0 viagate $gate_via
        set away 1
    }
    set gate [analog_label_point $name/G]
    analog_move $name [expr {$x - [lindex $gate 0]}] [expr {$y - [lindex $gate 1]}]
    if {$gate_via} {return [list $x $y]}
    set pin_y [expr {$y + $away * 0.45}]
    analog_wire metal1 $x $y $x [expr {$pin_y + $away * 0.15}]
    analog_via via1 $x $pin_y
    return [list $x $pin_y]
}

# Power terminal: Metal2 to the rail, Via1 onto it
proc analog_rail_drop {x y yrail} {
    analog_wire metal2 $x $y $x $yrail 0.24
    analog_via via1 $x $yrail
}

proc analog_transistors {} {
    global analog_devices analog_block_x analog_ngate_y analog_pgate_y
    global analog_vdd_y analog_vss_y
    set vdd_drop [expr {$analog_vdd_y + 0.25}]
    set vss_drop [expr {$analog_vss_y + 1.1}]
    foreach {name type w l column drain gate source} $analog_devices {
        set x [expr {$analog_block_x + $column}]
        if {$type eq "pmos"} {
            set y $analog_pgate_y
            set channel top
        } else {
            set y $analog_ngate_y
            set channel bottom
        }
        set pin [analog_mos $name $type $w $l $x $y]
        analog_pin gate $gate {*}$pin
        foreach terminal {D S} net [list $drain $source] {
            set point [analog_label_point $name/$terminal]
            set px [lindex $point 0]
            set py [lindex $point 1]
            if {$net eq "vdd"} {
                analog_rail_drop $px $py $vdd_drop
            } elseif {$net eq "vss"} {
                analog_rail_drop $px $py $vss_drop
            } else {
                analog_pin $channel $net $px $py
            }
        }
    }
}

# ===============================================================
# Wells, rails and ties
# ===============================================================

proc analog_wells {} {
    global analog_block_x analog_width analog_vss_y analog_vdd_y analog_pgate_y
    set x0 $analog_block_x
    set pair_top [expr {$analog_pgate_y + 5.72}]

    # supply rails across the cell
    analog_rect metal1 0 $analog_vss_y $analog_width [expr {$analog_vss_y + 1.4}]
    analog_rect metal1 0 $analog_vdd_y $analog_width [expr {$analog_vdd_y + 1.4}]

    # substrate ties under the vss rail
    analog_rect psd [expr {$x0 - 2.0}] $analog_vss_y [expr {$x0 + 29.0}] [expr {$analog_vss_y + 0.6}]
    analog_rect psc [expr {$x0 - 1.85}] [expr {$analog_vss_y + 0.15}] \
        [expr {$x0 + 28.85}] [expr {$analog_vss_y + 0.45}]

    # n-well ties in the vdd rail
    set tie_y [expr {$analog_vdd_y + 0.8}]
    analog_rect nwell [expr {$x0 - 1.0}] [expr {$analog_vdd_y - 0.4}] \
        [expr {$x0 + 29.5}] [expr {$analog_vdd_y + 1.8}]
    analog_rect nsd [expr {$x0 - 0.5}] $tie_y [expr {$x0 + 29.0}] [expr {$analog_vdd_y + 1.4}]
    analog_rect nsc [expr {$x0 - 0.35}] [expr {$tie_y + 0.15}] \
        [expr {$x0 + 28.85}] [expr {$analog_vdd_y + 1.25}]

    # well of the supply-side PMOS, joined to the rail well
    analog_rect nwell [expr {$x0 + 16.3}] [expr {$analog_pgate_y - 0.5}] \
        [expr {$x0 + 29.5}] $analog_vdd_y

    # The input pair has its own well on the tail, 1.8 um (NW.b1)
    # clear of the supply well.
    analog_rect nwell [expr {$x0 - 0.5}] [expr {$analog_pgate_y - 0.5}] \
        [expr {$x0 + 14.4}] $pair_top
    foreach tie_x [list [expr {$x0 + 0.5}] [expr {$x0 + 13.5}]] {
        set lo [expr {$analog_pgate_y + 0.2}]
        set hi [expr {$analog_pgate_y + 5.2}]
        analog_rect nsd [expr {$tie_x - 0.5}] $lo [expr {$tie_x + 0.5}] $hi
        analog_rect metal1 [expr {$tie_x - 0.4}] [expr {$lo + 0.1}] \
            [expr {$tie_x + 0.4}] [expr {$hi + 0.45}]
        analog_rect nsc [expr {$tie_x - 0.35}] [expr {$lo + 0.15}] \
            [expr {$tie_x + 0.35}] [expr {$hi - 0.15}]
        analog_via via1 $tie_x [expr {$hi + 0.25}]
        analog_pin top tail $tie_x [expr {$hi + 0.25}]
    }
}

# ===============================================================
# Divider strip
# ===============================================================

proc analog_strip {} {
    global analog_strip_plan analog_strip_x0 analog_strip_pitch analog_strip_y
    global analog_chain_a analog_chain_b
    set count(A) 0
    set count(B) 0
    set count(D) 0
    set unit 0
    foreach kind $analog_strip_plan {
        set k [incr count($kind)]
        set x [expr {$analog_strip_x0 + $unit * $analog_strip_pitch}]
        set name R${kind}$k
        box [analog_snap [expr {$x - 0.25}]]um ${analog_strip_y}um \
            [analog_snap [expr {$x - 0.25}]]um ${analog_strip_y}um
        magic::gencell sg13g2::rppd $name w 0.5 l 38.6 bar 0 guard 0
        if {$kind eq "D"} {
            set top vss
            set bottom vss
        } else {
            set chain [expr {$kind eq "A" ? $analog_chain_a : $analog_chain_b}]
            set before [lindex $chain [expr {$k - 1}]]
            set after [lindex $chain $k]

            # odd units enter at the top, even units at the bottom
            if {$k % 2} {
                set top $before
                set bottom $after
            } else {
                set top $after
                set bottom $before
            }
        }
        set head [analog_label_point $name/R1]
        analog_pin strip_hi $top [lindex $head 0] [lindex $head 1]
        set head [analog_label_point $name/R2]
        analog_pin strip_lo $bottom [lindex $head 0] [lindex $head 1]
        incr unit
    }
}

# ===============================================================
# Channels and risers
# ===============================================================

# One Metal3 track per net; each pin rises on Metal2 to its track.
# Extra x positions stretch a track to a riser or a port.
proc analog_channel {channel base nets {width 0.24}} {
    global analog_pin_list analog_pitch analog_track analog_extra analog_width
    set index 0
    foreach net $nets {
        set y [expr {$base + $index * $analog_pitch}]
        set analog_track($channel,$net) $y
        set xs {}
        foreach pin $analog_pin_list($channel) {
            lassign $pin pin_net x py
            if {$pin_net ne $net} continue
            lappend xs $x
            analog_wire metal2 $x $py $x $y $width
            analog_via via2 $x $y
        }
        if {[info exists analog_extra($channel,$net)]} {
            set xs [concat $xs $analog_extra($channel,$net)]
        }
        if {[llength $xs]} {
            set lo [expr {max(0.0, [tcl::mathfunc::min {*}$xs] - 0.15)}]
            set hi [expr {min($analog_width, [tcl::mathfunc::max {*}$xs] + 0.15)}]
            analog_wire metal3 $lo $y $hi $y
        }
        incr index
    }
}

proc analog_extend {channel net x} {
    global analog_extra
    lappend analog_extra($channel,$net) $x
}

# Via stack from Metal4 down to a Metal1 rail
proc analog_rail_stack {x y} {
    foreach layer {metal2 metal3 metal4} {analog_square $layer $x $y 0.4}
    analog_via via1 $x $y
    analog_via via2 $x $y
    analog_via via3 $x $y
}

proc analog_riser {net x channels rail} {
    global analog_track analog_vdd_y analog_vss_y
    set ys {}
    foreach channel $channels {
        set y $analog_track($channel,$net)
        lappend ys $y
        analog_via via3 $x $y
    }
    if {$rail eq "vdd"} {
        set y [expr {$analog_vdd_y + 0.25}]
        analog_rail_stack $x $y
        lappend ys $y
    } elseif {$rail eq "vss"} {
        set y [expr {$analog_vss_y + 1.1}]
        analog_rail_stack $x $y
        lappend ys $y
    }
    analog_wire metal4 $x [expr {[tcl::mathfunc::min {*}$ys] - 0.15}] \
        $x [expr {[tcl::mathfunc::max {*}$ys] + 0.15}]
}

# ===============================================================
# MIM capacitors
# ===============================================================

# Draws a cap_cmim with its lower left Metal5 corner at (x, y), width
# along x. No guard ring: with one the generator makes a cap_rfcmim.
# The generator stops at 30 um a side, the kit's rules at 5625 um2 (MIM.g),
# so its limit is raised to 75 um.
proc analog_mim {name width length x y} {
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sg13g2::cap_cmim $name w $width l $length wmax 75.0 lmax 75.0
}

# Top plate tab: TopMetal1 from the plate onto a Metal5 island, then
# Via4 down at (xv, yv). The tab is 1.64 um wide (TM1.a).
proc analog_mim_tab {plate_x plate_y island_x island_y xv yv} {
    if {$plate_y == $island_y} {
        set x1 [expr {min($plate_x, $island_x) - 0.63}]
        set x2 [expr {max($plate_x, $island_x) + 0.63}]
        analog_rect metal6 $x1 [expr {$plate_y - 0.82}] $x2 [expr {$plate_y + 0.82}]
    } else {
        set y1 [expr {min($plate_y, $island_y) - 0.63}]
        set y2 [expr {max($plate_y, $island_y) + 0.63}]
        analog_rect metal6 [expr {$plate_x - 0.82}] $y1 [expr {$plate_x + 0.82}] $y2
    }
    analog_rect metal5 [expr {min($island_x, $xv) - 0.45}] [expr {min($island_y, $yv) - 0.45}] \
        [expr {max($island_x, $xv) + 0.45}] [expr {max($island_y, $yv) + 0.45}]
    analog_square via5 $island_x $island_y 0.62
    analog_via via4 $xv $yv
}

# ===============================================================
# Half unit
# ===============================================================

# MH1 and MH2 are drawn as two DAC units, so that the half current
# comes from the same source geometry as the array's. The switched
# unit sits at the ramp riser, which reaches down to its out switch,
# and MH1 to its right with its own switches tied off. The cal
# inverter MH5/MH6 hangs below on the units' ntap rail, its output
# straight under the gate of MH4.
proc analog_half {} {
    global analog_half_x analog_half_y analog_track analog_width analog_vss_y analog_vdd_y
    global array_ox array_oy
    set bx $analog_half_x
    set oy $analog_half_y
    set ax [expr {$bx + 6.4}]

    # MH2 with MH3 (out) and MH4 (dump), then MH1
    array_unit half_switch $bx $oy
    array_unit half_rail $ax $oy
    analog_rect metal1 [expr {$bx + 5.30}] [expr {$oy + 2.60}] [expr {$ax + 1.14}] [expr {$oy + 3.00}]
    analog_rect nwell [expr {$bx - 0.5}] [expr {$oy - 0.3}] [expr {$ax + 6.7}] [expr {$oy + 4.1}]

    # MH6 and MH5 as in a code driver slice, the well widened to 2.4 um
    # for the reason given at the start-up switch
    set sx [expr {$bx - 0.135}]
    set sy [expr {$oy - 3.9}]
    set array_ox $sx
    set array_oy $sy
    array_u nwell 0.0 2.2 2.4 4.8
    array_u ndiff 0.795 0.8 1.605 1.1
    array_u pdiff 0.795 3.1 1.605 3.6
    array_u poly 1.135 0.62 1.265 3.78
    array_u poly 0.80 2.1 1.265 2.5
    foreach x {0.865 1.375} {
        array_u ndc $x 0.87 [expr {$x + 0.16}] 1.03
        array_u pdc $x 3.27 [expr {$x + 0.16}] 3.43
    }
    array_u pc 0.87 2.22 1.03 2.38
    array_u metal1 0.80 2.15 1.10 2.45
    array_u metal1 0.845 0.03 1.045 1.08
    array_u metal1 0.845 3.22 1.045 4.33
    array_u metal1 1.345 0.82 1.565 3.48
    array_v via1 0.95 2.3
    array_v via1 1.455 2.9

    # ptap rail, and vss down from the cell's rail on the left
    set vss_x 22.6
    analog_rect ptap [expr {$vss_x - 0.3}] $sy [expr {$sx + 2.0}] [expr {$sy + 0.36}]
    for {set x [expr {$vss_x - 0.18}]} {$x < $sx + 1.8} {set x [expr {$x + 0.5}]} {
        analog_rect psc $x [expr {$sy + 0.10}] [expr {$x + 0.16}] [expr {$sy + 0.26}]
    }
    analog_rect metal1 [expr {$vss_x - 0.3}] [expr {$sy + 0.03}] [expr {$sx + 2.0}] [expr {$sy + 0.33}]
    analog_rect metal1 [expr {$vss_x - 0.3}] [expr {$sy + 0.03}] [expr {$vss_x + 0.3}] [expr {$analog_vss_y + 0.7}]

    # dump to vss
    analog_via via1 $vss_x [expr {$oy + 2.25}]
    analog_rect metal2 [expr {$vss_x - 0.15}] [expr {$oy + 2.15}] [expr {$bx + 1.76}] [expr {$oy + 2.35}]

    # out onto the ramp riser
    set y [expr {$oy + 1.30}]
    analog_rect metal2 23.45 [expr {$y - 0.1}] [expr {$bx + 0.60}] [expr {$y + 0.1}]
    analog_via via2 23.6 $y
    array_via23 23.6 $y
    analog_wire metal4 23.6 [expr {$y - 0.15}] 23.6 [expr {$analog_track(bottom,ramp) + 0.15}]

    # vbp from its gate track down a riser of its own
    set y [expr {$oy + 3.57}]
    set riser 39.5
    analog_rect metal2 [expr {$bx + 3.05}] [expr {$y - 0.1}] [expr {$riser + 0.15}] [expr {$y + 0.1}]
    analog_via via2 $riser $y
    array_via23 $riser $y
    analog_via via3 $riser $analog_track(gate,vbp)
    analog_wire metal4 $riser [expr {$y - 0.15}] $riser [expr {$analog_track(gate,vbp) + 0.15}]

    # ntap rail out to the vdd riser, taken down to it
    set y [expr {$oy + 0.28}]
    analog_rect metal1 [expr {$ax + 6.4}] [expr {$oy + 0.13}] 55.2 [expr {$oy + 0.43}]
    analog_rail_stack 55.0 $y
    analog_wire metal4 55.0 [expr {$y - 0.2}] 55.0 [expr {$analog_vdd_y + 0.45}]

    # calb from the inverter straight up to the gate of MH4
    analog_wire metal2 [expr {$bx + 1.32}] [expr {$sy + 2.75}] [expr {$bx + 1.32}] [expr {$oy + 0.95}] 0.2

    # cal from the port to the inverter and up to the gate of MH3
    set y [expr {$sy + 2.3}]
    set x [expr {$bx + 0.58}]
    analog_rect metal2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$sx + 1.1}] [expr {$y + 0.15}]
    array_via via2 $x $y
    analog_wire metal3 $x [expr {$y - 0.15}] $x [expr {$oy + 1.95}] 0.2
    analog_rect metal2 [expr {$bx + 0.43}] [expr {$oy + 1.70}] [expr {$bx + 1.20}] [expr {$oy + 1.90}]
    array_via via2 $x [expr {$oy + 1.80}]
    analog_wire metal3 [expr {$x - 0.1}] $y $analog_width $y 0.24
    analog_port cal metal3 [expr {$analog_width - 0.3}] [expr {$y - 0.15}] $analog_width [expr {$y + 0.15}]
}

# ===============================================================
# Cell
# ===============================================================

proc analog_draw {} {
    global analog_channels analog_risers analog_pin_list analog_extra analog_track
    global analog_block_x analog_width
    global analog_bottom_y analog_gate_y analog_top_y analog_strip_lo_y analog_strip_hi_y
    global analog_vss_y analog_vdd_y analog_ramp_w analog_ramp_l analog_ramp_right
    array unset analog_pin_list
    array unset analog_extra
    array unset analog_track
    foreach {channel nets} $analog_channels {set analog_pin_list($channel) {}}

    load dtcore_analog
    box 0 0 0 0

    # devices
    analog_wells
    analog_transistors
    analog_strip

    # Capacitors to vss: C1 and C2 of dt_ramp. The ramp capacitor sits
    # left of the input pair, and only vss and the ramp itself run under
    # it. C2 lies over the strip. The MIMs to vdd stand right of the cell.
    set ramp_x [expr {$analog_ramp_right - $analog_ramp_w - 1.2}]
    set ramp_y 0.3
    analog_mim C1r $analog_ramp_w $analog_ramp_l $ramp_x $ramp_y
    analog_mim C2r 26.0 26.0 1.0 38.2

    # top plate tabs, the ramp's onto its riser
    set tab_y [expr {$ramp_y + 0.6 + $analog_ramp_l / 2.0}]
    analog_mim_tab [expr {$analog_ramp_right - 1.4}] $tab_y \
        [expr {$analog_ramp_right + 0.71}] $tab_y 23.6 $tab_y
    analog_mim_tab 14.0 39.5 14.0 37.51 14.0 36.6
    analog_extend strip_lo vref 14.0

    # bottom plates to vss
    set x [expr {$ramp_x + 1.4}]
    analog_rail_stack $x [expr {$analog_vss_y + 1.1}]
    analog_via via4 $x [expr {$analog_vss_y + 1.1}]
    analog_via via4 20.0 60.0
    analog_extend strip_hi vss 20.0

    # ports and shields reach the cell edges
    analog_extend gate ramp 0.0
    analog_extend gate vbp 0.0
    analog_extend strip_lo vbc 0.0
    analog_extend gate start $analog_width
    analog_extend gate vbp $analog_width
    analog_extend strip_lo vref $analog_width
    analog_extend strip_lo vbc $analog_width
    analog_extend bottom trip $analog_width
    analog_extend gate vss [expr {$analog_block_x - 0.5}]
    foreach {net x channels rail} $analog_risers {
        foreach channel $channels {analog_extend $channel $net $x}
    }

    # channels
    set base(bottom)   $analog_bottom_y
    set base(gate)     $analog_gate_y
    set base(top)      $analog_top_y
    set base(strip_lo) $analog_strip_lo_y
    set base(strip_hi) $analog_strip_hi_y
    foreach {channel nets} $analog_channels {
        set width [expr {$channel eq "gate" ? 0.2 : 0.24}]
        analog_channel $channel $base($channel) $nets $width
    }
    foreach {net x channels rail} $analog_risers {
        analog_riser $net $x $channels $rail
    }

    # Metal4 from the tabs and bottom plates to their tracks
    set y $analog_track(strip_lo,vref)
    analog_via via3 14.0 $y
    analog_wire metal4 14.0 [expr {$y - 0.15}] 14.0 36.75
    set y $analog_track(strip_hi,vss)
    analog_via via3 20.0 $y
    analog_wire metal4 20.0 59.85 20.0 [expr {$y + 0.15}]

    analog_half

    # ports
    set edge [expr {$analog_width - 0.3}]
    foreach {net channel x} {ramp gate 0.0  vbp gate 0.0  vbc strip_lo 0.0} {
        set y $analog_track($channel,$net)
        analog_port $net metal3 $x [expr {$y - 0.15}] [expr {$x + 0.3}] [expr {$y + 0.15}]
    }
    foreach {net channel} {start gate  trip bottom} {
        set y $analog_track($channel,$net)
        analog_port $net metal3 $edge [expr {$y - 0.15}] $analog_width [expr {$y + 0.15}]
    }
    set y $analog_track(strip_lo,vref)
    analog_port vref metal3 32.25 [expr {$y - 0.15}] 32.55 [expr {$y + 0.15}]
    analog_port vss metal1 0 $analog_vss_y 0.3 [expr {$analog_vss_y + 1.4}]
    analog_port vdd metal1 0 $analog_vdd_y 0.3 [expr {$analog_vdd_y + 1.4}]

    select top cell
    save dtcore_analog
}

# ============================================================================
# Top cell
# ============================================================================

# The DAC array sits at the origin and the comparator and ramp cell to its
# right. The three bias and ramp lines cross the gap on Metal4 risers, the
# supplies on wide Metal4 straps.
set top_gap        6.0
set top_analog_x   99.4
set top_analog_y   12.0

# MIMs to vdd right of the analog cell, bottom to top: C8 of dt_mirror
# (vbp), C1 of dt_mirror (vbc) and C3 of dt_ramp (vref). Their bottom
# plates are joined into one vdd plate, and only the vss feed of C9
# runs under them. C9 of dt_mirror (vbp to vss) stands above C8's
# right end.
set top_mim_x      162.0
set top_mim_vbp    50.0
set top_mim_vbc    32.55
set top_mim_vref   15.5
set top_mim_vss    11.0

proc top_rect {layer x1 y1 x2 y2} {
    array_rect $layer $x1 $y1 $x2 $y2
}

# Via pads and cuts from metal index low to high (1 is Metal1), a 2 x 2
# array of cuts where wide is set
proc top_stack {x y low high {wide 0}} {
    set offsets [expr {$wide ? {-0.25 0.25} : {0}}]
    set half [expr {$wide ? 0.45 : 0.2}]
    for {set index $low} {$index <= $high} {incr index} {
        top_rect metal$index [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
    for {set index $low} {$index < $high} {incr index} {
        foreach dx $offsets {
            foreach dy $offsets { array_via via$index [expr {$x + $dx}] [expr {$y + $dy}] }
        }
    }
}

# Net from an array pin (Metal2, right edge) to an analog pin (Metal3, left
# edge) over a Metal4 riser at x
proc top_cross {y_array x y_analog} {
    global top_analog_x
    top_rect metal2 93.4 [expr {$y_array - 0.15}] [expr {$x + 0.2}] [expr {$y_array + 0.15}]
    top_stack $x $y_array 2 4
    top_rect metal4 [expr {$x - 0.2}] [expr {min($y_array, $y_analog)}] [expr {$x + 0.2}] [expr {max($y_array, $y_analog)}]
    top_stack $x $y_analog 3 4
    top_rect metal3 [expr {$x - 0.2}] [expr {$y_analog - 0.15}] $top_analog_x [expr {$y_analog + 0.15}]
}

proc top_label {name layer x1 y1 x2 y2} {
    top_rect $layer $x1 $y1 $x2 $y2
    array_label $name $layer $x1 $y1 $x2 $y2
}

proc top_mims {} {
    global top_analog_x top_analog_y top_mim_x top_mim_vbp top_mim_vbc top_mim_vref
    set dy $top_analog_y
    set edge [expr {$top_analog_x + 60.5}]
    set x $top_mim_x
    set y 0.3
    set plates {}
    foreach name {C8m C1m C3r} size [list $top_mim_vbp $top_mim_vbc $top_mim_vref] {
        analog_mim $name $size $size $x $y
        lappend plates $y [expr {$y + $size + 1.2}] $size
        set y [expr {$y + $size + 1.8}]
    }

    # bottom plates joined across the gaps
    foreach {low high size} [lrange $plates 0 end-3] {next_low next_high next_size} [lrange $plates 3 end] {
        top_rect metal5 $x $high [expr {$x + min($size, $next_size) + 1.2}] $next_low
    }

    # Top plate tabs at mid height, each reached from the analog cell's
    # track up a Metal4 riser
    foreach {low high size} $plates y_track [list [expr {$dy + 13.6}] [expr {$dy + 35.4}] [expr {$dy + 34.8}]] \
        riser [list [expr {$edge + 0.5}] [expr {$edge + 0.5}] [expr {$edge + 1.1}]] {
        set y_tab [expr {($low + $high) / 2.0}]
        analog_mim_tab [expr {$x + 1.4}] $y_tab [expr {$x - 0.71}] $y_tab $riser $y_tab
        analog_via via3 $riser $y_track
        top_rect metal3 $edge [expr {$y_track - 0.15}] [expr {$riser + 0.15}] [expr {$y_track + 0.15}]
        top_rect metal4 [expr {$riser - 0.15}] [expr {min($y_track, $y_tab) - 0.25}] \
            [expr {$riser + 0.15}] [expr {max($y_track, $y_tab) + 0.25}]
    }

    # vdd from the analog cell's rail onto the plate
    set y_rail [expr {$dy + 24.9}]
    top_rect metal1 $edge [expr {$dy + 24.2}] [expr {$edge + 1.0}] [expr {$dy + 25.6}]
    top_stack [expr {$edge + 0.6}] $y_rail 1 4 1
    top_rect metal4 [expr {$edge + 0.15}] [expr {$y_rail - 0.5}] [expr {$x + 0.6}] [expr {$y_rail + 0.5}]
    foreach offset {-0.3 0.3} {
        analog_via via4 [expr {$x + 0.3}] [expr {$y_rail + $offset}]
    }
}

# C9 completes the compensated bias filter: with C8 it divides a supply
# step onto vbp in the ratio the diode node follows at DC, so the step
# reaches the DAC gates at once. The top plate is bridged from C8's on
# TopMetal1, and vss comes from the analog cell's rail on Metal4 under
# C8, where the vdd plate shields it from vbp.
proc top_divider {} {
    global top_analog_x top_analog_y top_mim_x top_mim_vbp top_mim_vss
    set edge  [expr {$top_analog_x + 60.5}]
    set plate [expr {$top_mim_vss + 1.2}]
    set x     [expr {$top_mim_x + $top_mim_vbp + 1.2 - $plate}]
    set y     [expr {0.3 + $top_mim_vbp + 1.8}]
    analog_mim C9m $top_mim_vss $top_mim_vss $x $y

    # top plate bridge
    set middle [expr {$x + $plate / 2.0}]
    top_rect metal6 [expr {$middle - 1.0}] [expr {$y - 2.0}] [expr {$middle + 1.0}] [expr {$y + 1.4}]

    # vss from the rail onto the lower edge of the plate
    set y_rail [expr {$top_analog_y + 5.7}]
    set riser  [expr {$x + 1.0}]
    top_rect metal1 $edge [expr {$top_analog_y + 5.0}] [expr {$edge + 1.0}] [expr {$top_analog_y + 6.4}]
    top_stack [expr {$edge + 0.6}] $y_rail 1 4 1
    top_rect metal4 [expr {$edge + 0.15}] [expr {$y_rail - 0.5}] [expr {$riser + 0.5}] [expr {$y_rail + 0.5}]
    top_rect metal4 [expr {$riser - 0.5}] [expr {$y_rail - 0.5}] [expr {$riser + 0.5}] [expr {$y + 0.6}]
    foreach offset {-0.3 0.3} {
        analog_via via4 [expr {$riser + $offset}] [expr {$y + 0.3}]
    }
}

proc top_draw {} {
    global top_analog_x top_analog_y

    array_draw
    analog_draw

    load dtcore
    box 0 0 0 0
    getcell dtcore_array child 0 0 parent 0 0
    getcell dtcore_analog child 0 0 parent ${top_analog_x}um ${top_analog_y}um

    # vbc, ramp and vbp across the gap
    set dy $top_analog_y
    top_cross 8.1   94.4 [expr {$dy + 35.4}]
    top_cross 26.0  95.6 [expr {$dy + 15.4}]
    top_cross 32.07 96.8 [expr {$dy + 13.6}]

    # vss from the array's bottom strap, vdd from its top strap, each
    # down a 1 um Metal4 strap onto the analog cell's Metal1 rail
    top_rect metal4 93.4 0.0 98.5 1.0
    top_rect metal4 97.5 0.0 98.5 [expr {$dy + 6.4}]
    top_stack 98.0 [expr {$dy + 5.7}] 1 4 1
    top_rect metal1 97.5 [expr {$dy + 5.0}] $top_analog_x [expr {$dy + 6.4}]
    top_rect metal4 93.4 63.0 98.5 64.0
    top_rect metal4 97.5 [expr {$dy + 24.2}] 98.5 64.0
    top_stack 98.0 [expr {$dy + 24.9}] 1 4 1
    top_rect metal1 97.5 [expr {$dy + 24.2}] $top_analog_x [expr {$dy + 25.6}]

    # vbp from the filter resistor down to its crossing
    top_rect metal3 93.4 62.35 96.95 62.65
    top_stack 96.8 62.5 2 3
    top_rect metal2 96.7 32.07 96.9 62.5

    top_mims
    top_divider

    # ports
    top_label vdd   metal4 1.0 63.0 3.0 64.0
    top_label vss   metal4 1.0 0.0 3.0 1.0
    top_label iref  metal2 0.0 61.29 0.3 61.49
    foreach bit {0 1 2 3 4} y {13.8 18.9 24.0 29.1 34.2} {
        top_label code\[$bit\] metal2 0.0 [expr {$y - 0.1}] 0.3 [expr {$y + 0.1}]
    }
    top_label ramp  metal3 97.0 [expr {$dy + 15.25}] 97.6 [expr {$dy + 15.55}]
    set right [expr {$top_analog_x + 60.5}]
    top_label start metal3 [expr {$right - 0.3}] [expr {$dy + 10.45}] $right [expr {$dy + 10.75}]
    top_label trip  metal3 [expr {$right - 0.3}] [expr {$dy + 0.85}] $right [expr {$dy + 1.15}]
    top_label cal   metal3 [expr {$right - 0.3}] [expr {$dy - 6.35}] $right [expr {$dy - 6.05}]
    top_label rst   metal2 0.0 60.4 0.3 60.6

    save dtcore
}

top_draw
gds write dtcore.gds
quit -noprompt
