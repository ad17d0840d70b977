# padl_showcase on ihp-sg13g2

PADL_ROOT := $(realpath $(dir $(lastword $(MAKEFILE_LIST)))/../..)
include $(PADL_ROOT)/flow/padl.mk

export DESIGN_NAME = padl_showcase
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PADL_ROOT)/rtl/padl_showcase.v
export SDC_FILE = $(PADL_ROOT)/flow/padl_showcase/constraint.sdc

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60
