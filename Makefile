# rastab -- metastability entropy cells on SKY130.
# The map: one target per deliverable; every script takes the spec from
# spec/rastab.tcl through spec/spec.tcl. Generated files go to build/.
#
#   make              set up, then everything below in the CI form, the datasheet,
#                     and the spec check last (its verdict is make's exit status)
#   make test         set up, the CI form of the benches, then every test in tests/
#                     (ends "N passed, N failed"); each stage prints its time
#   make hand         docs/hand_analysis.md (hand/analysis.tcl)
#   make nominal      nominal clocked run of each cell -> docs/nominal_cells.png
#   make characterize balance skew, Monte Carlo (40), noise skew, MNR at the CI
#                     corners, schematic and extracted -> build/results/ci*
#   make entropy      entropy model on the CI results -> build/entropy/ci
#   make layout       the three cell layouts drawn in Magic, then signed off on
#                     their GDS read back: Magic and KLayout DRC, LVS, checks,
#                     R+C extraction (layout/layout.tcl), then the extracted
#                     cells' balance skew (layout/skew.tcl) -> build/layout,
#                     build/results/layout
#   make drc          the layouts' DRC verdicts (Magic drc(full) on the drawing
#                     and on the GDS, KLayout sky130A_mr on the GDS)
#   make lvs          the layouts' LVS verdicts (netgen, pins, sizes, port order)
#   make pex          the R+C netlists and the extracted cells' balance skew at
#                     their CI corners
#   make bank         the bank laid out whole (bank/bank_build.tcl): DRC, LVS and R+C
#                     extraction on its GDS read back, cells in the array; then the
#                     bank benches (current, leakage, start-up, energy) on the
#                     schematic banks and the extracted one -> build/results/bank_*
#   make views        the LEF of each cell and of the bank into views/ (committed)
#   make datasheet    docs/datasheet.md from the results (bench/datasheet.tcl)
#   make spec-check   every spec row against the measured figures
#   make unmet        the unmet list from the last `make test` -> docs/unmet.md
#   make mc-full      all nine corners, 500 samples: docs/characterization.md, docs/entropy.md
#                     (resumes: cell-corners already written are kept; make clean starts over)
#   make clean        remove build/

BUILD   ?= build
TCLSH   ?= tclsh
PYTHON  := $(BUILD)/venv/bin/python
SETUP   := $(BUILD)/.setup-ok
STAGE   := sh tools/stage.sh
T0      := $(shell date +%s)
export PDK_ROOT ?= /opt/pdk
export RASTAB_BUILD := $(abspath $(BUILD))

.PHONY: all setup spec hand nominal characterize entropy layout drc lvs pex bank views datasheet spec-check unmet mc-full test clean

# everything, then the spec check last (its verdict is the exit status)
all: hand nominal characterize entropy bank views datasheet
	$(STAGE) spec-check $(TCLSH) checks/spec_check.tcl -form ci
	@echo "make: total $$(( $$(date +%s) - $(T0) )) s"

$(SETUP): tools/setup.sh
	$(STAGE) setup sh tools/setup.sh
	@touch $@

setup: $(SETUP)

spec: $(SETUP)
	$(TCLSH) spec/spec.tcl

hand: spec
	$(STAGE) hand $(TCLSH) hand/analysis.tcl

nominal: spec
	$(STAGE) nominal $(TCLSH) bench/nominal.tcl
	$(PYTHON) bench/plot_nominal.py $(BUILD)/nominal docs/nominal_cells.png

layout: spec
	$(STAGE) layout $(TCLSH) layout/layout.tcl
	$(STAGE) layout-skew $(TCLSH) layout/skew.tcl

# the layouts drawn and signed off again (every earlier result removed), then
# one gate's verdict per cell: a layout run that fails still gives its verdicts
drc lvs pex: spec
	-$(STAGE) layout $(TCLSH) layout/layout.tcl
	-$(STAGE) layout-skew $(TCLSH) layout/skew.tcl
	$(TCLSH) layout/signoff.tcl $@

characterize: spec layout
	$(STAGE) characterize $(TCLSH) bench/characterize.tcl -form ci -view both
	RASTAB_SPEC=$(BUILD)/layout/spec_extracted.tcl $(STAGE) nominal-extracted $(TCLSH) bench/nominal.tcl -view extracted

entropy: characterize
	$(STAGE) entropy $(TCLSH) bench/entropy.tcl -form ci
	$(STAGE) entropy-extracted $(TCLSH) bench/entropy.tcl -form ci_extracted

# the bank laid out whole, checked and extracted, then the bank benches on the
# schematic banks and the extracted one (bank/bank_build.tcl)
bank: spec layout
	$(STAGE) bank $(TCLSH) bank/bank_build.tcl -form ci

# the hand-over LEF views (committed) from the layouts just built
views: layout bank
	for d in $(BUILD)/layout/*/; do c=$$(basename $$d); for f in $$d/rastab_*.lef; do if [ -f "$$f" ]; then cp "$$f" views/$$c.lef; fi; done; done
	cp $(BUILD)/bank_layout/rastab_bank_*.lef views/rastab_bank.lef

spec-check: entropy bank
	$(STAGE) spec-check $(TCLSH) checks/spec_check.tcl -form ci

datasheet: entropy bank nominal
	$(STAGE) datasheet $(TCLSH) bench/datasheet.tcl -form ci

unmet:
	$(TCLSH) checks/unmet.tcl -form ci -write docs/unmet.md

mc-full: spec layout
	$(STAGE) mc-full $(TCLSH) bench/characterize.tcl -form full -resume 1
	$(TCLSH) bench/char_report.tcl -form full
	$(TCLSH) bench/entropy.tcl -form full -xor 1

test: setup nominal entropy bank
	$(STAGE) tests $(TCLSH) tests/run.tcl
	@echo "make test: total $$(( $$(date +%s) - $(T0) )) s"

clean:
	rm -rf $(BUILD)
