# ----------------------------------------------------------------------------
# view.tcl    view of the dead-time core that a run simulates
# ----------------------------------------------------------------------------

# The extraction counts only while it is newer than the layout script that
# it was drawn from. Otherwise the schematic core, with its wire loads, is run.
proc core_view {root} {
    set extracted [file join $root build extracted dtcore_sim.spice]
    set script    [file join $root layout dtcore.tcl]
    if {[file exists $extracted] && [file exists $script] && [file mtime $extracted] > [file mtime $script]} {
        return extracted
    }
    return schematic
}
