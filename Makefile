# ------------------------------------------------------------------------
# Makefile   biavel build, simulation and tests
# ------------------------------------------------------------------------
SIGNOFF    ?= signoff
PYTHON_EXE ?= python3
PDK_ROOT   ?= /opt/pdk
BUILD      := build
MAGICRC    := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

export PDK_ROOT

CHANNEL_BENCHES := gain loop power noise hpcorner step startup function trim

.PHONY: all build sim test antenna probes signoff blocks crossings layout layout-png curves model-params clean

all: build

# ------------------------------------------------------------------------
# generated netlists, rebuilt for sign-off to compare with the committed
# ones, and every leaf's GDS
# ------------------------------------------------------------------------
GENERATED := biavel_ladder biavel_trimdac
LAYOUTS   := $(patsubst layout/%.tcl,%,$(wildcard layout/biavel_*.tcl))

build: $(GENERATED:%=$(BUILD)/gen/%.spice) $(LAYOUTS:%=$(BUILD)/layout/%.gds)

$(BUILD)/gen/biavel_ladder.spice: scripts/gen_ladder.tcl
	mkdir -p $(dir $@)
	tclsh scripts/gen_ladder.tcl > $@

$(BUILD)/gen/biavel_trimdac.spice: scripts/gen_trimdac.tcl
	mkdir -p $(dir $@)
	tclsh scripts/gen_trimdac.tcl $@

# ------------------------------------------------------------------------
# the channel at typical
# ------------------------------------------------------------------------
sim: build
	$(SIGNOFF) sim signoff/biavel.toml $(CHANNEL_BENCHES) --corner tt --samples 0

# ------------------------------------------------------------------------
# tests and sign-off
# ------------------------------------------------------------------------
# every suite runs, and any one failing fails the target
test: build
	status=0; \
	python3 tests/run.py                || status=1; \
	tclsh tests/test_noise_rank.tcl     || status=1; \
	tclsh tests/test_model_extract.tcl  || status=1; \
	tclsh tests/test_centroids.tcl      || status=1; \
	tclsh tests/test_antenna.tcl        || status=1; \
	tclsh tests/test_probes.tcl         || status=1; \
	$(MAKE) --no-print-directory antenna || status=1; \
	exit $$status

# signoff runs no antenna rules, so Magic's antenna check stands in
antenna: layout
	tclsh scripts/antenna.tcl $(BUILD)/antenna $(LAYOUTS:%=$(BUILD)/layout/%.gds)

CONFIGS := $(filter-out %.limits.toml signoff/leaf_corners.toml,$(wildcard signoff/*.toml))

signoff: build
	status=0; \
	for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; \
	exit $$status

# ------------------------------------------------------------------------
# block benches, plain ngspice with the kit's library
# ------------------------------------------------------------------------
blocks:
	tclsh scripts/run_blocks.tcl $(BUILD)/blocks

# block benches at the corner crossings, outside CI
crossings:
	tclsh scripts/run_crossings.tcl $(BUILD)/crossings doc/crossings.rst

# ------------------------------------------------------------------------
# datasheet curves and the model's typical parameters
# ------------------------------------------------------------------------
# Each runs the model bench at tt into a folder of its own, so another
# signoff sim of that bench cannot empty it midway.
curves: build
	command -v gnuplot > /dev/null || \
		(apt-get update -qq && apt-get install -y -qq --no-install-recommends gnuplot-nox)
	$(SIGNOFF) sim signoff/biavel.toml model --corner tt --samples 0 --out $(BUILD)/curves/model_run -j 1
	tclsh scripts/datasheet_curves.tcl $(BUILD)/curves/model_run/spec/model/tt doc/curves

# The parameter set that the control logic's bench runs the model with.
# The run misses model_params_tt whenever the committed set is stale, so its
# status is ignored, and the new set is copied only once the bench has
# written its offset table, which follows the model runs on that set.
MODEL_PARAMS_RUN := $(BUILD)/model_params/spec/model/tt

model-params: build
	rm -rf $(BUILD)/model_params
	-$(SIGNOFF) sim signoff/biavel.toml model --corner tt --samples 0 --out $(BUILD)/model_params -j 1
	test -s $(MODEL_PARAMS_RUN)/model_offsets.txt
	cp $(MODEL_PARAMS_RUN)/model.params tests/cases/model_tt.params

# ------------------------------------------------------------------------
# drawn leaves, GDS and pictures
# ------------------------------------------------------------------------
layout: $(LAYOUTS:%=$(BUILD)/layout/%.gds)

$(BUILD)/layout/%.gds: layout/%.tcl layout/draw.tcl layout/rows.tcl
	mkdir -p $(dir $@)
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< \
		< /dev/null > $(BUILD)/layout/$*.log 2>&1
	@test -s $@ || (tail -20 $(BUILD)/layout/$*.log; exit 1)
	@grep '^$*:' $(BUILD)/layout/$*.log

# vpn couplings of the drawn core from extractions of altered copies
probes: $(BUILD)/layout/biavel_core.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) scripts/core_probes.tcl < /dev/null

layout-png: layout
	$(PYTHON_EXE) scripts/layout_png.py $(BUILD)/layout/biavel_core.gds doc/biavel_core_layout.png 900
	for leaf in biavel_bias biavel_ladder biavel_trimdac biavel_decode; do \
		$(PYTHON_EXE) scripts/layout_png.py $(BUILD)/layout/$$leaf.gds doc/$${leaf}_layout.png 600; \
	done

clean:
	rm -rf $(BUILD)
