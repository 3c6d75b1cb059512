# ---------------------------------------------------------------------------
# Makefile  build, tests and sign-off of harrow-sense
# ---------------------------------------------------------------------------

PYTHON  ?= python3
JOBS    ?= $(shell nproc)
BUILD   := build
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all osdi rtl tables pytest signoff test read clean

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
# Sizing tables
# ---------------------------------------------------------------------------

tables:
	$(PYTHON) -m harrow_sense.sizing --out $(BUILD)/sizing

# ---------------------------------------------------------------------------
# Tests and sign-off
# ---------------------------------------------------------------------------

pytest: all
	$(PYTHON) -m pytest -q tests

signoff: all
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run -j $(JOBS) $$config || exit 1; \
	done

test: pytest signoff

read: all
	signoff sim -j $(JOBS) signoff/harrow_sense.toml restore delay --corner tt

clean:
	rm -rf $(BUILD)
