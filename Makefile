# Stilra
PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= /opt/eda/bin/python3
PYTHON := PYTHONPATH=$(CURDIR)/pcells:$(CURDIR) PDK_ROOT=$(PDK_ROOT) $(PYTHON_EXE)
export PDK_ROOT

# Count the cores this process may use. nproc also obeys OMP_NUM_THREADS and OMP_THREAD_LIMIT, so both are
# cleared for the count.
JOBS ?= $(shell env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc)

CELLS := stl_tap stl_lsup_x1 stl_lslat_x1 stl_rfbit_x1 stl_buf_x8
TAPS := stl_tap
CORNERS := typ_1p20V_25C slow_1p08V_125C slow_1p08V_m40C fast_1p32V_m40C
GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(foreach cell,$(CELLS),cells/$(cell)/$(cell).lef)
NETLISTS := $(CELLS:%=build/extracted/%.spice)
LIBS := $(CORNERS:%=lib/stl_%.lib)
VERILOG := $(foreach cell,$(CELLS),cells/$(cell)/$(cell).v)
DATASHEETS := $(patsubst %,doc/datasheets/%.rst,$(filter-out $(TAPS),$(CELLS)))
DRAWING := $(wildcard pcells/stilra/*.py) $(wildcard tech/*.py) cells/stl_functions.toml
CHAR := $(wildcard char/*.py) cells/stl_functions.toml signoff/stl_cells.limits.toml signoff/stl_cells.toml
TAP_DISTANCE := tech/stl_taps.py tech/stl_row.py tech/stl_rules.py
REBUILT := build/rebuilt

# Platform on stl_site and the route test block, placed and routed by the flow in $(FLOW_HOME)
FLOW_HOME ?= /opt/orfs/flow
PLATFORM_SOURCES := $(wildcard platform/*) lef/stl_site.lef $(TAP_DISTANCE)
DONT_USE := stl_lsup_x1 stl_buf_x8
ROUTETEST := build/routetest
ROUTETEST_RESULTS := $(ROUTETEST)/results/stilra/stl_routetest/base
FLOW_ARGS = -f $(FLOW_HOME)/Makefile FLOW_HOME=$(FLOW_HOME) WORK_HOME=$(CURDIR)/$(ROUTETEST) \
	DESIGN_CONFIG=$(CURDIR)/block/routetest/config.mk STILRA_ROOT=$(CURDIR) NUM_CORES=$(JOBS)

# Study benches of stl_lsup_x1 and the kit buffer; CI runs them in steps of 100 fF within signoff run
STUDY_LOADED := study_lsup study_buf
STUDY_OTHERS := lsup_static study_buf_static study_drive lowest_lsup lowest_buf lowest_lslat
STUDY_TABLES := build/signoff/study/spec/values.csv build/signoff/study_others/spec/values.csv
STUDY_LOADS := $(shell seq -s, -f %gf 50 50 950)
STUDY := $(wildcard study/*.py) $(wildcard study/benches/*) study/reference/stl_lsup_paper.cdl

.PHONY: all gds lef site extract lib verilog datasheets platform routetest check static-check bl-check pytest rebuilt \
	signoff study \
	study-mismatch test clean

all: gds lef site lib verilog datasheets routetest

gds: $(GDS)

lef: $(LEF)

define cell_rules
build/gds/$(1).gds: $$(DRAWING) cells/$(1)/$(1).cdl
	@echo "gds $(1)"
	@$$(PYTHON) -m stilra.gds $(1) --out build/gds

cells/$(1)/$(1).lef: build/gds/$(1).gds
	@echo "lef $(1)"
	@$$(PYTHON) -m stilra.lef $(1) --gds build/gds

build/extracted/$(1).spice: build/gds/$(1).gds cells/$(1)/$(1).cdl
	@echo "extract $(1)"
	@signoff extract signoff/stl_cells.toml $(1)
endef
$(foreach cell,$(CELLS),$(eval $(call cell_rules,$(cell))))

site: lef/stl_site.lef

lef/stl_site.lef: tech/stl_row.py tech/stl_rules.py
	@echo "site lef"
	@$(PYTHON) tech/stl_row.py $@

extract: $(NETLISTS)

lib: $(LIBS)

$(LIBS) &: $(NETLISTS) $(LEF) $(CHAR)
	@echo "lib $(words $(CORNERS)) corners"
	@$(PYTHON) -m char lib --out lib --jobs $(JOBS)

verilog: $(VERILOG)

$(VERILOG) &: lib/stl_typ_1p20V_25C.lib $(CHAR)
	@echo "verilog $(words $(CELLS)) cells"
	@$(PYTHON) -m char verilog

datasheets: $(DATASHEETS)

# Write one datasheet a cell, from every Liberty corner and the cell's LEF
define sheet_rules
doc/datasheets/$(1).rst: $$(LIBS) cells/$(1)/$(1).lef $$(CHAR) $$(TAP_DISTANCE)
	@echo "datasheet $(1)"
	@$$(PYTHON) -m char datasheets --cells $(1)
endef
$(foreach cell,$(filter-out $(TAPS),$(CELLS)),$(eval $(call sheet_rules,$(cell))))

platform: build/platform/config.mk

# The platform reads the committed LEF and Liberty as they stand, so that make test never writes them again
build/platform/config.mk: $(PLATFORM_SOURCES) $(GDS)
	@echo "platform on stl_site"
	@$(PYTHON) platform/make_platform.py $(CELLS) --out build/platform --gds build/gds --lib lib \
		--pdk-root $(PDK_ROOT) --flow-platform $(FLOW_HOME)/platforms/ihp-sg13g2 --dont-use $(DONT_USE)

# Read the structural netlist through Yosys, then floorplan, place and route it in build/routetest
$(ROUTETEST)/stl_routetest.v: block/routetest/stl_routetest.sv block/routetest/synth.ys build/platform/config.mk
	@echo "synth stl_routetest"
	@mkdir -p $(ROUTETEST)
	@yosys -q -l $(ROUTETEST)/synth.log -s block/routetest/synth.ys

routetest: $(ROUTETEST)/stl_routetest.gds

$(ROUTETEST)/stl_routetest.gds: $(ROUTETEST)/stl_routetest.v $(wildcard block/routetest/*)
	@echo "route stl_routetest on $(JOBS) cores"
	@rm -rf $(ROUTETEST)/results $(ROUTETEST)/logs $(ROUTETEST)/objects $(ROUTETEST)/reports
	@touch $(ROUTETEST)/flow.stamp
	@start=$$(date +%s); \
	$(MAKE) --no-print-directory $(FLOW_ARGS) > $(ROUTETEST)/flow.log 2>&1 || { tail -40 $(ROUTETEST)/flow.log; exit 1; }; \
	echo "flow took $$(( $$(date +%s) - start )) s"
	@written=$$(find $(FLOW_HOME) -newer $(ROUTETEST)/flow.stamp -print -quit) && [ -z "$$written" ] || \
		{ echo "the flow wrote under FLOW_HOME: $$written"; exit 1; }
	@logs=$(ROUTETEST)/logs/stilra/stl_routetest/base; \
	grep -h "TAP-000[45]" $$logs/2_3_floorplan_tapcell.log && grep -h "DPL-0001" $$logs/5_3_fillcell.log && \
	last=$$(grep -h "DRT-0199" $$logs/5_2_route.log | tail -1) && [ -n "$$last" ] && echo "$$last"
	@cp $(ROUTETEST_RESULTS)/6_final.odb $(ROUTETEST)/stl_routetest.odb
	@cp $(ROUTETEST_RESULTS)/6_final.gds $@

check: $(GDS)
	@echo "check $(words $(GDS)) cells against the row"
	@$(PYTHON) tech/stl_checks.py $(GDS)

# Compare the static-current benches with DC operating points of the extracted netlists, the latch's capture
# delay with two plain writes, and its hold at VIN 1.0 V with a second search
static-check: build/extracted/stl_lsup_x1.spice build/extracted/stl_lslat_x1.spice
	@echo "static-check stl_lsup_x1"
	@$(PYTHON) study/benches/static_check.py build/extracted/stl_lsup_x1.spice
	@echo "static-check stl_lslat_x1"
	@$(PYTHON) study/benches/static_check.py build/extracted/stl_lslat_x1.spice --cell stl_lslat_x1
	@echo "hold-check stl_lslat_x1"
	@$(PYTHON) study/benches/static_check.py build/extracted/stl_lslat_x1.spice --corner slow_1p08V_m40C \
		--hold lib/stl_slow_1p08V_m40C.lib

# Hold the Liberty's BL capacitance, committed and measured again, to a bench with the driver off
bl-check: build/extracted/stl_rfbit_x1.spice
	@echo "bl-check stl_rfbit_x1"
	@$(PYTHON) -m char capacitance --libs lib --out build/bl_check/lib --jobs $(JOBS)
	@$(PYTHON) study/benches/bl_check.py build/extracted/stl_rfbit_x1.spice \
		$(foreach corner,$(CORNERS),--lib lib/stl_$(corner).lib --lib build/bl_check/lib/stl_$(corner).lib)

pytest:
	@echo "pytest tests"
	@$(PYTHON) -m pytest -q tests

# Build every committed view again under build/rebuilt, for signoff's rebuilt check
rebuilt: $(GDS) $(NETLISTS)
	@echo "rebuilt site lef"
	@$(PYTHON) tech/stl_row.py $(REBUILT)/lef/stl_site.lef
	@echo "rebuilt lef $(words $(CELLS)) cells"
	@$(PYTHON) -m stilra.lef $(CELLS) --gds build/gds --out $(REBUILT)/cells/{cell}
	@echo "rebuilt lib $(words $(CORNERS)) corners"
	@$(PYTHON) -m char lib --out $(REBUILT)/lib --jobs $(JOBS)
	@echo "rebuilt verilog $(words $(CELLS)) cells"
	@$(PYTHON) -m char verilog --typical $(REBUILT)/lib/stl_typ_1p20V_25C.lib --out $(REBUILT)/cells/{cell}
	@echo "rebuilt datasheets"
	@$(PYTHON) -m char datasheets --libs lib --out $(REBUILT)/doc/datasheets

# The full study: loads in steps of 50 fF, the paper's form beside the cell, the checks, plots and misses
study: $(NETLISTS) $(LIBS) $(STUDY)
	@echo "study benches, loads in steps of 50 fF"
	@signoff sim signoff/stl_cells.toml $(STUDY_LOADED) --at cload=$(STUDY_LOADS) -j $(JOBS) --out build/signoff/study
	@echo "study benches without a load"
	@signoff sim signoff/stl_cells.toml $(STUDY_OTHERS) -j $(JOBS) --out build/signoff/study_others
	@echo "study paper form"
	@$(PYTHON) study/paper.py --step 50 --jobs $(JOBS) --out build/study/paper_values.csv
	@echo "study checks"
	@$(PYTHON) study/checks.py $(STUDY_TABLES)
	@echo "study plots"
	@$(PYTHON) study/plots.py $(STUDY_TABLES) build/study/paper_values.csv
	@echo "study report"
	@$(PYTHON) study/report.py $(STUDY_TABLES) build/study/paper_values.csv > build/study/report.txt
	@cat build/study/report.txt

# Thirty mismatch samples a load of stl_lsup_x1's energy-delay product; reported, not gated, not in CI
study-mismatch: $(NETLISTS) $(STUDY)
	@echo "study mismatch, 30 samples a load"
	@signoff sim signoff/stl_study.toml study_lsup --samples 30 -j $(JOBS) --out build/signoff/study_mismatch
	@$(PYTHON) study/plots.py build/signoff/study_mismatch/spec/values.csv
	@$(PYTHON) study/report.py build/signoff/study_mismatch/spec/values.csv > build/study/mismatch.txt
	@cat build/study/mismatch.txt

signoff:
	@echo "signoff stl_cells"
	@signoff run signoff/stl_cells.toml

test: pytest
	@echo "clean build"
	@rm -rf build
	@$(MAKE) --no-print-directory gds check rebuilt static-check bl-check routetest
	@echo "signoff stl_cells"
	@status=0; signoff run signoff/stl_cells.toml || status=$$?; \
	echo "study paper form"; $(PYTHON) study/paper.py --jobs $(JOBS) || status=1; \
	echo "study checks"; $(PYTHON) study/checks.py build/signoff/stl_cells/spec/values.csv || status=1; \
	echo "study report"; $(PYTHON) study/report.py build/signoff/stl_cells/spec/values.csv \
		build/study/paper_values.csv || status=1; \
	echo "Open items (signoff/pending):"; grep -v '^#' signoff/pending | grep . ; \
	exit $$status

clean:
	@echo "clean build"
	@rm -rf build
