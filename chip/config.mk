# asdrvck_chip: ORFS design config (ihp-sg13g2 platform used in place). Run by `make chip` (top Makefile),
# which sets CHIP_LEF_DIR (our LEF), CHIP_GDS_DIR (our built GDS) and CHIP_BUILD (generated inputs).
export DESIGN_NAME     = asdrvck_chip
export DESIGN_NICKNAME = asdrvck_chip
export PLATFORM        = ihp-sg13g2

CHIP_DIR      := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
ASDRVCK_ROOT  ?= $(abspath $(CHIP_DIR)/..)
CHIP_LEF_DIR  ?= $(ASDRVCK_ROOT)/lef
CHIP_GDS_DIR  ?= $(ASDRVCK_ROOT)/build
CHIP_BUILD    ?= $(ASDRVCK_ROOT)/build/chip
CHIP_CELLS    := $(basename $(notdir $(wildcard $(CHIP_LEF_DIR)/*.lef)))

export VERILOG_FILES = $(CHIP_DIR)/asdrvck_chip.v $(CHIP_DIR)/prbs_core.v
export SDC_FILE      = $(CHIP_DIR)/constraint.sdc
export FOOTPRINT_TCL = $(CHIP_DIR)/footprint.tcl

# our cells: LEF, GDS (read in place by the final KLayout merge), Liberty: lib/ with the analog pins inout
# (build/chip/asdrvck_<corner>.lib, `asdrvck.flow.chip derive-lib`), and generated blackbox stubs
# (build/chip/asdrvck_chip_stubs.lib, no timing) for any instanced cell without Liberty (the kit's IOPadAnalog)
export ADDITIONAL_LEFS     += $(CHIP_CELLS:%=$(CHIP_LEF_DIR)/%.lef)
export ADDITIONAL_GDS      += $(CHIP_CELLS:%=$(CHIP_GDS_DIR)/%.gds)
export ADDITIONAL_TYP_LIBS += $(CHIP_BUILD)/asdrvck_typ_1p2V_3p3V_25C.lib $(CHIP_BUILD)/asdrvck_chip_stubs.lib
export ADDITIONAL_SLOW_LIBS += $(CHIP_BUILD)/asdrvck_slow_1p08V_3p0V_125C.lib $(CHIP_BUILD)/asdrvck_chip_stubs.lib

# die 2800 x 1500 um: pad ring (bond pad 70 + seal ring offset 70 + IO cell 180 = 320 um); the standard-cell
# core is a 760 x 200 um band in the middle (a larger, nearly empty core made global placement diverge;
# initialize_floorplan wants the widest CLASS BLOCK master, hybrid_tx 720 um, to fit in the core)
export DIE_AREA  = 0 0 2800 1500
export CORE_AREA = 1020 650 1780 850
export PLACE_DENSITY = 0.60

# the ring cells' bias straps are TopMetal2 pins (y 136-138 in the cell): route up to TopMetal2
export MAX_ROUTING_LAYER = TopMetal2
export SKIP_LAST_GASP = 1
export GPL_TIMING_DRIVEN = 0
# timing-driven rip-up in global routing (CalculatePartialSlack) crashed OpenROAD 26Q2 here (signal 11 in
# est::MakeWireParasitics::layerRC); the run routes without it
export GLOBAL_ROUTE_ARGS = -congestion_iterations 30 -congestion_report_iter_step 5 -verbose -critical_nets_percentage 0
# the double-height ls_up cells are placed by chip/ls_place.tcl (detailed placement put them on rows of the
# wrong rail parity)
export POST_MACRO_PLACE_TCL = $(CHIP_DIR)/ls_place.tcl
# the platform PDN's via stacks (Via1...TopVia1) landed on ls_up/ls_dn wherever a TopMetal1 stripe crossed one
# (pdngen reads no CORE cell OBS; reports/rowblock.md): routing obstructions over them during pdngen only. ls_place.tcl
# places every ls_up and ls_dn (FIRM) before the PDN, so the guard knows where they are.
export PRE_PDN_TCL  = $(CHIP_DIR)/pdn_guard.tcl
export POST_PDN_TCL = $(CHIP_DIR)/pdn_guard.tcl
