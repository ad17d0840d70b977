# padl_showcase on ihp-sg13g2

PADL_ROOT := $(realpath $(dir $(lastword $(MAKEFILE_LIST)))/../..)
include $(PADL_ROOT)/flow/padl.mk

export DESIGN_NAME = padl_showcase
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PADL_ROOT)/rtl/padl_showcase.v
export SDC_FILE = $(PADL_ROOT)/flow/padl_showcase/constraint.sdc

# Global placement raises PLACE_DENSITY to the utilization where that is higher (0.52 on the
# block before the adder, at 40), and its utilization is the synthesized area, by which the core
# is sized, plus a tie cell for every register and a buffer for every port. At 35 it comes to
# about 0.42 with a padl_fa_1 of 20 to 28 sites.
export CORE_UTILIZATION = 35
# Place at a density of 0.50. At 0.60, tried again after the A pins of padl_xor2_1 were opened,
# detailed routing still held a Metal2 fault at the CI pin of a padl_fa_1 when it was stopped after
# seven iterations, because that pin is boxed in by the cell's own Metal2 (cell:padl_fa_1:pin_access
# in signoff/pending).
export PLACE_DENSITY = 0.50
