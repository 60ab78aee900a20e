# ==============================================================================
# Makefile : ZARDO build, lane run and checks
# ==============================================================================

BOOT_PYTHON ?= /usr/bin/python3
VENV        := build/venv
PYTHON      := $(VENV)/bin/python
CORNER      ?= tt_0v700_25c
WIRE_JOBS   ?= 3
WIRE_OUT    ?= build/wire
WIRE_BASE   ?= build/signoff/zardo
CROSS_JOBS  ?= 3
CROSS_OUT   ?= build/crossings
STEP_MAX    ?= 1e-12
STEP_OUT    ?= build/runs/step
CORNERS     := tt_0v700_25c ss_0v665_100c ff_0v735_0c
export OPENBLAS_NUM_THREADS := 1

.PHONY: all venv build tables channels lane short blocks review select check test pending signoff plots clean training model-speed bathtub \
        wire-study wire-report crossings datasheet flow layout-png step-check

all: build

# ------------------------------------------------------------------------------
# Python environment
# ------------------------------------------------------------------------------

venv: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(BOOT_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --no-cache-dir --upgrade pip
	$(PYTHON) -m pip install --quiet --no-cache-dir -e ".[test]"
	touch $@

# ------------------------------------------------------------------------------
# Generated views, rebuilt here and compared with the committed ones by signoff
# ------------------------------------------------------------------------------

build: tables channels

tables: venv
	$(PYTHON) tables/sweep_devices.py build/tables

channels: venv
	$(PYTHON) -m zardo_sim.ladder build/channels

# ------------------------------------------------------------------------------
# Main jobs: the transistor lane and the blocks bench at one corner
# ------------------------------------------------------------------------------

lane: venv
	$(PYTHON) benches/tx.py lane --corner $(CORNER) --out build/runs/lane/$(CORNER) \
	    --eye-png build/runs/lane/$(CORNER)/eye_long.png

short: venv
	$(PYTHON) benches/tx.py short --corner $(CORNER) --out build/runs/short/$(CORNER) \
	    --eye-png build/runs/short/$(CORNER)/eye_short.png

blocks: venv
	$(PYTHON) benches/tx.py blocks --corner $(CORNER) --out build/runs/blocks/$(CORNER)

review: venv
	$(PYTHON) benches/tx.py review --corner $(CORNER) --out build/runs/review/$(CORNER)

select: venv
	$(PYTHON) benches/tx.py select --corner $(CORNER) --out build/runs/select/$(CORNER)

plots: venv
	$(PYTHON) -m zardo_sim.ladder --plot doc/plots/channels.png

# ------------------------------------------------------------------------------
# Step check: the lane bench at each corner with its clock-only, long and
# short runs at STEP_MAX and no coarser retry, the corners side by side, each
# in its own process and folder. The block decks keep their own steps. Its
# figures stand beside those of CI's lanes at 2.5 ps.
# ------------------------------------------------------------------------------

step-check: venv
	@pids=""; for corner in $(CORNERS); do \
	    mkdir -p $(STEP_OUT)/$$corner; \
	    $(PYTHON) benches/tx.py lane --corner $$corner --out $(STEP_OUT)/$$corner --max-step $(STEP_MAX) \
	        --eye-png $(STEP_OUT)/$$corner/eye_long.png \
	        > $(STEP_OUT)/$$corner/figures.txt 2> $(STEP_OUT)/$$corner/progress.log & \
	    pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for corner in $(CORNERS); do \
	    echo "== $$corner, maximum step $(STEP_MAX) s"; cat $(STEP_OUT)/$$corner/figures.txt; \
	    tail -n 1 $(STEP_OUT)/$$corner/progress.log; \
	done; \
	exit $$status

# Long-channel bathtub and lane eyes by corner, from a finished signoff run
bathtub: RUN ?= build/signoff/zardo
bathtub: venv
	$(PYTHON) benches/margin_scan.py --run $(RUN) --png doc/plots/bathtub_long.png --eyes doc/plots

# ------------------------------------------------------------------------------
# Link model: FFE training at the typical corner's driver, loop speed
# ------------------------------------------------------------------------------

training: venv
	$(PYTHON) benches/link_runs.py --corner tt_0v700_25c --out build/runs/link/training --train --plots doc/plots

model-speed: venv
	$(PYTHON) -m zardo.link --speed

# ------------------------------------------------------------------------------
# Wire-load study: every bench and corner at wire = 2, against a whole signoff run
# ------------------------------------------------------------------------------

wire-study: venv
	$(PYTHON) benches/wire_study.py --out $(WIRE_OUT) --jobs $(WIRE_JOBS)

wire-report: venv
	$(PYTHON) benches/wire_report.py --base $(WIRE_BASE) --wire $(WIRE_OUT) --out doc/wire_loads.rst

# ------------------------------------------------------------------------------
# Crossed corners: blocks and lane where devices and passives or supply part
# ------------------------------------------------------------------------------

crossings: venv
	$(PYTHON) benches/crossings.py --out $(CROSS_OUT) --jobs $(CROSS_JOBS) --page doc/crossings.rst

# ------------------------------------------------------------------------------
# Datasheet tables from a finished signoff run, named by LABEL
# ------------------------------------------------------------------------------

datasheet: RUN ?= build/signoff/zardo
datasheet: venv
	@test -n "$(LABEL)" || { echo 'make datasheet needs LABEL, e.g. LABEL="CI run of 1234567"' >&2; exit 2; }
	$(PYTHON) benches/datasheet_rows.py --run $(RUN) --label "$(LABEL)" --energy --out doc/datasheet_rows.rst

# ------------------------------------------------------------------------------
# Logic layout: stock OpenROAD flow, then a picture of a finished run
# ------------------------------------------------------------------------------

PYTHON_EXE ?= /opt/eda/bin/python3

flow: venv
	$(PYTHON) flow/flow.py --out build/runs/flow

layout-png: RUN ?= build/runs/flow
layout-png:
	$(PYTHON_EXE) flow/layout_png.py --run $(RUN) --png doc/plots/logic_layout.png

# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

test: venv
	$(PYTHON) -m pytest -q tests

pending:
	@echo "Open items (signoff/pending):"
	@grep -v '^#' signoff/pending | grep -v '^[[:space:]]*$$'

signoff: venv build
	signoff run signoff/zardo.toml

# signoff's verdict is the last line
check: test pending signoff

clean:
	rm -rf build
