# Stilra
PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= /opt/eda/bin/python3
PYTHON := PYTHONPATH=$(CURDIR)/pcells:$(CURDIR) PDK_ROOT=$(PDK_ROOT) $(PYTHON_EXE)
export PDK_ROOT

CELLS := stl_tap stl_lsup_x1
CORNERS := typ_1p20V_25C slow_1p08V_125C slow_1p08V_m40C fast_1p32V_m40C
GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(foreach cell,$(CELLS),cells/$(cell)/$(cell).lef)
NETLISTS := $(CELLS:%=build/extracted/%.spice)
LIBS := $(CORNERS:%=lib/stl_%.lib)
VERILOG := $(foreach cell,$(CELLS),cells/$(cell)/$(cell).v)
DRAWING := $(wildcard pcells/stilra/*.py) $(wildcard tech/*.py) cells/stl_functions.toml
CHAR := $(wildcard char/*.py) cells/stl_functions.toml signoff/stl_cells.limits.toml signoff/stl_cells.toml
REBUILT := build/rebuilt

.PHONY: all gds lef site extract lib verilog datasheets check static-check pytest rebuilt signoff test clean

all: gds lef site lib verilog datasheets

gds: $(GDS)

lef: $(LEF)

define cell_rules
build/gds/$(1).gds: $$(DRAWING) cells/$(1)/$(1).cdl
	$$(PYTHON) -m stilra.gds $(1) --out build/gds

cells/$(1)/$(1).lef: build/gds/$(1).gds
	$$(PYTHON) -m stilra.lef $(1) --gds build/gds

build/extracted/$(1).spice: build/gds/$(1).gds cells/$(1)/$(1).cdl
	signoff extract signoff/stl_cells.toml $(1)
endef
$(foreach cell,$(CELLS),$(eval $(call cell_rules,$(cell))))

site: lef/stl_site.lef

lef/stl_site.lef: tech/stl_row.py tech/stl_rules.py
	$(PYTHON) tech/stl_row.py $@

extract: $(NETLISTS)

lib: $(LIBS)

$(LIBS) &: $(NETLISTS) $(LEF) $(CHAR)
	$(PYTHON) -m char lib --out lib

verilog: $(VERILOG)

$(VERILOG) &: lib/stl_typ_1p20V_25C.lib $(CHAR)
	$(PYTHON) -m char verilog

datasheets: $(LIBS) $(LEF)
	$(PYTHON) -m char datasheets

check: $(GDS)
	$(PYTHON) tech/stl_checks.py $(GDS)

# Compare the static-current bench with a DC operating point of the extracted netlist
static-check: build/extracted/stl_lsup_x1.spice
	$(PYTHON) study/benches/static_check.py build/extracted/stl_lsup_x1.spice

pytest:
	$(PYTHON) -m pytest -q tests

# Build every committed view again under build/rebuilt, for signoff's rebuilt check
rebuilt: $(GDS) $(NETLISTS)
	$(PYTHON) tech/stl_row.py $(REBUILT)/lef/stl_site.lef
	$(PYTHON) -m stilra.lef $(CELLS) --gds build/gds --out $(REBUILT)/cells/{cell}
	$(PYTHON) -m char lib --out $(REBUILT)/lib
	$(PYTHON) -m char verilog --typical $(REBUILT)/lib/stl_typ_1p20V_25C.lib --out $(REBUILT)/cells/{cell}
	$(PYTHON) -m char datasheets --libs lib --out $(REBUILT)/doc/datasheets

signoff:
	signoff run signoff/stl_cells.toml

test: pytest
	rm -rf build
	$(MAKE) gds check rebuilt static-check
	@status=0; signoff run signoff/stl_cells.toml || status=$$?; \
	echo "Open items (signoff/pending):"; grep -v '^#' signoff/pending | grep . ; \
	exit $$status

clean:
	rm -rf build
