# PADL cells in an ORFS design on ihp-sg13g2

PADL_CELLS ?= padl_bufinv_1 padl_bufinv_4 padl_xor2_1 padl_fa_1 padl_ccs_1
PADL_VIEWS ?= $(PADL_ROOT)/build

export ADDITIONAL_LEFS += $(PADL_VIEWS)/lef/padl.lef
export ADDITIONAL_GDS += $(foreach cell,$(PADL_CELLS),$(PADL_VIEWS)/gds/$(cell).gds)

# The platform reads ADDITIONAL_LIBS into Yosys only, so OpenROAD would
# time PADL cells without arcs. Both corners are read, so that repair_design
# holds every max_transition at the slow corner too.
export ADDITIONAL_TYP_LIBS += $(PADL_VIEWS)/lib/padl_typ_1p20V_25C.lib
export ADDITIONAL_SLOW_LIBS += $(PADL_VIEWS)/lib/padl_slow_1p08V_125C.lib
export CORNERS = typ slow

# Keep every rail pair whole
export DONT_USE_CELLS += padl_*
export SKIP_PIN_SWAP = 1
export PRE_FLOORPLAN_TCL = $(PADL_ROOT)/flow/padl_dont_touch.tcl
