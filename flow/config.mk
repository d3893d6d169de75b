# ----------------------------------------------------------------------------
# config.mk    cal_sar in the sg13g2 OpenROAD flow
# ----------------------------------------------------------------------------

# Run by flow/run.sh, which sets WORK_HOME and TMPDIR. Paths count from
# this file, so the flow can start in any folder.

CAL_SAR_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
CAL_SAR_ROOT := $(abspath $(CAL_SAR_FLOW)/..)

export DESIGN_NAME     = cal_sar
export DESIGN_NICKNAME = cal_sar
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(CAL_SAR_ROOT)/rtl/cal_sar.sv
export SDC_FILE      = $(CAL_SAR_FLOW)/constraint.sdc

# SDC_FILE is unset after synthesis, so the tree step reads it from here.
export CAL_SAR_SDC = $(SDC_FILE)

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

# The flow repairs both ends at once: slow is 1.08 V and 125 C, fast is
# 1.32 V and -40 C. Synthesis keeps the typical Liberty (LIB_FILES).
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# Hold is repaired to 0.1 ns above zero, so the 5 % derate of the final
# timing in run.sh can't take a repaired path below zero.
export HOLD_SLACK_MARGIN = 0.1

# ----------------------------------------------------------------------------
# Floor plan
# ----------------------------------------------------------------------------

# The block is tens of cells, but the platform's power ring needs a core of
# 100 um and 20 um around it. The core's corners sit on the rows (3.78 um)
# and on the routing grid (0.48 um across, 0.42 um up), as does the die's:
# 210 sites by 27 rows of core, 20.16 um beside it and 22.68 um above and
# below.
export DIE_AREA  = 0 0 141.12 147.42
export CORE_AREA = 20.16 22.68 120.96 124.74

export PLACE_DENSITY = 0.60

# Tracks on the cells' grid, and less routing capacity taken off each layer.
export MAKE_TRACKS   = $(CAL_SAR_FLOW)/tracks.tcl
export FASTROUTE_TCL = $(CAL_SAR_FLOW)/fastroute.tcl

# ----------------------------------------------------------------------------
# Clock tree
# ----------------------------------------------------------------------------

# Liberty's fanout limit of 8 binds the tree too: leaves of 8 at most, and a
# buffer every 100 um from the root.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Timing is repaired after the tree by post_cts.tcl, which reads the SDC
# again so that the port budgets count from the built tree.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(CAL_SAR_FLOW)/post_cts.tcl

# ----------------------------------------------------------------------------
# Routing and finish
# ----------------------------------------------------------------------------

# Two threads, as CI runs other jobs beside this one, and a fixed seed for
# the detailed router, so that a run repeats.
export NUM_CORES = 2
export OR_SEED   = 42

# Fillers only: the decap cells' Metal1 can clash with routes drawn before
# them.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
