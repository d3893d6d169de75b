# ----------------------------------------------------------------------------
# limits.tcl    corners of the locked limits, kit model header
# ----------------------------------------------------------------------------

# read_corners PATH gives a dict from corner name to its keys (process, vdd,
# temp, res, cap, vddh), with typical passives and a 3.3 V driver where the
# corner sets none.
proc read_corners {path} {
    set corners {}
    set current ""
    set handle [open $path]
    foreach line [split [read $handle] \n] {
        set line [string trim [regsub {#.*$} $line ""]]
        if {$line eq "\[\[corner\]\]"} {
            set current [dict create res typ cap typ vddh 3.3]
            continue
        }
        if {[string match {\[*} $line]} {
            set current ""
            continue
        }
        if {$current eq "" || ![regexp {^(\w+)\s*=\s*(.*)$} $line -> key value]} continue
        if {$key eq "params" && [regexp {vddh\s*=\s*([0-9.]+)} $value -> vddh]} {
            dict set current vddh $vddh
        } else {
            dict set current $key [string trim $value {"}]
        }
        if {$key eq "name"} {
            dict set corners [string trim $value {"}] $current
        } elseif {[dict exists $current name]} {
            dict set corners [dict get $current name] $current
        }
    }
    close $handle
    return $corners
}

# kit_header PROCESS RES CAP TEMP ?SEED? gives the kit's model sections of a
# point as deck lines, with the mismatch sections when a seed is given.
proc kit_header {process res cap temp {seed ""}} {
    set models $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models
    set mismatch [expr {$seed eq "" ? "" : "_mismatch"}]
    set diode [expr {$process in {ss ff} ? $process : "tt"}]
    return [join [list \
        ".lib $models/cornerMOSlv.lib mos_$process$mismatch" \
        ".lib $models/cornerMOShv.lib mos_$process$mismatch" \
        ".lib $models/cornerRES.lib res_$res$mismatch" \
        ".lib $models/cornerCAP.lib cap_$cap$mismatch" \
        ".lib $models/cornerHBT.lib hbt_typ" \
        ".lib $models/cornerDIO.lib dio_$diode" \
        ".option seed=[expr {$seed eq "" ? 1 : $seed}]" \
        ".temp $temp"] \n]
}
