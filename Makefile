# ---------------------------------------------------------------------------
# Makefile  build, tests and sign-off of harrow-sense
# ---------------------------------------------------------------------------

PYTHON  ?= python3
JOBS    ?= $(shell nproc)
BUILD   := build
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all osdi rtl layout layout-png tables pytest signoff test read clean \
        energy-split offset-conditions offset-200 tmr50-mismatch crossings no-feedback

all: osdi rtl

# ---------------------------------------------------------------------------
# Junction model
# ---------------------------------------------------------------------------

osdi: $(BUILD)/models/mtj.osdi

$(BUILD)/models/mtj.osdi: models/mtj.va
	mkdir -p $(dir $@)
	openvaf $< -o $@

# ---------------------------------------------------------------------------
# Restore sequencer for d_cosim
# ---------------------------------------------------------------------------

rtl: $(BUILD)/rtl/restore_seq.vvp $(BUILD)/rtl/restore_pair.vvp

$(BUILD)/rtl/restore_seq.vvp: rtl/restore_seq.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $<

# Both read paths of a restore bench share one Icarus engine.
$(BUILD)/rtl/restore_pair.vvp: rtl/restore_seq.sv benches/restore_pair.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -s restore_pair -o $@ $^

# ---------------------------------------------------------------------------
# Drawn core: redsa and ctx_select from their netlists, and their pictures
# ---------------------------------------------------------------------------

# The kit's PCells run in KLayout's Python module.
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(BUILD)/venv/bin/python)

layout:
	PDK=ihp-sg13g2 $(KLAYOUT_PYTHON) layout/draw_core.py

layout-png: layout
	$(KLAYOUT_PYTHON) layout/plot_core.py

# ---------------------------------------------------------------------------
# Sizing tables
# ---------------------------------------------------------------------------

tables:
	$(PYTHON) -m harrow_sense.sizing --out $(BUILD)/sizing

# ---------------------------------------------------------------------------
# Tests and sign-off
# ---------------------------------------------------------------------------

pytest: all
	$(PYTHON) -m pytest -q tests

signoff: all layout
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run -j $(JOBS) $$config || exit 1; \
	done

test: pytest signoff

read: all
	signoff sim -j $(JOBS) signoff/harrow_sense.toml restore delay --corner tt

# ---------------------------------------------------------------------------
# Recorded runs (outside CI, results in doc/recorded_runs.rst)
# ---------------------------------------------------------------------------
# All but energy-split simulate the schematic with estimated wire loads, so
# that they need no layout and compare with each other.

RECORDS := $(BUILD)/recorded

energy-split: all layout
	mkdir -p $(RECORDS)
	signoff sim -j $(JOBS) --out $(RECORDS)/energy_split recorded/records.toml energy_split --corner tt | tee $(RECORDS)/energy_split.log

# Nominal offset at tt with each pattern of the other contexts and each
# first state of the latch
offset-conditions: all
	mkdir -p $(RECORDS)
	@for others in mixed swapped parallel antiparallel; do \
	  for start in 0 1; do \
	    echo "others $$others, Q starts at $$start"; \
	    HARROW_OFFSET_OTHERS=$$others HARROW_OFFSET_START_Q=$$start \
	      signoff sim --schematic --out $(RECORDS)/conditions signoff/harrow_sense.toml offset --corner tt --samples 0 | grep offset; \
	  done; \
	done | tee $(RECORDS)/offset_conditions.log

offset-200: all
	mkdir -p $(RECORDS)
	signoff sim -j $(JOBS) --schematic --out $(RECORDS)/offset_200 signoff/harrow_sense.toml offset --corner slow --samples 200 | tee $(RECORDS)/offset_200.log

tmr50-mismatch: all
	mkdir -p $(RECORDS)
	for corner in fast sf; do \
	  signoff sim -j $(JOBS) --schematic --out $(RECORDS)/tmr50_$$corner signoff/harrow_sense.toml tmr50 --corner $$corner --samples 40; \
	done | tee $(RECORDS)/tmr50_mismatch.log

crossings: all
	mkdir -p $(RECORDS)
	signoff sim -j $(JOBS) --schematic --out $(RECORDS)/crossings recorded/crossings.toml resolve tmr50 delay standby | tee $(RECORDS)/crossings.log

# The same offset and TMR 50% runs on a copy without PM4 and PM5
no-feedback: all
	rm -rf $(RECORDS)/no_feedback && mkdir -p $(RECORDS)/no_feedback/build
	rsync -a --exclude build --exclude .git ./ $(RECORDS)/no_feedback/
	cp -r $(BUILD)/models $(BUILD)/rtl $(RECORDS)/no_feedback/build/
	patch -p1 -d $(RECORDS)/no_feedback < recorded/no_feedback.patch
	cd $(RECORDS)/no_feedback && { \
	  signoff sim -j $(JOBS) --schematic signoff/harrow_sense.toml offset --corner slow && \
	  signoff sim -j $(JOBS) --schematic signoff/harrow_sense.toml tmr50; } | tee ../no_feedback.log

clean:
	rm -rf $(BUILD)
