# ------------------------------------------------------------------------
# Makefile   biavel build, simulation and tests
# ------------------------------------------------------------------------
SIGNOFF ?= signoff
BUILD   := build

CHANNEL_BENCHES := gain loop power noise hpcorner step startup function trim

.PHONY: all build sim test signoff blocks clean

all: build

# ------------------------------------------------------------------------
# generated netlists, rebuilt for sign-off to compare with the committed ones
# ------------------------------------------------------------------------
GENERATED := biavel_ladder biavel_trimdac

build: $(GENERATED:%=$(BUILD)/gen/%.spice)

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
	$(SIGNOFF) sim signoff/biavel.toml $(CHANNEL_BENCHES) --corner tt

# ------------------------------------------------------------------------
# tests and sign-off
# ------------------------------------------------------------------------
test: build
	python3 tests/run.py

signoff: build
	$(SIGNOFF) run signoff/biavel.toml
	$(SIGNOFF) run signoff/biavel_core.toml

# ------------------------------------------------------------------------
# block benches, plain ngspice with the kit's library
# ------------------------------------------------------------------------
blocks:
	tclsh scripts/run_blocks.tcl $(BUILD)/blocks

clean:
	rm -rf $(BUILD)
