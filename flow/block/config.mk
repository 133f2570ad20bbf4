# wb_block on the wanderbits platform
BLOCK_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(BLOCK_DIR)/../..)

export DESIGN_NAME = wb_block
export PLATFORM = wanderbits
export PLATFORM_DIR = $(PROJECT_DIR)/build/platform

export VERILOG_FILES = $(BLOCK_DIR)/wb_block.v
export SDC_FILE = $(BLOCK_DIR)/constraint.sdc

# floorplan
export DIE_AREA = 0 0 50 50
export CORE_AREA = 5 5 45 45
export PLACE_DENSITY = 0.5

# keep the block's inverters and buffers, and P and PB, as written
export PRE_FLOORPLAN_TCL = $(BLOCK_DIR)/keep.tcl
export PRE_PDN_TCL = $(BLOCK_DIR)/release.tcl
export POST_PDN_TCL = $(BLOCK_DIR)/keep.tcl

export NUM_CORES ?= $(shell nproc)
