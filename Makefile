# PADL cell library

CELLS := padl_bufinv_1 padl_xor2_1
CORNERS := typ_1p20V_25C slow_1p08V_125C
SPLITTERS := padl_bufinv_1
KIT_CHECK := sg13g2_inv_1
JOBS ?= 2
PYTHON := build/venv/bin/python
SIGNOFF := signoff
STAGE := python3 tools/stage.py
export PDK := ihp-sg13g2
export PYTHONPATH := $(CURDIR)

function = $(word 2,$(subst _, ,$(1)))
drive = $(lastword $(subst _, ,$(1)))
SOURCES := $(wildcard tech/*.py layout/*.py)
CHAR := $(wildcard char/*.py)
LIBS := $(CORNERS:%=build/lib/padl_%.lib)
SKEW := $(foreach c,$(SPLITTERS),build/cells/$(call function,$(c))/skew.md)

.PHONY: all cell extract char views test kitcheck runs venv clean
.SECONDEXPANSION:
.DELETE_ON_ERROR:

all: build/lef/padl.lef $(LIBS) $(SKEW)

venv: build/venv/.installed

build/venv/.installed: requirements.txt
	python3 -m venv build/venv
	build/venv/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

build/gds/%.gds: cells/$$(call function,$$*)/layout.py $(SOURCES) build/venv/.installed
	$(PYTHON) $< --drive $(call drive,$*) -o $@

build/lef/padl.lef: $(CELLS:%=build/gds/%.gds) $(wildcard cells/*/*.cdl) layout/lef.py
	$(PYTHON) layout/lef.py -o $@ $(foreach c,$(CELLS),--cdl cells/$(call function,$(c))/$(c).cdl) $(CELLS:%=build/gds/%.gds)

# netlists that signoff simulates, for PADL and kit cells alike
extract: $(CELLS:%=build/extracted/%.spice)

build/extracted/padl_%.spice: build/gds/padl_%.gds cells/$$(call function,padl_$$*)/padl_$$*.cdl
	$(SIGNOFF) extract signoff/padl.toml padl_$*

build/extracted/sg13g2_%.spice:
	$(SIGNOFF) extract signoff/padl.toml sg13g2_$*

# characterisation at both corners, one JSON a cell
char: $(CELLS:%=build/char/%.json)

build/char/%.json: build/extracted/%.spice cells/$$(call function,$$*)/cell.toml build/lef/padl.lef signoff/padl.toml benches/limits.sp $(CHAR)
	$(PYTHON) -m char $* -o $@ --jobs $(JOBS)

build/lib/padl_%.lib: $(CELLS:%=build/char/%.json) char/liberty.py
	$(PYTHON) -m char.liberty --corner $* -o $@ $(CELLS:%=build/char/%.json)

build/cells/%/skew.md: build/char/padl_%_1.json char/report.py
	$(PYTHON) -m char.report skew $< -o $@

# one cell and the library views, for a fault that patches one cell
cell: build/venv/.installed
	@test -n "$(CELL)" || { echo "make cell: give CELL=name"; exit 2; }
	$(PYTHON) cells/$(call function,$(CELL))/layout.py --drive $(call drive,$(CELL)) -o build/gds/$(CELL).gds
	$(MAKE) build/lef/padl.lef build/extracted/$(CELL).spice

views: all
	cp build/lef/padl.lef lef/padl.lef
	cp $(LIBS) lib/
	$(foreach c,$(SPLITTERS),cp build/cells/$(call function,$(c))/skew.md cells/$(call function,$(c))/skew.md;)
	$(PYTHON) -m char.specify --liberty lib/padl_typ_1p20V_25C.lib $(foreach c,$(CELLS),cells/$(call function,$(c))/$(c).v)

kitcheck: build/venv/.installed $(KIT_CHECK:%=build/extracted/%.spice)
	$(foreach c,$(KIT_CHECK),$(PYTHON) -m char.kitcompare $(c) --jobs $(JOBS) &&) true

runs: $(CELLS:%=build/char/%.json)
	$(PYTHON) -m char.report runs $^

test: all
	$(STAGE) tests $(PYTHON) -m pytest -q tests
	$(STAGE) kitcheck $(MAKE) --no-print-directory kitcheck
	$(STAGE) signoff $(SIGNOFF) run signoff/padl.toml

clean:
	rm -rf build/gds build/lef build/lib build/char build/cells build/signoff build/extracted
