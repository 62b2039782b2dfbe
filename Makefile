# ulvbootlabs: `make all` sets up and builds/signs off/reports the whole library, then judges the map of the brief;
# `make test` runs the same, then the tests.
PYTHON ?= $(shell command -v python3.11 || command -v python3)
VENV   := build/venv
BIN    := $(VENV)/bin
JOBS   ?= $(shell nproc)

.PHONY: all setup library block views update-views datasheets junction test taps grade tables brief unmet release clean

all: library
	$(BIN)/ulvbootlabs block -j $(JOBS)
	$(BIN)/ulvbootlabs brief

$(BIN)/ulvbootlabs: pyproject.toml
	@command -v $(PYTHON) >/dev/null || { echo "need $(PYTHON)"; exit 1; }
	$(PYTHON) -m venv --clear $(VENV)
	$(BIN)/pip install -q --upgrade pip
	$(BIN)/pip install -q -e '.[test]'
	@touch $@

# Hdl21 + sky130-hdl21 in a venv of their own (the netlist writer runs in it; src/ulvbootlabs/netlist/hdl.py).
# If they will not install, no stamp is written and the plain CDL writer takes over (said here and by `build`).
HDL_VENV := build/hdl-venv
HDL_PKGS := hdl21==7.0.0 sky130-hdl21==7.0.0
$(HDL_VENV)/installed:
	@command -v $(PYTHON) >/dev/null || { echo "need $(PYTHON)"; exit 1; }
	$(PYTHON) -m venv $(HDL_VENV)
	$(HDL_VENV)/bin/pip install -q $(HDL_PKGS) && touch $@ \
	  || echo "NOTE: Hdl21 did not install into $(HDL_VENV); netlists come from the plain CDL writer"

# The kit first, before the venv is made: $(PDK_ROOT)/sky130A must be the kit the project knows (src/ulvbootlabs/kit.py,
# stdlib only), else one `nokit:` line and a stop. The venv is made only after the check has passed.
.PHONY: kit
kit:
	@test -n "$(PYTHON)" || { echo "need python3.11 (or python3)"; exit 1; }
	@PYTHONPATH=src $(PYTHON) -m ulvbootlabs.kit

setup: kit
	@$(MAKE) --no-print-directory $(BIN)/ulvbootlabs $(HDL_VENV)/installed

# Build and sign off every cell, then characterize it and check the regenerated views against views/, then the
# junction safety of the bootstrapped drivers (fails if any node goes past the derived limit; build/reports/junction.md).
library: setup
	$(BIN)/ulvbootlabs build -j $(JOBS)
	$(BIN)/ulvbootlabs views -j $(JOBS)
	@mkdir -p build/reports
	$(BIN)/python -m ulvbootlabs.verify.junction -j $(JOBS) > build/reports/junction.log \
	  || { tail -n 60 build/reports/junction.log; echo "junction safety FAILED (build/reports/junction.md)"; exit 1; }
	@grep -m1 '^Overall' build/reports/junction.md

# The block: OpenROAD places and routes every cell of both builds (tests/cases/ulvb_block.v); timing at tt/ss,
# both DRC decks and LVS on the merged GDS. Outputs in build/block (report.md). Draws any cell not yet drawn.
block: setup
	$(BIN)/ulvbootlabs block -j $(JOBS)

views: setup
	$(BIN)/ulvbootlabs views -j $(JOBS)

# After a deliberate change to a cell: regenerate views/ (LEF, Liberty, Verilog) and commit it.
update-views: setup
	$(BIN)/ulvbootlabs views -j $(JOBS) --update

# One-page datasheets (docs/datasheets), with the kit's inv_16/buf_8/clkbuf_16 on the same bench.
datasheets: setup
	$(BIN)/ulvbootlabs datasheets

# Junction safety of the bootstrapped drivers (tt/ss/ff, 0.3-0.5 V) alone: writes reports/junction.md to commit.
# `make all` and `make test` run the same check (into build/reports) and fail if a node is past the limit.
junction: setup
	mkdir -p reports
	$(BIN)/python -m ulvbootlabs.verify.junction -j $(JOBS); rc=$$?; cp build/reports/junction.md reports/junction.md; exit $$rc

# Grade one cell folder for one lab: make grade LAB=lab4 CELL=labs/lab4/stub (GRADE_JOBS worker processes).
GRADE_JOBS ?= 2
grade: setup
	@test -n "$(LAB)" -a -n "$(CELL)" || { echo "usage: make grade LAB=lab1..lab4 CELL=path/to/cell-folder"; exit 2; }
	$(BIN)/ulvbootlabs grade $(LAB) $(CELL) -j $(GRADE_JOBS)

# The comparison tables (sleep leakage; Lab 3/4 driver delays), written to reports/ to commit.
tables: setup
	$(BIN)/ulvbootlabs tables -j $(JOBS)

taps: setup
	$(BIN)/ulvbootlabs taps

# The tests rebuild and sign off every cell and the block, then run the unit and planted-fault tests.
test: library
	$(BIN)/ulvbootlabs block -j $(JOBS)
	$(BIN)/ulvbootlabs brief
	$(BIN)/pytest -q -n $(JOBS) tests

# The map of the brief (tech/brief.toml: every item of the statement of work and the house rules of verification)
# judged on the last run's records, one check per row; `make all` and `make test` run it after the other stages.
brief: setup
	$(BIN)/ulvbootlabs brief

# The list of figures not yet met (unmet.toml), with the last run's state of each row.
unmet: setup
	@$(BIN)/ulvbootlabs unmet

# A release is cut only while unmet.toml holds no row, and only after the whole test passes: then the commit is
# packed into build/release. UNMET_LIST=FILE judges another list (tests/test_unmet.py plants one with a row).
release: setup
	@$(BIN)/ulvbootlabs unmet --release $(if $(UNMET_LIST),--list $(UNMET_LIST))
	$(MAKE) test
	@mkdir -p build/release
	git archive --format=tar.gz -o build/release/ulvbootlabs-$$(git describe --always --dirty).tar.gz HEAD
	@echo "wrote build/release/ulvbootlabs-$$(git describe --always --dirty).tar.gz"

clean:
	rm -rf build
