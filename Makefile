# bisque-sense: build, simulate and sign off.
# signoff (the project's sign-off tool), ngspice 45 and the sky130A kit under $(PDK_ROOT)
# must be on the machine; `make setup` installs the Python packages and system tools used.

PYTHON ?= python3
# a failing command in a pipe (make convert) fails the target
SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
CONFIG := signoff/bisque.toml
JOBS ?= $(shell nproc)

.PHONY: help setup tables layout convert convert4096 reading sim test pytest signoff pending clean

help:
	@echo "make setup     install what the benches and tests use (apt, pip)"
	@echo "make tables    rebuild the gm/ID and delay tables in sizing/tables"
	@echo "make layout    draw build/gds/bq_ota1.gds (gdstk)"
	@echo "make convert   one 256-clock conversion of the whole circuit at tt, 27 C"
	@echo "make convert4096  one 4096-clock conversion at tt, 27 C (hours, outside CI)"
	@echo "make reading   refit the reading function f into model/reading.json (tt, no mismatch)"
	@echo "make sim BENCH=name [CORNER=tt]   one bench at one corner"
	@echo "make flow      bq_ctrl through the stock OpenROAD flow; rewrites cells/bq_ctrl_gl.spice"
	@echo "make test      the project's tests and the sign-off run"

setup:
	@if command -v apt-get >/dev/null 2>&1 && [ "$$(id -u)" = 0 ]; then \
	  apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq make patch rsync >/dev/null; fi
	$(PYTHON) -m pip install -q numpy scipy pytest gdstk docutils

tables:
	$(PYTHON) sizing/sizing.py
	$(PYTHON) sizing/delays.py

layout:
	$(PYTHON) -c "import gdstk" 2>/dev/null || $(PYTHON) -m pip install -q gdstk
	$(PYTHON) layout/bq_ota1.py build/gds/bq_ota1.gds

convert: setup
	signoff sim $(CONFIG) conv256 --corner tt --at temp=27 | grep -E "^conv256|count_error"


# one 4096-clock conversion of the whole circuit through bq_ctrl at tt, 27 C: about 4 hours
# on one thread, outside CI; its result is in the README
convert4096:
	signoff sim signoff/long.toml conv4096 --corner tt | tee build/convert4096.log

# bq_ctrl through the stock OpenROAD flow in build/ctrl_flow (about 2 minutes on 2 threads):
# prints its figures and rewrites the generated gate-level netlist cells/bq_ctrl_gl.spice
.PHONY: flow
flow:
	bash flow/ctrl_flow.sh --update

CORNER ?= tt
sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# the reading function and the trim's target, a design constant (design review R19)
# (the run judges the committed f, so it reports reading_current missed whenever f is stale:
# its exit status is not the fit's; cp fails if the run wrote no reading.json)
reading:
	-signoff sim $(CONFIG) model_fit --corner tt --samples 0
	cp build/signoff/bisque.sim.model_fit/spec/model_fit/tt/reading.json model/reading.json

pytest:
	$(PYTHON) -m pytest -q tests

# The sign-off run: SIGNOFF PASS is signed off; SIGNOFF OPEN (exit 0) means all that
# failed is in signoff/pending; SIGNOFF FAIL or ERROR fails this target.
signoff: layout
	signoff run signoff/bq_ota1.toml -j $(JOBS)
	signoff run $(CONFIG) -j $(JOBS)

pending:
	@echo "== signoff/pending: figures not met and parts not built yet =="
	@cat signoff/pending

test: setup pytest layout signoff pending

clean:
	rm -rf build
