# ---------------------------------------------------------------------------
# Makefile  build, tests and sign-off of harrow-sense
# ---------------------------------------------------------------------------

PYTHON  ?= python3
JOBS    ?= $(shell nproc)
BUILD   := build
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all osdi rtl layout layout-png tables pytest signoff test read clean \
        energy-split offset-conditions offset-200 tmr50-mismatch crossings no-feedback \
        delay-supply read-current restore-waves model-fault datasheet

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
# Recorded runs (outside CI, results in harrow-sense recorded runs)
# ---------------------------------------------------------------------------
# offset-conditions, offset-200, tmr50-mismatch, crossings and no-feedback
# simulate the schematic with estimated wire loads, so that they need no
# layout and compare with each other. The others take redsa and ctx_select
# from the drawn core.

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

# Read delay at four supplies, both temperature ends and every corner, on
# the drawn core
delay-supply: all layout
	mkdir -p $(RECORDS)
	signoff sim -j $(JOBS) --out $(RECORDS)/delay_supply signoff/harrow_sense.toml delay \
	  --at temp=-40,125 --at vdd=1.0,1.1,1.2,1.32 > $(RECORDS)/delay_supply.log 2>&1; \
	  status=$$?; cat $(RECORDS)/delay_supply.log; exit $$status

# Peak current of the parallel junction with the oxide 3% thin, at 1.32 V
read-current: all layout
	mkdir -p $(RECORDS)
	signoff sim -j $(JOBS) --out $(RECORDS)/read_current recorded/records.toml read_current \
	  --corner tt,slow,fast,sf,fs --at temp=-40,125 --at vdd=1.32 > $(RECORDS)/read_current.log 2>&1; \
	  status=$$?; cat $(RECORDS)/read_current.log; exit $$status

# One restore of 0x55 and 0xAA at tt with its waveforms written out
restore-waves: all layout
	mkdir -p $(RECORDS)
	signoff sim -j $(JOBS) --out $(RECORDS)/restore_waves recorded/records.toml restore_waves \
	  --corner tt > $(RECORDS)/restore_waves.log 2>&1; \
	  status=$$?; cat $(RECORDS)/restore_waves.log; exit $$status

# The model bench on the design and on a copy with the SL return drawn at
# minimum width, with that copy's delay bench at the slow corner
model-fault: all layout
	rm -rf $(RECORDS)/model_fault $(RECORDS)/model_clean && mkdir -p $(RECORDS)/model_fault/build
	rsync -a --exclude build --exclude .git ./ $(RECORDS)/model_fault/
	cp -r $(BUILD)/models $(BUILD)/rtl $(RECORDS)/model_fault/build/
	patch -p1 -d $(RECORDS)/model_fault < tests/faults/foot_minimum_width.patch
	{ signoff sim --out $(RECORDS)/model_clean signoff/harrow_sense.toml model --corner tt && \
	  cd $(RECORDS)/model_fault && $(MAKE) --no-print-directory layout >/dev/null && \
	  signoff sim signoff/harrow_sense.toml model --corner tt && \
	  signoff sim -j $(JOBS) signoff/harrow_sense.toml delay --corner slow; } > $(RECORDS)/model_fault.log 2>&1; \
	  status=$$?; cat $(RECORDS)/model_fault.log; exit $$status

# ---------------------------------------------------------------------------
# Datasheet plots and generated table
# ---------------------------------------------------------------------------
# SIGNOFF_RUN holds the harrow_sense folder of a full sign-off run, and
# CI_RUN names that run in the plots and the table.

SIGNOFF_RUN ?= $(BUILD)/signoff
CI_RUN      ?= sign-off run in $(SIGNOFF_RUN)

datasheet:
	$(PYTHON) -m harrow_sense.datasheet --signoff-run $(SIGNOFF_RUN) --ci-run '$(CI_RUN)' \
	  --records $(RECORDS) --doc doc

clean:
	rm -rf $(BUILD)
