# ---------------------------------------------------------------------------
# Makefile  build, tests and sign-off of harrow-sense
# ---------------------------------------------------------------------------

JOBS    ?= $(shell nproc)
BUILD   := build
VENV    := $(BUILD)/venv
PYTHON  := $(VENV)/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# signoff's command benches call python3, which must be the environment's
export PATH := $(abspath $(VENV))/bin:$(PATH)
export PDK  := ihp-sg13g2

.PHONY: all venv osdi rtl layout layout-png tables wiring pytest signoff test read clean \
        energy-split offset-conditions offset-200 offset-fast offset-nominal tmr50-mismatch done-sweep crossings no-feedback \
        delay-supply read-current restore-waves sen-cut model-fault datasheet

all: venv osdi rtl

# ---------------------------------------------------------------------------
# Python environment
# ---------------------------------------------------------------------------
# The system python may be externally managed (PEP 668), so every package
# goes into a virtual environment of the project's own.

venv: $(VENV)/.installed

$(VENV)/.installed:
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check \
	  pytest gdstk klayout numpy matplotlib
	touch $@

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

# The kit's PCells run in KLayout's Python module, which the environment holds.

layout: venv
	$(PYTHON) layout/draw_core.py

layout-png: layout
	$(PYTHON) layout/plot_core.py

# Wiring and pair couplings of the drawn cells, from their extracted netlists
wiring: all layout
	signoff extract --out $(BUILD)/wiring/extract --to $(BUILD)/wiring signoff/harrow_sense_core.toml
	$(PYTHON) -m harrow_sense.wiring $(BUILD)/wiring/redsa.spice $(BUILD)/wiring/ctx_select.spice \
	  | tee $(BUILD)/wiring/wiring.log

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

read: all layout
	signoff sim -j $(JOBS) signoff/harrow_sense.toml restore delay --corner tt

# ---------------------------------------------------------------------------
# Recorded runs (outside CI, results in harrow-sense recorded runs)
# ---------------------------------------------------------------------------
# offset-conditions, offset-200, crossings and no-feedback simulate the
# schematic with estimated wire loads, so that they need no layout and
# compare with each other. The others take redsa and ctx_select from the
# drawn core.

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

# TMR 50% with 40 mismatch samples on the drawn core: at fast and sf, where
# the junction bias leaves the least signal, and at fs, where the C-node
# pull-down meets the output precharge at SEN's fall
tmr50-mismatch: all layout
	mkdir -p $(RECORDS)
	for corner in fast sf fs; do \
	  signoff sim -j $(JOBS) --out $(RECORDS)/tmr50_$$corner signoff/harrow_sense.toml tmr50 --corner $$corner --samples 40; \
	done | tee $(RECORDS)/tmr50_mismatch.log

# Offset with 40 mismatch samples at the fast corner, on the drawn core
offset-fast: all layout
	mkdir -p $(RECORDS)
	signoff sim -j $(JOBS) --out $(RECORDS)/offset_fast signoff/harrow_sense.toml offset --corner fast \
	  | tee $(RECORDS)/offset_fast.log

# Offset without mismatch at the five corners, on the drawn core
offset-nominal: all layout
	mkdir -p $(RECORDS)
	signoff sim -j $(JOBS) --out $(RECORDS)/offset_nominal signoff/harrow_sense.toml offset \
	  --corner tt,slow,fast,sf,fs --samples 0 > $(RECORDS)/offset_nominal.log 2>&1; \
	  status=$$?; cat $(RECORDS)/offset_nominal.log; exit $$status

# done's edges in reads 0.01% of R_P apart across the nominal trip point at
# the slow corner, on the drawn core
done-sweep: all layout
	mkdir -p $(RECORDS)
	signoff sim --out $(RECORDS)/done_trip signoff/harrow_sense.toml offset --corner slow --samples 0 \
	  > $(RECORDS)/done_trip.log 2>&1 || { cat $(RECORDS)/done_trip.log; exit 1; }
	trip=$$(sed -n 's/.*[ ,]offset_pct=\([-0-9.e]*\).*/\1/p' $(RECORDS)/done_trip.log | head -n 1); \
	  [ -n "$$trip" ] || { echo "no offset_pct in $(RECORDS)/done_trip.log"; exit 1; }; \
	  points=$$($(PYTHON) -c "print(','.join(f'{($$trip + 0.01 * step) / 100:.6f}' for step in range(-10, 11)))"); \
	  echo "nominal trip point $$trip % of R_P"; \
	  signoff sim -j $(JOBS) --out $(RECORDS)/done_sweep recorded/records.toml done_sweep --corner slow \
	    --at d=$$points | tee $(RECORDS)/done_sweep.log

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

# A 1% read whose SEN is cut short by START, at slow and at fs, -40 C,
# 1.0 V, on the drawn core
sen-cut: all layout
	mkdir -p $(RECORDS)
	signoff sim -j $(JOBS) --out $(RECORDS)/sen_cut recorded/records.toml sen_cut \
	  --corner slow,fs --at temp=-40 --at vdd=1.0 > $(RECORDS)/sen_cut.log 2>&1; \
	  status=$$?; cat $(RECORDS)/sen_cut.log; exit $$status

# The model bench on the design and on a copy with the SL return drawn at
# minimum width, with that copy's delay bench at the slow corner
model-fault: all layout
	rm -rf $(RECORDS)/model_fault $(RECORDS)/model_clean && mkdir -p $(RECORDS)/model_fault/build
	rsync -a --exclude build --exclude .git ./ $(RECORDS)/model_fault/
	cp -r $(BUILD)/models $(BUILD)/rtl $(RECORDS)/model_fault/build/
	patch -p1 -d $(RECORDS)/model_fault < tests/faults/foot_minimum_width.patch
	( signoff sim --out $(RECORDS)/model_clean signoff/harrow_sense.toml model --corner tt && \
	  cd $(RECORDS)/model_fault && $(MAKE) --no-print-directory layout >/dev/null && \
	  signoff sim signoff/harrow_sense.toml model --corner tt && \
	  signoff sim -j $(JOBS) signoff/harrow_sense.toml delay --corner slow ) > $(RECORDS)/model_fault.log 2>&1; \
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
