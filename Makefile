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
COSIM       := build/cosim/cal_sar_cosim.so
RTL         := rtl/cal_sar.sv rtl/cal_sar_cosim.v

.PHONY: all netlist cosim sim test signoff mc layout lvs pex model sweep clean

all: netlist cosim

# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------

netlist: $(NETLISTS)

# xschem exits 0 on a missing symbol, so the netlist is searched for one
build/netlist/%.spice: design/%.sch $(SCHEMATICS) $(SYMBOLS) scripts/xschemrc
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile scripts/xschemrc -o $(CURDIR)/build/netlist --netlist_filename $*.spice $<
	@if grep -q "IS MISSING" $@; then grep "IS MISSING" $@; rm -f $@; exit 1; fi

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

mc layout lvs pex model sweep:
	@echo "make $@: not built yet, see signoff/pending" >&2
	@exit 1

clean:
	rm -rf build
