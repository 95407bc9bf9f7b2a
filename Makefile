# ==============================================================================
# Makefile : builds the furow libraries and runs the tests
# ==============================================================================

SHELL       := /bin/bash
.SHELLFLAGS := -eo pipefail -c
.DELETE_ON_ERROR:

export PDK_ROOT ?= /opt/pdk
export PDK      ?= sky130A

LIBRARY   := source
CORNERS   := tt_025C_1v80 ss_100C_1v60

# ---- libraries --------------------------------------------------------------
# The target library is built with LIBRARY=target, below build/target, from
# the rule tables in cells/rules, one for every source cell.
SOURCE_CELLS := fu_inv_1 fu_tap fu_fill fu_th22_1 fu_th23_1 fu_th33w2_1 fu_th12_1 fu_th34w2_1
TARGET_CELLS := $(SOURCE_CELLS)

ifeq ($(LIBRARY),target)
CELLS        := $(TARGET_CELLS)
BUILD        := build/target
VIEW_LAYOUTS := $(BUILD)/mag
CHAR_LAYOUTS := $(BUILD)/mag
else
CELLS        := $(SOURCE_CELLS)
BUILD        := build
endif
MAGICRC   := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
NPROC     := $(shell nproc)

.PHONY: all test signoff update clean

all:

include retarget/retarget.mk
include magic/views.mk
include char/char.mk
include block/block.mk
include harness/harness.mk

# ---- tests and sign-off -----------------------------------------------------
test:
	tclsh tests/run.tcl

signoff: all
	signoff run signoff/source.toml

# ---- committed views --------------------------------------------------------
# Copies the rebuilt LEF, Liberty and Verilog over the committed ones.
update: all
	cp $(BUILD)/lib/$(LIBRARY)/* lib/$(LIBRARY)/

clean:
	rm -rf $(BUILD)
