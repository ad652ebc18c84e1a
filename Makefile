PYTHON ?= .venv/bin/python
BASE_PYTHON ?= python3
CARGO ?= cargo
SIGNOFF ?= signoff
SIGNOFF_FLAGS ?=
CONFIG := signoff/domino.toml
DOMINO := target/release/domino
# Kit cells that the kit benches and their tests simulate beside our cells
KIT_CELLS := sg13g2_or4_1 sg13g2_buf_1

# The solve stage runs the z3 bridge with this interpreter, named by a path that holds in any
# working folder.
export DOMINO_PYTHON := $(if $(findstring /,$(PYTHON)),$(abspath $(PYTHON)),$(PYTHON))

.PHONY: all tools venv build cells cell extract char block signoff test lef lib

# The steps of all run one after another, in the order given.
.NOTPARALLEL:

all: tools venv build cells extract char block signoff

# Stops at once, naming what is missing, when the user has not provided a tool that the README lists.
tools:
	@SIGNOFF='$(SIGNOFF)' CARGO='$(CARGO)' BASE_PYTHON='$(BASE_PYTHON)' sh setup/check-tools.sh

venv: tools .venv/installed

.venv/installed: requirements.txt
	$(BASE_PYTHON) -m venv .venv
	.venv/bin/pip install --quiet -r requirements.txt
	touch $@

build: tools
	$(CARGO) build --release

cells: build
	$(DOMINO) build all

# Generates and extracts one cell, as a fault's build does: make cell CELL=domino_or4_fdl_1
cell: build
	@test -n "$(CELL)" || { echo "make cell needs CELL=name"; exit 2; }
	$(DOMINO) build $(CELL)
	$(SIGNOFF) extract $(CONFIG) $(CELL)

extract:
	$(SIGNOFF) extract $(CONFIG)
	$(SIGNOFF) extract $(CONFIG) $(KIT_CELLS)

# Characterises every cell at both corners into build/lib/, from the netlists that extract wrote.
char: build
	$(DOMINO) char all

# Places, clocks and routes blocks/every_cell in ORFS with the committed LEF and Liberty and the GDS
# that cells built. Its 6_final.odb and 6_final.gds are signoff's [routed] entry.
BLOCK_WORK ?= build/block
block: venv
	$(PYTHON) blocks/every_cell/block.py --work $(BLOCK_WORK) --cores 2

signoff:
	$(SIGNOFF) run $(CONFIG) $(SIGNOFF_FLAGS)

# The Python tests run side by side, one worker for each core that the process may use. loadgroup
# hands them out one at a time, except that the tests of one xdist_group go to one worker together.
test: tools venv
	$(CARGO) test --release
	$(PYTHON) -m pytest -q -n auto --dist loadgroup --durations=5 tests
	@echo "Open items (signoff/pending):"
	@sed -e '/^#/d' -e '/^$$/d' signoff/pending

# Run this only after a deliberate rebuild, since the rebuilt check compares lef/ with build/lef/.
lef:
	mkdir -p lef
	cp build/lef/*.lef lef/

# Run this only after a deliberate change, since the rebuilt check compares lib/ with build/lib/.
# The Verilog models take their delays from the typical Liberty that it copies.
lib: char
	mkdir -p lib
	cp build/lib/*.lib lib/
	$(DOMINO) verilog all

# Reads every committed LEF in OpenROAD and checks that each pin of each domino cell has an access point.
.PHONY: access
access: venv
	$(PYTHON) blocks/pin_access/pin_access.py lef/*.lef

# Builds tests/cases/or16_cmf_case, the sixteen-input stand-in, with the committed count, then runs DRC
# and LVS on it. It stays out of CI, since z3 gives up at 23 sites after about 6 minutes
# (plan:generator:or16_case on signoff/pending).
.PHONY: study-or16
study-or16: build
	$(DOMINO) build or16_cmf_case --cells tests/cases --build build/study-or16
	$(SIGNOFF) run tests/cases/or16_signoff/or16_signoff.toml --only drc,lvs -D build=build/study-or16

# Generates, extracts and measures every variant under doc/studies/or4_sizing/cells, beside the
# extracted sg13g2_or4_1, and rewrites the study's results.md. It takes a few minutes on three cores.
.PHONY: study-or4
study-or4: venv
	$(BASE_PYTHON) doc/studies/or4_sizing/study.py --domino $(DOMINO) --signoff $(SIGNOFF)

# Writes domino_or4_fdl_1 at nine evaluation widths, in one finger and folded into two, then generates,
# extracts and measures each at both corners and rewrites doc/studies/nfoot.md. It stays out of CI: each
# build keeps z3 busy on one core for 9 to 23 minutes, and the whole study took 49 minutes on three cores.
.PHONY: study-nfoot
study-nfoot: build venv
	$(BASE_PYTHON) doc/studies/nfoot/study.py --domino $(DOMINO) --signoff $(SIGNOFF)

# Writes doc/datasheets/CELL.md and its plot for every cell, from the committed views and the
# specification table that the last `make signoff` left in build/signoff/domino/spec/.
.PHONY: datasheets
datasheets: build
	$(DOMINO) datasheet all
