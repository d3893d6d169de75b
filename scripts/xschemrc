# ----------------------------------------------------------------------------
# xschemrc    kit set-up plus the project's own symbols
# ----------------------------------------------------------------------------

set env(PDK) ihp-sg13g2
source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file normalize [file join [file dirname [info script]] .. design]]

# leaf cells are netlisted as subcircuits
set top_is_subckt 1
set undo_type memory
