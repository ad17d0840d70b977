# PADL cell library

CELLS := padl_bufinv_1 padl_bufinv_4 padl_xor2_1 padl_fa_1 padl_ccs_1
CORNERS := typ_1p20V_25C slow_1p08V_125C
SPLITTERS := padl_bufinv_1 padl_bufinv_4
KIT_CHECK := sg13g2_inv_1 sg13g2_xor2_1
BLOCKS := padl_showcase
JOBS ?= 2
NUM_CORES ?= 2
PYTHON := build/venv/bin/python
SIGNOFF := signoff
STAGE := python3 tools/stage.py
export PDK := ihp-sg13g2
export PYTHONPATH := $(CURDIR)

function = $(word 2,$(subst _, ,$(1)))
drive = $(lastword $(subst _, ,$(1)))
skew_results = $(patsubst %,build/char/%.json,$(filter padl_$(1)_%,$(SPLITTERS)))
SOURCES := $(wildcard tech/*.py layout/*.py)
CHAR := $(wildcard char/*.py)
LIBS := $(CORNERS:%=build/lib/padl_%.lib)
SPLIT_FUNCTIONS := $(sort $(foreach c,$(SPLITTERS),$(call function,$(c))))
SKEW := $(SPLIT_FUNCTIONS:%=build/cells/%/skew.md)
PLATFORM_LIB := $(FLOW_HOME)/platforms/ihp-sg13g2/lib
LIBS_typ := $(PLATFORM_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib build/lib/padl_typ_1p20V_25C.lib
LIBS_slow := $(PLATFORM_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib build/lib/padl_slow_1p08V_125C.lib
RESULTS = build/$(1)/results/ihp-sg13g2/$(1)/base

.PHONY: all library cell extract char views block test kitcheck stepcheck runs venv clean
.SECONDEXPANSION:
.DELETE_ON_ERROR:

all: library block

library: build/lef/padl.lef $(LIBS) $(SKEW)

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

# kit cells of the kit comparison, characterised alone for the step check
build/char/sg13g2_%.json: build/extracted/sg13g2_%.spice $(CHAR)
	$(PYTHON) -m char sg13g2_$* -o $@ --jobs $(JOBS)

# every table entry against a characterisation at the fine reference step, which takes
# about 23 times the CPU time of the library, so CI runs two points of it in the tests only
stepcheck: $(CELLS:%=build/stepcheck/%.json) $(KIT_CHECK:%=build/stepcheck/%.json)
	status=0; for c in $(CELLS) $(KIT_CHECK); do \
		$(PYTHON) -m char.stepcheck build/char/$$c.json build/stepcheck/$$c.json || status=1; done; exit $$status

build/stepcheck/%.json: build/char/%.json
	$(PYTHON) -m char $* --fine-from $< --folder build/stepcheck/$* -o $@ --jobs $(JOBS)

build/lib/padl_%.lib: $(CELLS:%=build/char/%.json) char/liberty.py
	$(PYTHON) -m char.liberty --corner $* -o $@ $(CELLS:%=build/char/%.json)

# one skew report for every drive of a splitter function
build/cells/%/skew.md: $$(call skew_results,$$*) char/report.py
	$(PYTHON) -m char.report skew $(filter %.json,$^) -o $@

# blocks through ORFS, each in its own folder; the flow's own make must not
# inherit this one's flags and variables
block: $(BLOCKS:%=build/%/checked)

build/%/flow.done: rtl/%.v flow/%/config.mk flow/%/constraint.sdc flow/padl.mk flow/padl_dont_touch.tcl \
		build/lef/padl.lef $(LIBS) $(CELLS:%=build/gds/%.gds)
	rm -rf build/$* && mkdir -p build/$*
	@echo "ORFS: $* in build/$*, NUM_CORES=$(NUM_CORES), output in build/$*/flow.txt"
	(cd build/$* && env -u MAKEFLAGS -u MAKELEVEL -u MFLAGS make -f $(FLOW_HOME)/Makefile \
		DESIGN_CONFIG=$(CURDIR)/flow/$*/config.mk NUM_CORES=$(NUM_CORES) > flow.txt 2>&1) \
		|| { tail -n 40 build/$*/flow.txt; exit 1; }
	touch $@

.SECONDARY: $(BLOCKS:%=build/%/flow.done)

# report at both corners, then the pair and function checks on the final netlist
build/%/checked: build/%/flow.done flow/report.tcl flow/blockreport.py flow/paircheck.py flow/fanout.toml flow/pinaccess.py \
		flow/function.py flow/%/testbench.v $(wildcard cells/*/padl_*.v) $(wildcard cells/*/cell.toml)
	$(foreach corner,typ slow,REPORT_ODB=$(call RESULTS,$*)/6_final.odb REPORT_SDC=$(call RESULTS,$*)/6_final.sdc \
		REPORT_SPEF=$(call RESULTS,$*)/6_final.spef REPORT_LIBS="$(LIBS_$(corner))" REPORT_CORNER=$(corner) \
		REPORT_OUT=build/$*/report_$(corner).txt openroad -exit -no_init -no_splash flow/report.tcl \
		> build/$*/report_$(corner).out 2>&1 || { tail -n 20 build/$*/report_$(corner).out; exit 1; };)
	$(PYTHON) flow/blockreport.py build/$*/report_typ.txt build/$*/report_slow.txt --skew-corner slow \
		--block $* -o build/$*/report.md
	$(PYTHON) flow/paircheck.py $(call RESULTS,$*)/6_final.v --liberty build/lib/padl_typ_1p20V_25C.lib \
		--kit-liberty $(PLATFORM_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib --fanout flow/fanout.toml
	$(PYTHON) flow/function.py $(call RESULTS,$*)/6_final.v --testbench flow/$*/testbench.v \
		--top $*_testbench -o build/$*/function
	$(PYTHON) flow/pinaccess.py $(call RESULTS,$*)/6_final.def --lef build/lef/padl.lef --cell padl_xor2_1 \
		--pins A A_N --figures
	touch $@

# one cell and the library views, for a fault that patches one cell
cell: build/venv/.installed
	@test -n "$(CELL)" || { echo "make cell: give CELL=name"; exit 2; }
	$(PYTHON) cells/$(call function,$(CELL))/layout.py --drive $(call drive,$(CELL)) -o build/gds/$(CELL).gds
	$(MAKE) build/lef/padl.lef build/extracted/$(CELL).spice

views: all
	cp build/lef/padl.lef lef/padl.lef
	cp $(LIBS) lib/
	$(foreach f,$(SPLIT_FUNCTIONS),cp build/cells/$(f)/skew.md cells/$(f)/skew.md;)
	$(PYTHON) -m char.specify --liberty lib/padl_typ_1p20V_25C.lib $(foreach c,$(CELLS),cells/$(call function,$(c))/$(c).v)

kitcheck: build/venv/.installed $(KIT_CHECK:%=build/extracted/%.spice)
	$(foreach c,$(KIT_CHECK),$(PYTHON) -m char.kitcompare $(c) --jobs $(JOBS) &&) true

runs: $(CELLS:%=build/char/%.json)
	$(PYTHON) -m char.report runs $^

test: all
	$(STAGE) tests $(PYTHON) -m pytest -q -n 2 --dist loadfile tests
	$(STAGE) kitcheck $(MAKE) --no-print-directory kitcheck
	$(STAGE) signoff $(SIGNOFF) run signoff/padl.toml

clean:
	rm -rf build/gds build/lef build/lib build/char build/cells build/signoff build/extracted build/stepcheck
