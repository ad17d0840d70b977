# PADL cell library

CELLS := padl_bufinv_1
PYTHON := build/venv/bin/python
SIGNOFF := signoff
STAGE := python3 tools/stage.py
export PDK := ihp-sg13g2
export PYTHONPATH := $(CURDIR)

function = $(word 2,$(subst _, ,$(1)))
drive = $(lastword $(subst _, ,$(1)))
SOURCES := $(wildcard tech/*.py layout/*.py)

.PHONY: all cell views test venv clean
.SECONDEXPANSION:

all: build/lef/padl.lef

venv: build/venv/.installed

build/venv/.installed: requirements.txt
	python3 -m venv build/venv
	build/venv/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

build/gds/%.gds: cells/$$(call function,$$*)/layout.py $(SOURCES) build/venv/.installed
	$(PYTHON) $< --drive $(call drive,$*) -o $@

build/lef/padl.lef: $(CELLS:%=build/gds/%.gds) $(wildcard cells/*/*.cdl) layout/lef.py
	$(PYTHON) layout/lef.py -o $@ $(foreach c,$(CELLS),--cdl cells/$(call function,$(c))/$(c).cdl) $(CELLS:%=build/gds/%.gds)

# one cell and the library LEF, for a fault that patches one cell
cell: build/venv/.installed
	@test -n "$(CELL)" || { echo "make cell: give CELL=name"; exit 2; }
	$(PYTHON) cells/$(call function,$(CELL))/layout.py --drive $(call drive,$(CELL)) -o build/gds/$(CELL).gds
	$(MAKE) build/lef/padl.lef

views: all
	cp build/lef/padl.lef lef/padl.lef

test: all
	$(STAGE) tests $(PYTHON) -m pytest -q tests
	$(STAGE) signoff $(SIGNOFF) run signoff/padl.toml

clean:
	rm -rf build/gds build/lef build/signoff build/extracted
