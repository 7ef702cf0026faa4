# Stilra
PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= /opt/eda/bin/python3
PYTHON := PYTHONPATH=$(CURDIR)/pcells:$(CURDIR) PDK_ROOT=$(PDK_ROOT) $(PYTHON_EXE)
export PDK_ROOT

CELLS := stl_tap
GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(foreach cell,$(CELLS),cells/$(cell)/$(cell).lef)
DRAWING := $(wildcard pcells/stilra/*.py) $(wildcard tech/*.py) cells/stl_functions.toml

.PHONY: all gds lef site check pytest signoff test clean

all: gds lef site

gds: $(GDS)

lef: $(LEF)

define cell_rules
build/gds/$(1).gds: $$(DRAWING) cells/$(1)/$(1).cdl
	$$(PYTHON) -m stilra.gds $(1) --out build/gds

cells/$(1)/$(1).lef: build/gds/$(1).gds
	$$(PYTHON) -m stilra.lef $(1) --gds build/gds
endef
$(foreach cell,$(CELLS),$(eval $(call cell_rules,$(cell))))

site: lef/stl_site.lef

lef/stl_site.lef: tech/stl_row.py tech/stl_rules.py
	$(PYTHON) tech/stl_row.py $@

check: $(GDS)
	$(PYTHON) tech/stl_checks.py $(GDS)

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run signoff/stl_cells.toml

test: pytest
	rm -rf build/gds
	$(MAKE) all
	$(MAKE) check
	@status=0; signoff run signoff/stl_cells.toml || status=$$?; \
	echo "Open items (signoff/pending):"; grep -v '^#' signoff/pending | grep . ; \
	exit $$status

clean:
	rm -rf build
