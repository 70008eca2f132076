# asdrvck flows. `make all` runs the main job, `make test` the tests; each sets up its own venvs.
SHELL := /bin/bash
PY311 ?= python3.11
PY312 ?= python3.12
VENV := .venv
PY := $(VENV)/bin/python
export PDK_ROOT ?= /opt/pdk
# the machine may set PDK to another kit; the kit .spiceinit finds its models through $PDK_ROOT/$PDK
export PDK := ihp-sg13g2
# ngspice uses OpenMP; flows run many ngspice processes in parallel, one thread each avoids oversubscription
export OMP_NUM_THREADS ?= 1

# every cells/*.py is a cell, except the template and shared helpers (_*.py)
CELLS := $(basename $(notdir $(filter-out cells/template.py cells/_%,$(wildcard cells/*.py))))
GDS := $(CELLS:%=build/%.gds)

.PHONY: all setup cells drc lvs lvs-netgen signoff sim test io-report bench clean pex schematics views

all: setup cells signoff io-report
	@cat reports/signoff.md

$(VENV)/.done: pyproject.toml
	$(PY311) -m venv $(VENV)
	$(VENV)/bin/pip install -q --upgrade pip
	$(VENV)/bin/pip install -q -e '.[test]'
	touch $@

setup: $(VENV)/.done

cells: setup $(GDS)

build/%.gds: cells/%.py cells/template.py $(wildcard cells/_*.py) $(wildcard asdrvck/*.py) | setup
	$(VENV)/bin/asdrvck build $<
	cp build/$*.lef lef/$*.lef

# the lanes are cells of cells (cells/vm_driver.py, cells/hybrid_tx.py): rebuild them when a slot cell changes
LANE_SLOTS := cells/vm_ea.py cells/vm_ea_p.py cells/vm_slice.py cells/rterm_rppd.py
build/vm_driver.gds: $(LANE_SLOTS)
build/hybrid_tx.gds: $(LANE_SLOTS) cells/vm_driver.py cells/hyb_isrc.py

# schematic views: xschem/<cell>.sch netlisted by xschem (kit xschemrc) -> build/<cell>.sch.spice, converted to the
# LVS references build/<cell>.sch.cdl (kit LVS) and build/<cell>.sch.netgen.spice (netgen); see xschem/README.md
SCHEMATICS := $(basename $(notdir $(wildcard xschem/*.sch)))
build/%.sch.cdl: xschem/%.sch asdrvck/schematic.py | setup
	$(PY) -m asdrvck.schematic $*

schematics: setup $(SCHEMATICS:%=build/%.sch.cdl)

# every view a flow reads, regenerated: LEF (make cells copies build/*.lef to lef/), the schematics' netlists, the
# Liberty files rewritten from lef/ and their tables (`make liberty` re-characterises), then the agreement checks
views: cells schematics liberty-views views-check

# kit DRC (full rule set, --no_density) and kit LVS (deep), one table; LVS against the schematics
signoff: cells schematics
	$(PY) -m asdrvck.signoff --drc --lvs --netgen --decks $(CELLS)

drc: cells
	$(PY) -m asdrvck.signoff --drc $(CELLS)

lvs: cells schematics
	$(PY) -m asdrvck.signoff --lvs $(CELLS)

lvs-netgen: cells schematics
	$(PY) -m asdrvck.signoff --netgen $(CELLS)

# ngspice benches in sim/ on the built netlists; ngspice wants the kit's .spiceinit in its working folder
SPICEINIT := $(PDK_ROOT)/$(PDK)/libs.tech/ngspice/.spiceinit
# benches on extracted netlists (sim/rterm_r.spice) need the Magic R+C netlists of their cells (~3 s each)
SIM_PEX_CELLS := rterm_rppd rterm_rsil
.PHONY: sim-pex
sim-pex: cells
	$(PY) -m asdrvck.pex --tools magic --top-labels-only --report '' $(SIM_PEX_CELLS) > /dev/null

sim: cells sim-pex
	@mkdir -p build/sim
	@for f in sim/*.spice; do \
	  d=$$(mktemp -d); cp $(SPICEINIT) $$d/; log=build/sim/$$(basename $$f .spice).log; \
	  (cd $$d && ngspice -b $(CURDIR)/$$f) > $$log 2>&1; rc=$$?; rm -rf $$d; \
	  if [ $$rc -ne 0 ] || grep -q "Error" $$log; then echo "$$f FAILED (see $$log)"; exit 1; fi; \
	  echo "$$f -> $$log"; done

# parasitic extraction, every cell twice, in parallel: Magic R+C (<cell>.magic_rc.spice) and klayout-pex 2.5D
# CC mode (<cell>.kpex_c.spice; Python 3.12 only, its own venv, ~40 s to make); asdrvck.pex.extract in Python.
# Netlists under build/pex/<cell>/, table in reports/pex.md. python3.12 may be a pyenv shim that is not
# active; then the installed pyenv 3.12 is used.
PEX_VENV := .venv-pex
# Magic reads the GDS with the subcells' labels stripped (asdrvck.pex.extract top_labels_only): with them it shorts
# the wiring between a lane pin and its slot cells' pins
PEX_ARGS ?= --top-labels-only
$(PEX_VENV)/.done:
	py=$(PY312); $$py -c '' 2>/dev/null || py=$$(ls -d $$(pyenv root 2>/dev/null)/versions/3.12*/bin/python3.12 2>/dev/null | tail -1); \
	  [ -n "$$py" ] || { echo "python3.12 not found (needed by klayout-pex)"; exit 1; }; \
	  $$py -m venv $(PEX_VENV)
	$(PEX_VENV)/bin/pip install -q --upgrade pip
	$(PEX_VENV)/bin/pip install -q klayout-pex
	touch $@

pex: cells $(PEX_VENV)/.done
	$(PY) -m asdrvck.pex --kpex $(PEX_VENV)/bin/kpex $(PEX_ARGS) $(CELLS)

# the driver measures against the papers' equations on schematic, Magic R+C and kpex C netlists at corners
# (asdrvck/proof.py, sim/proof_*.spice): reports/proof.md between the proof markers, docs/eye_*.png
.PHONY: proof
proof: pex
	$(PY) -m asdrvck.proof --build-dir build

io-report: setup
	$(PY) -m asdrvck.ioreport

bench: setup
	$(PY) -m asdrvck.ioreport --bench

test: setup
	@$(MAKE) -s $(PEX_VENV)/.done || echo "klayout-pex venv not made: its test skips"
	$(PY) -m pytest -q

clean:
	rm -rf build

# no cell of ours equals a kit cell: XOR against sg13g2_io and sg13g2_stdcell, reports/kit_xor.md
.PHONY: kit-xor
kit-xor: cells
	$(PY) -m asdrvck.kitxor

# planted fault 4, second half: ngspice on the Magic R+C extracted clean and skew-detour hybrid_tx (output-current
# glitch; tests/cases/fault_skew_detour.py, reports/faults.md); ~15 min on a busy machine, so not in make test
.PHONY: fault-glitch
fault-glitch: build/hybrid_tx.gds
	$(PY) tests/cases/fault_skew_detour.py --glitch build build/faults/glitch

# Liberty of the logic cells (lshift, lvds_tx, lvds_rx) at the kit's sg13g2_io corners: ngspice on the
# Magic-extracted RC netlists -> lib/asdrvck_<corner>.lib (asdrvck/liberty.py)
.PHONY: liberty
liberty: cells
	$(PY) -m asdrvck.liberty
	$(PY) -m asdrvck.liberty --report

# Liberty without simulation: every shipped cell's entry rewritten from lef/ (area, pins) and the tables the files
# hold; reports/liberty.md's library table and OpenSTA path through the kit pad (tests/cases/sta_pad.tcl)
.PHONY: liberty-views sta-pad
liberty-views: setup
	$(PY) -m asdrvck.liberty --write-only
	$(PY) -m asdrvck.liberty --report-views
sta-pad:
	sta -no_init -exit tests/cases/sta_pad.tcl

# views agree (issue 7 section 4): committed LEF = rebuilt LEF, LEF pins on their GDS nets, same pins in every view
.PHONY: views-check
views-check: setup
	$(PY) -m asdrvck.views_check

# current-density deck (issue 10 s2): the limit table read from the kit's process spec (pypdf), and the deck on
# our cells at their bench currents and on the kit's output pads at their ratings -> build/density/*.txt, .lyrdb
.PHONY: density density-table
IOGDS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_io/gds/sg13g2_io.gds
IOLEF := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_io/lef/sg13g2_io.lef
density-table: setup
	$(PY) -m asdrvck.density --table asdrvck/data/jmax.csv

density: setup build/vm_slice.gds build/hyb_isrc.gds build/rterm_rppd.gds build/rterm_rsil.gds
	@mkdir -p build/density
	-$(VENV)/bin/asdrvck density build/vm_slice.gds --current OUT=16.5 --current VDDIO=16.5 --current VSSIO=16.5 \
	  -o build/density/vm_slice.density.lyrdb | tee build/density/vm_slice.txt
	-$(VENV)/bin/asdrvck density build/hyb_isrc.gds --current X=25 --current Y=25 --current VSSIO=25 \
	  -o build/density/hyb_isrc.density.lyrdb | tee build/density/hyb_isrc.txt
	-for c in rterm_rppd rterm_rsil; do $(VENV)/bin/asdrvck density build/$$c.gds --current PADP=16.5 --current DP=16.5 \
	  --current PADN=16.5 --current DN=16.5 -o build/density/$$c.density.lyrdb | tee build/density/$$c.txt; done
	-for c in 4 16 30; do $(VENV)/bin/asdrvck density $(IOGDS) --cell sg13g2_IOPadOut$${c}mA --lef $(IOLEF) \
	  --current pad=$$c --current iovdd=$$c@pad --current iovss=$$c@pad \
	  -o build/density/IOPadOut$${c}mA.density.lyrdb | tee build/density/IOPadOut$${c}mA.txt; done

# `make chip` (issue 8 section 3): the pad-ring chip of chip/ through OpenROAD-flow-scripts as installed
# (ORFS_FLOW, ihp-sg13g2 platform used in place), our GDS/LEF/Liberty read in place; results under
# build/chip (ORFS work tree build/chip/orfs, merged GDS .../6_final.gds), then kit DRC (--no_density) and
# kit LVS of the merged GDS, OpenSTA, PNGs, reports/chip.md (asdrvck/flow/chip.py). The run time goes to
# build/chip/run_time.txt. chip-flow / chip-signoff run the halves.
ORFS_FLOW ?= /opt/orfs/flow
CHIP_PLATFORM := $(ORFS_FLOW)/platforms/ihp-sg13g2
CHIP_CORNERS := typ_1p2V_3p3V_25C slow_1p08V_3p0V_125C
CHIP_RES := build/chip/orfs/results/ihp-sg13g2/asdrvck_chip/base
.PHONY: chip chip-flow chip-signoff
chip: setup
	@start=$$(date +%s); $(MAKE) --no-print-directory cells schematics && $(MAKE) --no-print-directory chip-flow && \
	  $(MAKE) --no-print-directory chip-signoff; rc=$$?; mkdir -p build/chip; \
	  echo "make chip: $$(( $$(date +%s) - start )) s wall (cells, schematics, ORFS, sign-off), $$(getconf _NPROCESSORS_ONLN) cores, $$(date -u +%F), exit $$rc" \
	  | tee build/chip/run_time.txt; exit $$rc

chip-flow: cells
	@mkdir -p build/chip
	for c in $(CHIP_CORNERS); do $(PY) -m asdrvck.flow.chip derive-lib lib/asdrvck_$$c.lib build/chip/asdrvck_$$c.lib || exit 1; done
	$(PY) -m asdrvck.flow.chip stub-lib build/chip/asdrvck_chip_stubs.lib --verilog chip/*.v \
	  --lef lef/*.lef $(CHIP_PLATFORM)/lef/sg13g2_io.lef \
	  --lib build/chip/asdrvck_typ_1p2V_3p3V_25C.lib $(CHIP_PLATFORM)/lib/sg13g2_io_typ_1p2V_3p3V_25C.lib
	$(PY) -m asdrvck.flow.chip uniquify-gds --cells $(basename $(notdir $(wildcard lef/*.lef))) --gds-dir build --out build/chip/gds
	@start=$$(date +%s); \
	env -u PDK $(MAKE) -C $(ORFS_FLOW) DESIGN_CONFIG=$(CURDIR)/chip/config.mk WORK_HOME=$(CURDIR)/build/chip/orfs \
	  CHIP_LEF_DIR=$(CURDIR)/lef CHIP_GDS_DIR=$(CURDIR)/build/chip/gds CHIP_BUILD=$(CURDIR)/build/chip > build/chip/orfs.log 2>&1; rc=$$?; \
	  echo "ORFS: $$(( $$(date +%s) - start )) s wall, exit $$rc (log build/chip/orfs.log)" | tee build/chip/orfs_time.txt; \
	  [ $$rc -eq 0 ] || { tail -30 build/chip/orfs.log; exit $$rc; }

chip-signoff: setup
	$(PY) -m asdrvck.flow.chip sta --lib $(CHIP_PLATFORM)/lib/sg13g2_stdcell_typ_1p20V_25C.lib \
	  $(CHIP_PLATFORM)/lib/sg13g2_io_typ_1p2V_3p3V_25C.lib build/chip/asdrvck_typ_1p2V_3p3V_25C.lib build/chip/asdrvck_chip_stubs.lib
	$(PY) -m asdrvck.flow.chip png --cells $(CELLS) --chip-gds $(CHIP_RES)/6_final.gds
	@# kit DRC (3 parts) and kit LVS side by side; their results are read by the report
	-$(PY) -m asdrvck.flow.chip drc $(CHIP_RES)/6_final.gds --mp 3 --def $(CHIP_RES)/6_final.def \
	  --lef lef/*.lef $(CHIP_PLATFORM)/lef/sg13g2_io.lef $(CHIP_PLATFORM)/lef/bondpad_70x70.lef \
	  $(CHIP_PLATFORM)/lef/sg13g2_stdcell.lef > build/chip/drc.log 2>&1 & \
	  $(PY) -m asdrvck.flow.chip lvs --work build/chip/orfs --out build/chip > build/chip/lvs.log 2>&1; \
	  wait; cat build/chip/drc.log build/chip/lvs.log
	$(PY) -m asdrvck.flow.chip report --out build/chip --report reports/chip.md

# Monte Carlo of P/N skew, |V_OD| / V_OS mismatch and vm_driver's quiescent current (issue 10 s3): the kit's
# _mismatch sections and, in separate runs, its _stat (global) sections, fixed seed, <= 3 ngspice processes;
# Magic R+C netlists in build/mc/pex, results build/mc/results -> reports/mc.md, docs/mc_*.png
.PHONY: mc
mc: setup build/vm_driver.gds build/hybrid_tx.gds build/lvds_tx.gds build/lvds_c.gds build/hyb_isrc.gds build/vm_ea.gds build/vm_ea_p.gds build/vm_slice.gds
	$(PY) -m asdrvck.mc --half
