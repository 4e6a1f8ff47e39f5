# ------------------------------------------------------------------------------
# Makefile    raktia channel: simulation, logic, tests and sign-off
# ------------------------------------------------------------------------------

CORNER  ?= tt
INPUT   ?= 5e-9
FRAMES  ?= 4000
RANGE   ?= 0
CONFIG  := signoff/raktia.toml
VENV    := build/venv
PYTHON  := $(VENV)/bin/python
STAMP   := $(VENV)/installed
RUNS    := build/signoff/raktia.sim
LOGIC   := build/logic/phase_sequencer.spice
RTL_SIM := build/logic/bench
VVP     := build/logic/offset_sequencer.vvp
LAYOUT  := build/layout/ota.gds
CELLS   := ota integrator cds_sampler buffer bias_tree overrange
SCRIPTS := core overrange cds_sampler buffer bias_tree
DRAWN   := $(CELLS:%=build/layout/%.oriented.spice)
PLOT_PY ?= $(PYTHON_EXE)

# Benches run their measurement as python3 -m raktia.*, so the environment's
# interpreter comes first on PATH.
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all setup sim noise noise-check logic logic-check cosim-check flow test signoff layout extract model datasheet schematic datasheet-record clean

all: logic test

# ------------------------------------------------------------------------------
# Set-up
# ------------------------------------------------------------------------------

setup: $(STAMP) $(LOGIC) $(VVP) $(DRAWN)

$(STAMP): requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --no-cache-dir -r requirements.txt
	touch $@

# ------------------------------------------------------------------------------
# Channel runs
# ------------------------------------------------------------------------------

sim: setup
	signoff sim $(CONFIG) channel --corner $(CORNER)

# The datasheet's noise figure comes from this run
noise: setup
	signoff sim $(CONFIG) noise --corner $(CORNER)
	@for log in $(RUNS).noise/spec/noise/$(CORNER)_*/post.log; do echo "== $$log"; cat $$log; done
	$(PYTHON) scripts/plots/noise_terms.py doc/figures/noise_$(CORNER).png $(CORNER) $(RUNS).noise/spec/noise/$(CORNER)_*

# The transient check of the estimator's transfers, outside CI. It fails unless
# every case lies within 20% of the estimator. The crossing ss, 1.62 V, 70 C:
#   make noise-check CORNER=ss_0C AT="--at vdd=1.62 --at temp=70"
AT ?=

noise-check: setup
	signoff sim $(CONFIG) noisecheck --corner $(CORNER) $(AT); \
	  status=$$?; cat $(RUNS).noisecheck/spec/noisecheck/*/command.log; exit $$status
	grep -qx 'within = 1' $(RUNS).noisecheck/spec/noisecheck/*/command.log

# ------------------------------------------------------------------------------
# Phase sequencer
# ------------------------------------------------------------------------------

logic: $(LOGIC)
	scripts/logic/run_bench.sh $(RTL_SIM)
	grep -qx 'failures = 0' $(RTL_SIM)/bench.log
	grep -qx 'unknown_outputs = 0' $(RTL_SIM)/bench.log

$(LOGIC): rtl/phase_sequencer.sv scripts/logic/synth.tcl scripts/logic/json_to_spice.py
	mkdir -p build/logic
	TMPDIR=/tmp yosys -q -l build/logic/yosys.log -c scripts/logic/synth.tcl
	python3 scripts/logic/json_to_spice.py build/logic/phase_sequencer.json $@

# The sequencer's RTL compiled for Icarus, which the offset bench runs inside
# ngspice (d_cosim)
$(VVP): rtl/phase_sequencer.sv benches/offset_sequencer.sv
	mkdir -p build/logic
	iverilog -g2012 -s offset_sequencer -o $@ benches/offset_sequencer.sv rtl/phase_sequencer.sv

logic-check: $(STAMP) $(LOGIC) $(VVP)
	$(PYTHON) tests/logic/check_spice.py
	$(PYTHON) tests/logic/check_spice.py --cosim

# The offset bench and the d_cosim check in a clone of HEAD under a folder with
# capitals, with and without the .vvp
cosim-check:
	scripts/ci/cosim_check.sh

