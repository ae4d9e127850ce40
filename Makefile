SFCELLS := target/release/sfcells
PYTHON ?= python3
export FLOW_HOME ?= /opt/orfs/flow
CELL_LIST := signoff/cells.toml
ROWS := $(shell $(PYTHON) -c 'import tomllib; print(" ".join(name for name in tomllib.load(open("$(CELL_LIST)", "rb"))["library"]["cells"] if name.startswith("sf_row_")))')

.PHONY: all gds views test example signoff check clean

all: gds

gds:
	cargo build --release
	$(SFCELLS) build

# copy the generated LEF and row netlists to their committed places
views: gds
	cp build/lef/*.lef lef/
	for row in $(ROWS); do mkdir -p cells/$$row && cp build/rows/$$row.spice cells/$$row/$$row.spice; done

test: gds
	@date -u +"== %H:%M:%S  cargo test"
	cargo test --release
	@date -u +"== %H:%M:%S  pytest"
	$(PYTHON) -m pytest -q tests --ignore=tests/hand
	@date -u +"== %H:%M:%S  pad-ring example"
	$(PYTHON) examples/padring/run.py
	@date -u +"== %H:%M:%S  core-edge assemblies"
	$(PYTHON) tests/edge/core_edge.py

# place and route the committed abstracts beside kit pads
example:
	$(PYTHON) examples/padring/run.py

signoff: gds
	signoff run signoff/sfcells.toml

# the hand checks and the energy-delay rows read the runs that sign-off leaves
check: test
	@date -u +"== %H:%M:%S  signoff run"
	signoff run signoff/sfcells.toml
	@date -u +"== %H:%M:%S  hand checks of the benches"
	$(PYTHON) -m pytest -q -rxX tests/hand

clean:
	rm -rf build
