#-------------------------------------------------------------------------------
# Makefile  Build, bench and test targets of the tile clock generator
#-------------------------------------------------------------------------------
PYTHON  ?= python3
CONFIG  := signoff/pll.toml
CROSSINGS := crossings/crossings.toml
WHOLE   := whole/loop.toml
HOP     := whole/hop.toml
DRIFT   := whole/drift.toml
CORE    := signoff/dco_core.toml
CORNER  ?= tt
DRIFT_AT ?=
BENCHES := dco dac vdco supply prescaler tdc postdiv model settle

.PHONY: setup all tables cosim layout layout-parts layout-plot benches $(BENCHES) loop loop-long settle-lag hop hop-loop drift drift-bands core crossings test signoff check clean

all: cosim tables

setup:
	bash scripts/setup.sh

#-------------------------------------------------------------------------------
# sizing tables
#-------------------------------------------------------------------------------
TABLES := build/tables/summary.txt

tables: $(TABLES)

$(TABLES): $(wildcard sizing/*.py)
	$(PYTHON) -m sizing.gmid
	$(PYTHON) -m sizing.delay

#-------------------------------------------------------------------------------
# benches, one corner at a time
#-------------------------------------------------------------------------------
benches: $(BENCHES)

$(BENCHES) loop: setup
	$(MAKE) all
	signoff sim $(CONFIG) $@ --corner $(CORNER) --samples 0

# The whole transistor loop from a 1 ns phase step through 75 cycles after it,
# outside CI, with its own time limit.
loop-long: setup
	$(MAKE) all
	LOOP_RUN=whole signoff sim $(WHOLE) loop --corner $(CORNER) --samples 0

# The settling run from a divided edge 1 ns late, outside CI.
settle-lag: setup
	$(MAKE) all
	SETTLE_FROM=lag signoff sim $(CONFIG) settle --corner $(CORNER) --samples 0

# The DCO's response to a hop's code change over 2.2 us each way, outside CI;
# the model bench reads the same deck over 1.1 us in CI.
hop: setup
	$(MAKE) all
	signoff sim $(HOP) hop --corner $(CORNER) --samples 0

# The DCO at the 600 MHz preset of the corner, held, over the temperature
# range, outside CI; tb/cocotb/make_cases.py turns the three corners' drift.csv
# into the logic bench's tests/cases/logic_drift.json.
drift: setup
	$(MAKE) all layout
	signoff sim $(DRIFT) drift --corner $(CORNER) --samples 0

# Bands of the DCO at mid code at one temperature, DRIFT_AT (C), outside CI;
# make_cases.py takes each band's change from the runs at two temperatures.
# Runs at other temperatures or corners need a run folder each.
drift-bands: setup
	$(MAKE) all layout
	DRIFT_AT=$(DRIFT_AT) signoff sim $(DRIFT) drift_bands --corner $(CORNER) --samples 0

# The drawn DCO core's prescaler at both temperatures of its row
core: setup
	$(MAKE) all layout
	signoff sim $(CORE) core --corner $(CORNER)

# A hop from N = 12 to 15 in the whole transistor loop, started in lock,
# outside CI.
hop-loop: setup
	$(MAKE) all
	signoff sim $(WHOLE) hop --corner $(CORNER) --samples 0

# Every block bench at the crossing corners, outside CI.
crossings: setup
	$(MAKE) all
	signoff run $(CROSSINGS)

#-------------------------------------------------------------------------------
# tests and sign-off
#-------------------------------------------------------------------------------
test:
	$(PYTHON) -m pytest -q tests

signoff: all layout
	signoff run $(CONFIG)
	signoff run $(CORE)

check: setup
	$(MAKE) all
	$(MAKE) test
	$(MAKE) signoff

clean:
	rm -rf build

#-------------------------------------------------------------------------------
# layout of the DCO core
#-------------------------------------------------------------------------------
LAYOUT      := build/gds/dco_core.gds
EXTRACTED   := build/extracted/dco_core.merged.spice

layout: $(LAYOUT) $(EXTRACTED)

$(LAYOUT): layout/dco_core.py
	$(PYTHON) layout/dco_core.py

# Magic's netlist with its parallel fingers merged, which the benches simulate
$(EXTRACTED): $(LAYOUT) circuits/dco_core.sp $(wildcard circuits/parts/*.sp) layout/fingers.py
	signoff extract layout/extract.toml dco_core
	$(PYTHON) layout/fingers.py build/extracted/dco_core.spice $@

# DRC and LVS of each part alone, outside CI
layout-parts: layout
	signoff run layout/parts.toml --only drc,lvs -j 2

# KLayout's Python module draws the plot, outside CI.
layout-plot: $(LAYOUT)
	$(PYTHON_EXE) layout/plot.py

#-------------------------------------------------------------------------------
# pll_ctrl for ngspice's d_cosim
#-------------------------------------------------------------------------------
COSIM     := build/cosim/pll_ctrl_cosim.so
HOP_COSIM := build/cosim_hop/pll_ctrl_hop.vvp

cosim: $(COSIM) $(HOP_COSIM)

$(COSIM): rtl/pll_ctrl.sv tb/cosim/pll_ctrl_cosim.v
	rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen -- --top-module pll_ctrl_cosim -Wno-fatal \
	  $(CURDIR)/rtl/pll_ctrl.sv $(CURDIR)/tb/cosim/pll_ctrl_cosim.v > vlnggen.log 2>&1
	test -f $(COSIM)

# Icarus build with the stored-table load, for the hop run
$(HOP_COSIM): rtl/pll_ctrl.sv tb/cosim/pll_ctrl_cosim.v tb/cosim/pll_ctrl_hop_cosim.v
	rm -rf build/cosim_hop && mkdir -p build/cosim_hop
	iverilog -g2012 -s pll_ctrl_hop_cosim -o $(HOP_COSIM) rtl/pll_ctrl.sv tb/cosim/pll_ctrl_cosim.v \
	  tb/cosim/pll_ctrl_hop_cosim.v \
	  > build/cosim_hop/iverilog.log 2>&1
	test -f $(HOP_COSIM)