# The stock OpenROAD flow, with slacks and violations of the routed block
flow:
	scripts/flow/run.sh build/flow
	$(PLOT_PY) scripts/plots/layout_png.py build/flow/results/sky130hd/phase_sequencer/base/6_final.gds \
	  doc/figures/sequencer_layout.png "the stock OpenROAD flow (make flow)" 640

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

test: setup
	$(PYTHON) -m pytest -q tests

signoff: setup
	signoff run $(CONFIG)
	signoff run signoff/core.toml

# ------------------------------------------------------------------------------
# Drawn cells
# ------------------------------------------------------------------------------
# The cells are redrawn on every call, because a planted fault patches their
# sources in a copy whose file times are not to be trusted.
$(LAYOUT):
	$(MAKE) layout

layout:
	mkdir -p build/layout
	rm -f build/layout/*.gds
	for script in $(SCRIPTS); do \
	  magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/$$script.tcl \
	    > build/layout/$$script.log 2>&1 < /dev/null || exit 1; \
	  ! grep -i '^error' build/layout/$$script.log || exit 1; \
	  $(PLOT_PY) scripts/plots/layout_png.py build/layout/$$script.gds doc/figures/$${script}_layout.png \
	    "layout/$$script.tcl (make layout)" || exit 1; \
	done

# The benches simulate Magic's extraction with each MOS's source on its rail
# (scripts/layout/orient.py).
$(DRAWN) &:
	$(MAKE) extract

extract: layout
	signoff extract scripts/layout/extract.toml
	for cell in $(CELLS); do \
	  python3 scripts/layout/orient.py build/extracted/$$cell.spice build/layout/$$cell.oriented.spice || exit 1; \
	done

# ------------------------------------------------------------------------------
# Model
# ------------------------------------------------------------------------------
# The record rides on the model bench's block runs at the corner, which also
# compare the model with a short transistor channel.
model: setup
	$(PYTHON) -m raktia.model check --corner="$(CORNER)" --input="$(INPUT)" --frames="$(FRAMES)" --range="$(RANGE)"
	RAKTIA_MODEL_RECORD=$(INPUT),$(FRAMES),$(RANGE) signoff sim $(CONFIG) model --corner $(CORNER); \
	  status=$$?; cat $(RUNS).model/spec/model/$(CORNER)/command.log; exit $$status

# ------------------------------------------------------------------------------
# Datasheet
# ------------------------------------------------------------------------------
# make datasheet writes doc/datasheet.md from the recorded run named in
# doc/runs/current. A new record takes a sign-off run (make signoff), the
# schematic runs of the benches that hold drawn cells (make schematic) and the
# noise figure (make noise CORNER=ss_0C) of one commit, then
#   make datasheet-record NAME=... DESCRIPTION="..." SCHEMATIC_DESCRIPTION="..."
RECORD    ?= doc/runs/$(shell cat doc/runs/current 2>/dev/null)
RUN       ?= build/signoff/raktia
CORE      ?= build/signoff/core
SCHEMATIC := channel offset startup noise stability steps ota model buffer overrange ranges

datasheet: $(STAMP)
	$(PYTHON) scripts/datasheet/build.py $(RECORD) doc/datasheet.md

# A row that a schematic run misses is reported at the end, after every bench
# has run, so that the record holds all of them.
schematic: setup
	status=0; for bench in $(SCHEMATIC); do \
	  signoff sim $(CONFIG) $$bench --schematic || { echo "schematic: $$bench missed a row or failed"; status=1; }; \
	done; exit $$status

datasheet-record: $(STAMP)
	$(PYTHON) scripts/datasheet/record.py --name $(NAME) --run $(RUN) --core $(CORE) \
	  --description "$(DESCRIPTION)" --schematic-description "$(SCHEMATIC_DESCRIPTION)" \
	  --schematic $(foreach bench,$(SCHEMATIC),$(RUNS).$(bench))
	echo $(NAME) > doc/runs/current
	$(MAKE) datasheet RECORD=doc/runs/$(NAME)

clean:
	rm -rf build
