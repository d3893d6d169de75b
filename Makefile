# ----------------------------------------------------------------------------
# Makefile    Outcal netlists, simulation and tests
# ----------------------------------------------------------------------------

SHELL       := bash
PDK_ROOT    ?= /opt/pdk
export PDK_ROOT
export PDK  := ihp-sg13g2

CORNER      ?= tt
VDD         ?=
TEMP        ?=
VDDH        ?=
BENCH       ?= whole

SCHEMATICS  := $(wildcard design/*.sch)
SYMBOLS     := $(wildcard design/*.sym)
NETLISTS    := $(patsubst design/%.sch,build/netlist/%.spice,$(SCHEMATICS))
LOADED      := build/netlist/dtcore_loaded.spice
COSIM       := build/cosim/cal_sar_cosim.so
RTL         := rtl/cal_sar.sv rtl/cal_sar_cosim.v

.PHONY: all netlist cosim sim test signoff mc crossings layout drc rules lvs loads pex plot plots model sweep noise logic flow clean

all: netlist cosim

# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------

netlist: $(NETLISTS) $(LOADED)

# xschem exits 0 on a missing symbol, so the netlist is searched for one
build/netlist/%.spice: design/%.sch $(SCHEMATICS) $(SYMBOLS) scripts/xschemrc
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile scripts/xschemrc -o $(CURDIR)/build/netlist --netlist_filename $*.spice $<
	@if grep -q "IS MISSING" $@; then grep "IS MISSING" $@; rm -f $@; exit 1; fi

# The schematic view of the drawn core: its schematic with the wire loads of
# the last extraction, from the committed table design/dtcore_loads.txt
$(LOADED): build/netlist/dtcore.spice design/dtcore_loads.txt scripts/loads.tcl
	tclsh scripts/loads.tcl netlist

# ----------------------------------------------------------------------------
# Calibration logic for d_cosim
# ----------------------------------------------------------------------------

# ngspice parses every dash argument itself, so no Verilator option is passed
# here, and Verilator warnings stay fatal. The .so is named after the first .v
# file, the wrapper.

cosim: $(COSIM)

$(COSIM): $(RTL)
	@rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen $(addprefix $(CURDIR)/,$(RTL)) > vlnggen.log 2>&1 || (tail -20 vlnggen.log; exit 1)
	@test -f $@ || (tail -20 build/cosim/vlnggen.log; echo "no $@"; exit 1)

# ----------------------------------------------------------------------------
# Layout of the dead-time core
# ----------------------------------------------------------------------------

# Magic draws the core from the kit's device generators and writes GDS, then
# EXTBlock is added over the rppd bodies, which Magic leaves out.

PYTHON_EXE  ?= python3
MAGICRC     := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KIT_DRC     := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py
LAYOUT      := build/layout/dtcore.gds
EXTRACTED   := build/extracted/dtcore.spice
SIMULATED   := build/extracted/dtcore_sim.spice
GDS         ?= $(LAYOUT)
TOPCELL     ?= dtcore

layout: $(LAYOUT) drc rules

$(LAYOUT): layout/dtcore.tcl layout/extblock.py
	@rm -rf build/layout && mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/dtcore.tcl > magic.log 2>&1 || (tail -20 magic.log; exit 1)
	@test -f $@ || (tail -20 build/layout/magic.log; echo "no $@"; exit 1)
	$(PYTHON_EXE) layout/extblock.py $@

# The kit's runner exits 0 on violations, so its verdict line is read.
drc: $(LAYOUT)
	@rm -rf build/layout/drc
	$(PYTHON_EXE) $(KIT_DRC) --path=$(LAYOUT) --topcell=dtcore --mp=1 --run_dir=build/layout/drc --no_density > build/layout/drc.log 2>&1 || (tail -20 build/layout/drc.log; exit 1)
	@grep -q "DRC Check Passed" build/layout/drc.log || (grep -E "Violated|ERROR" build/layout/drc.log; exit 1)
	@echo "drc: the kit's deck finds no violation in $(LAYOUT)"

rules:
	@mkdir -p build/layout
	klayout -b -r layout/rules.drc -rd input=$(GDS) -rd topcell=$(TOPCELL) -rd report=build/layout/rules.rpt

# The sign-off tool matches layout and schematic and writes the extracted
# netlist, capacitance only. The simulated copy leaves out the dummies whose
# four terminals sit on one rail.
lvs: $(LAYOUT) netlist
	signoff extract -D simulated= signoff/dtcore.toml dtcore
	@test -f $(EXTRACTED) || (echo "no $(EXTRACTED)"; exit 1)
	tclsh scripts/simnet.tcl $(EXTRACTED) $(SIMULATED)

# rewrites the committed wire-load table from the extraction
loads: lvs
	tclsh scripts/loads.tcl table

# layout picture for the documents
plot: $(LAYOUT)
	$(PYTHON_EXE) layout/plot.py $(LAYOUT) doc/dtcore_layout.png

pex: lvs
	tclsh scripts/sim.tcl --core extracted tb/core.sp $(CORNER) "$(VDD)" "$(TEMP)" "$(VDDH)"

# ----------------------------------------------------------------------------
# Simulation and tests
# ----------------------------------------------------------------------------

sim:
	@tclsh scripts/sim.tcl --check $(CORNER) "$(VDD)" "$(TEMP)" "$(VDDH)"
	$(MAKE) all
	tclsh scripts/sim.tcl tb/$(BENCH).sp $(CORNER) "$(VDD)" "$(TEMP)" "$(VDDH)"

test:
	tclsh tests/run.tcl

signoff: all
	signoff run signoff/outcal.toml

# ----------------------------------------------------------------------------
# Runs outside CI, results in results/
# ----------------------------------------------------------------------------

SEEDS       ?= 30
JOBS        ?= 6

mc: all lvs
	tclsh scripts/batch.tcl mc $(SEEDS) $(JOBS) extracted

crossings: all lvs
	tclsh scripts/batch.tcl crossings $(JOBS) extracted

# The model's parameters at every corner, from block runs on the extracted
# core, into results/model/; then yield, clock duty and drift from the model,
# with the supply drift checked on transistors at tt.
model: all lvs
	tclsh model/sweep.tcl corners $(JOBS)

sweep: all lvs
	tclsh model/sweep.tcl sweep $(JOBS)
	tclsh model/sweep.tcl check $(JOBS)

# Dead-time jitter estimate from .noise of the comparator, the reference
# divider, the ramp node and the ramp current at the four corners, into
# results/noise.md
noise: all
	tclsh scripts/noise.tcl

# ----------------------------------------------------------------------------
# Calibration logic
# ----------------------------------------------------------------------------

logic:
	bash tb/logic/run.sh build/logic

flow:
	bash flow/run.sh build/flow

# ----------------------------------------------------------------------------
# Datasheet plots
# ----------------------------------------------------------------------------

# The ramp and edge plots run their own benches on the extracted core, three
# at a time. The dead-time plot reads the values of the last sign-off run.
VALUES      ?= build/signoff/outcal/spec/values.csv
PLOTS       ?=

plots: all lvs
	tclsh scripts/plots.tcl --values $(VALUES) $(PLOTS)

clean:
	rm -rf build
