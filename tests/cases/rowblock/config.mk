# rowblock: ORFS design config (ihp-sg13g2 platform as installed), see reports/rowblock.md for the command.
# Set by the caller: ROWBLOCK_LEF_DIR (ls_up.lef, ls_dn.lef), ROWBLOCK_GDS_DIR (ls_up.gds, ls_dn.gds, uniquified
# as `python -m asdrvck.flow.chip uniquify-gds` writes them), ROWBLOCK_LIB (our Liberty, default lib/ typ).
export DESIGN_NAME     = rowblock
export DESIGN_NICKNAME = rowblock
export PLATFORM        = ihp-sg13g2

ROWBLOCK_DIR     := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
ASDRVCK_ROOT     ?= $(abspath $(ROWBLOCK_DIR)/../../..)
ROWBLOCK_LEF_DIR ?= $(ASDRVCK_ROOT)/lef
ROWBLOCK_GDS_DIR ?= $(ASDRVCK_ROOT)/build
ROWBLOCK_LIB     ?= $(ASDRVCK_ROOT)/lib/asdrvck_typ_1p2V_3p3V_25C.lib
ROWBLOCK_SLOW_LIB ?= $(ASDRVCK_ROOT)/lib/asdrvck_slow_1p08V_3p0V_125C.lib

export VERILOG_FILES = $(ROWBLOCK_DIR)/rowblock.v
export SDC_FILE      = $(ROWBLOCK_DIR)/constraint.sdc
export FOOTPRINT_TCL = $(ROWBLOCK_DIR)/rowblock.tcl
export POST_MACRO_PLACE_TCL = $(ROWBLOCK_DIR)/ls_place.tcl
export PRE_PDN_TCL  = $(ASDRVCK_ROOT)/chip/pdn_guard.tcl
export POST_PDN_TCL = $(ASDRVCK_ROOT)/chip/pdn_guard.tcl
export ROWBLOCK_PDN_GUARD ?= 1

export ADDITIONAL_LEFS      += $(ROWBLOCK_LEF_DIR)/ls_up.lef $(ROWBLOCK_LEF_DIR)/ls_dn.lef
export ADDITIONAL_GDS       += $(ROWBLOCK_GDS_DIR)/ls_up.gds $(ROWBLOCK_GDS_DIR)/ls_dn.gds
export ADDITIONAL_TYP_LIBS  += $(ROWBLOCK_LIB)
export ADDITIONAL_SLOW_LIBS += $(ROWBLOCK_SLOW_LIB)

# 150 x 100 um core (the platform's power ring wants about 100 um or more); the platform's PDN puts TopMetal1
# stripes (2.2 um, pitch 75.6, offset 13.6 from the core edge) with via stacks down to the Metal1 followpins,
# (VSS at x 39.04 and 114.64, VDD at 76.84 and 152.44): ls_place.tcl puts every ls_up and ls_dn under one,
# ls_up at local x 3.6-4.0 (where its XB wiring crosses the VDD rail)
export DIE_AREA  = 0 0 200 150
export CORE_AREA = 25 25 175 125
export PLACE_DENSITY = 0.35
export LS_ROW = 4
export LS_X0  = 9.8
export LS_GAP = 20.9
export LS_DN_X = 11.0 48.8

export GPL_TIMING_DRIVEN = 0
export SKIP_LAST_GASP = 1
# no kit buffers on the ports: xo carries 3.3 V from ls_up
export DONT_BUFFER_PORTS = 1
