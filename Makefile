# ------------------------------------------------------------------------------
# Makefile    raktia channel: simulation, logic, tests and sign-off
# ------------------------------------------------------------------------------

CORNER  ?= tt
CONFIG  := signoff/raktia.toml
PYTHON  ?= python3
RUNS    := build/signoff/raktia.sim
LOGIC   := build/logic/phase_sequencer.spice

.PHONY: all sim noise logic logic-check test signoff layout extract model datasheet clean

all: logic test

# ------------------------------------------------------------------------------
# Channel runs
# ------------------------------------------------------------------------------

sim: $(LOGIC)
	signoff sim $(CONFIG) channel --corner $(CORNER)

noise:
	signoff sim $(CONFIG) noise --corner $(CORNER)
	@cat $(RUNS).noise/spec/noise/$(CORNER)/post.log

# ------------------------------------------------------------------------------
# Phase sequencer
# ------------------------------------------------------------------------------

logic: $(LOGIC)

$(LOGIC): rtl/phase_sequencer.sv scripts/logic/synth.tcl scripts/logic/json_to_spice.py
	mkdir -p build/logic
	TMPDIR=/tmp yosys -q -l build/logic/yosys.log -c scripts/logic/synth.tcl
	$(PYTHON) scripts/logic/json_to_spice.py build/logic/phase_sequencer.json $@

logic-check: $(LOGIC)
	$(PYTHON) tests/logic/check_spice.py

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

test:
	$(PYTHON) -m pytest -q tests

signoff: $(LOGIC)
	signoff run $(CONFIG)

# ------------------------------------------------------------------------------
# Drawn core
# ------------------------------------------------------------------------------
layout:
	mkdir -p build/layout
	rm -f build/layout/*.gds
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/core.tcl > build/layout/magic.log 2>&1 < /dev/null
	! grep -i '^error' build/layout/magic.log
	$(PYTHON) scripts/plots/core_layout.py build/layout/core.gds doc/figures/core_layout.png

extract: layout
	signoff extract signoff/core.toml

# ------------------------------------------------------------------------------
# Not built yet
# ------------------------------------------------------------------------------

model datasheet:
	@echo "make $@: not built yet (listed in signoff/pending)" >&2
	@exit 1

clean:
	rm -rf build
