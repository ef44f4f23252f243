PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
HOME_XSCHEM := $(if $(HOME),$(HOME),/tmp)/.xschem

CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
CELL_NETLISTS := $(patsubst %,build/cells/%.spice,$(CELLS))
LVS_NETLISTS := $(patsubst %,build/lvs/%.spice,$(CELLS))
XSCHEM := xschem -n -s -q -x --rcfile $(XSCHEMRC) --preinit 'set top_is_subckt 1' \
  --tcl 'set undo_type memory'

.PHONY: all cells lvs rtl flow setup tt test signoff crossings review plots clean model-records
all: cells lvs rtl flow layout

# python packages of the benches and tests
setup:
	python3 -m pip install -q --disable-pip-version-check pytest numpy scipy

# whole circuit at tt: trim search, then the trip with the code held
tt: setup all
	signoff sim signoff/veedaz.toml trim --corner tt

test: setup all
	python3 -m pytest -q tests

signoff: setup all
	signoff run signoff/veedaz.toml

# runs outside CI, recorded in the datasheet and the design review
crossings: setup all
	signoff run signoff/crossings/veedaz_crossings.toml

review: setup all
	status=0; signoff run signoff/review/veedaz_review.toml || status=1; \
	  signoff run signoff/review/veedaz_seeds.toml || status=1; exit $$status

cells: $(CELL_NETLISTS)

# xschem loses netlists when HOME has no .xschem, so make it first
build/cells/%.spice: cells/%.sch
	@mkdir -p build/cells $(HOME_XSCHEM)
	$(XSCHEM) -o build/cells $<
	@test -s $@

# wire estimates carry lvs_ignore, so these netlists hold the kit's devices only
lvs: $(LVS_NETLISTS)

build/lvs/%.spice: cells/%.sch
	@mkdir -p build/lvs $(HOME_XSCHEM)
	$(XSCHEM) --tcl 'set lvs_ignore 1' -o build/lvs $<
	@test -s $@

rtl: build/rtl/veedaz_ctrl.vvp

build/rtl/veedaz_ctrl.vvp: rtl/veedaz_ctrl.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# logic through the stock OpenROAD flow
# The flow runs afresh whenever a source changes, because its own rules miss a
# change of config.mk or of a hook. Idle OpenMP threads spin by default, which
# cost the global placer two CPU minutes for a 2 s job on 8 cores, so they are
# told to wait passively.
FLOW_HOME ?= /opt/orfs/flow
FLOW_WORK := $(CURDIR)/build/flow
FLOW_RESULTS := $(FLOW_WORK)/results/sky130hd/veedaz_ctrl/base

flow: build/flow/power.rpt

build/flow/power.rpt: rtl/veedaz_ctrl.sv $(wildcard flow/*)
	rm -rf $(FLOW_WORK)
	mkdir -p $(FLOW_WORK)
	OMP_WAIT_POLICY=passive $(MAKE) --no-print-directory --file=$(FLOW_HOME)/Makefile FLOW_HOME=$(FLOW_HOME) \
	  DESIGN_CONFIG=$(CURDIR)/flow/config.mk WORK_HOME=$(FLOW_WORK) PDK_ROOT=$(PDK_ROOT) \
	  NUM_CORES=$$(nproc) finish > $(FLOW_WORK)/flow.log 2>&1 \
	  || { tail -n 30 $(FLOW_WORK)/flow.log; exit 1; }
	PDK_ROOT=$(PDK_ROOT) VEEDAZ_RESULTS=$(FLOW_RESULTS) VEEDAZ_SDC=$(CURDIR)/flow/veedaz_ctrl.sdc \
	  VEEDAZ_POWER=$@.tmp openroad -no_init -no_splash -exit flow/power.tcl > $(FLOW_WORK)/power.log 2>&1 \
	  || { tail -n 30 $(FLOW_WORK)/power.log; exit 1; }
	mv $@.tmp $@

# datasheet plots from the last sign-off run
plots:
	python3 -m pip install -q --disable-pip-version-check matplotlib numpy
	python3 tools/plots.py

clean:
	rm -rf build

# drawn blocks: one Magic script each, sharing the painting primitives
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3
DRAWN := $(filter-out paint,$(basename $(notdir $(wildcard layout/*.tcl))))

.PHONY: layout layout-plot
layout: $(patsubst %,build/layout/%.gds,$(DRAWN)) build/lvs/comparator.spice

# magic exits 0 after a script error, so an old GDS must not survive a failed run
build/layout/%.gds: layout/%.tcl layout/paint.tcl
	@mkdir -p build/layout
	@rm -f $@
	$(MAGIC) layout/$*.tcl < /dev/null > build/layout/$*.log 2>&1
	@test -s $@

build/lvs/comparator.spice: spice/comparator.spice build/lvs/azcap.spice build/lvs/switch.spice build/lvs/fbswitch.spice \
  build/lvs/preamp.spice build/lvs/latch.spice
	cat $^ > $@

layout-plot: $(patsubst %,build/layout/%.gds,$(DRAWN))
	for cell in $(DRAWN); do $(PYTHON_EXE) layout/plot.py build/layout/$$cell.gds doc/plots/$${cell}_layout.png || exit 1; done

# model records, too long for CI: threshold yield over mismatch and uv chatter near the trip,
# each from the model bench's block simulations at its corner
MODEL_CORNERS := tt ss_cold ff_hot
MODEL_RUNS := build/signoff/veedaz.sim.model/spec/model

# every corner runs even after a failure, which its record states
model-records: setup cells lvs layout
	@mkdir -p build/model
	status=0; for corner in $(MODEL_CORNERS); do \
	  signoff sim signoff/veedaz.toml model --corner $$corner > build/model/sim_$$corner.log 2>&1 \
	    || { echo "signoff sim of the model bench at $$corner failed, see build/model/sim_$$corner.log"; status=1; }; \
	  python3 -m model.records $$corner $(MODEL_RUNS)/$$corner build/model || status=1; \
	done; exit $$status
