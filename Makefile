PYTHON ?= python3
VENV := .venv
HUNT := $(VENV)/bin/python -m hunt.cli
CELLS := cdu_sinks cdu_sources
CONFIGS := cdba biasgen cdba_biased
SOURCES := $(wildcard hunt/*.py hunt/compiler/*.py)
TABLE_SOURCES := $(addprefix hunt/gmid/,build.py corners.py mismatch.py raw.py spice.py sweep.py) hunt/kit.py \
  $(wildcard hunt/gmid/decks/*.cir signoff/*.limits.toml)
TABLES := build/gmid/manifest.json
SIZER_SOURCES := $(wildcard hunt/sizer/*.py) hunt/netlist.py hunt/cli.py hunt/kit.py hunt/gmid/table.py hunt/gmid/mismatch.py
SIZE := build/size/biasgen.json build/size/buffer.json build/size/cdu.json

BLOCKS := biasgen
GDS := $(CELLS:%=build/gds/%.gds) $(BLOCKS:%=build/gds/%.gds)
SAMPLE_BLOCKS := sample_block
NETLISTS := $(CELLS:%=build/netlist/%.spice) build/netlist/sample_pair.spice $(SAMPLE_BLOCKS:%=build/netlist/%.spice) \
  build/netlist/cdu.spice \
  build/netlist/buffer.spice build/netlist/biasgen.spice
SAMPLES := build/gds/samples/.written

.PHONY: all venv tables plots accuracy bench size views netlists lock test signoff samples-signoff clean cdu-op cdu-study \
  biasgen-montecarlo biasgen-study biasgen-compare

.DELETE_ON_ERROR:

all: signoff

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@

venv: $(VENV)/.installed

# gm/ID tables and mismatch fit of every corner in the limits files
$(TABLES): $(TABLE_SOURCES) $(VENV)/.installed
	$(HUNT) tables -o build/gmid

tables: $(TABLES)

# figures of doc/gmid.md and pictures of the test-cell library's blocks, committed; matplotlib is only needed here
plots: $(TABLES) $(SAMPLES) $(BLOCKS:%=build/gds/%.gds)
	$(VENV)/bin/pip install --quiet -e '.[test,plot]'
	$(HUNT) plots -o doc/gmid
	$(HUNT) picture $(SAMPLE_BLOCKS:%=build/gds/samples/%.gds) $(BLOCKS:%=build/gds/%.gds) -o doc/layout

# lookups against direct ngspice operating points, outside CI
accuracy: $(TABLES)
	$(VENV)/bin/python benches/gmid_accuracy.py

bench: $(TABLES)
	$(VENV)/bin/python benchmarks/lookup_speed.py

# each block at every corner; a missed target must stand in signoff/pending. The unit is held at the
# generator's output at every corner and against the window that the buffer's spread narrows.
build/size/cdu.json: designs/cdu/cdu.toml designs/cdu/cdu.spice signoff/pending $(TABLES) $(SIZER_SOURCES) \
  build/size/biasgen.json build/size/buffer.json
	$(HUNT) size cdu -o $@ --pending signoff/pending

build/size/buffer.json: designs/buffer/buffer.toml designs/buffer/buffer.spice signoff/pending $(TABLES) $(SIZER_SOURCES)
	$(HUNT) size buffer -o $@ --pending signoff/pending

build/size/biasgen.json: designs/biasgen/biasgen.toml designs/biasgen/biasgen.spice signoff/pending $(TABLES) \
  $(SIZER_SOURCES)
	$(HUNT) size biasgen -o $@ --pending signoff/pending

size: $(SIZE)

build/netlist/cdu.spice: build/size/cdu.json
	$(HUNT) netlist cdu -o $@

build/netlist/buffer.spice: build/size/buffer.json
	$(HUNT) netlist buffer -o $@

build/netlist/biasgen.spice: build/size/biasgen.json
	$(HUNT) netlist biasgen -o $@

# the same with the loops broken (the FVF loops at the follower drains, the buffer's at its followers' gates)
build/probe/%.spice: build/size/%.json
	$(HUNT) netlist $* --probe -o $@

build/gds/%.gds: designs/cdu/%.toml $(VENV)/.installed $(SOURCES)
	$(HUNT) layout $< -o $@

# a sized block, from its placement file and its size file
build/gds/biasgen.gds: designs/biasgen/layout.toml build/size/biasgen.json $(VENV)/.installed $(SOURCES)
	$(HUNT) layout biasgen -o $@

build/netlist/%.spice: designs/cdu/%.toml $(VENV)/.installed $(SOURCES)
	$(HUNT) netlist $< -o $@

build/netlist/%.spice: designs/samples/%.toml $(VENV)/.installed $(SOURCES)
	$(HUNT) netlist $< -o $@

# a block's netlist also follows the group descriptions of its arrays
$(SAMPLE_BLOCKS:%=build/netlist/%.spice): $(wildcard designs/samples/*.toml)

# the test-cell library, one GDS a cell
$(SAMPLES): designs/samples/library.toml $(wildcard designs/samples/*.toml) $(VENV)/.installed $(SOURCES)
	$(HUNT) samples $< -o $(@D)
	touch $@

views: $(GDS) $(NETLISTS) build/probe/cdu.spice build/probe/buffer.spice $(SAMPLES)

# committed copies of the generated netlists, which signoff holds equal to the rebuilt ones
netlists: $(NETLISTS)
	cp $(NETLISTS) netlists/

lock:
	rsync -rl --exclude pending ../shared/lock/ .

test: $(VENV)/.installed $(TABLES)
	$(VENV)/bin/python -m pytest -q

# the test-cell library has no rows of the specification
samples-signoff: views
	signoff run signoff/samples.toml --only drc,lvs,rebuilt

signoff: views
	@status=0; for config in $(CONFIGS); do \
	  signoff run signoff/$$config.toml || status=1; \
	done; \
	$(MAKE) --no-print-directory samples-signoff || status=1; \
	exit $$status

clean:
	rm -rf build

cdu-op:
	designs/cdu/cdu_op.sh tt 27

# the gain-enhanced FVF study, outside CI
cdu-study: $(VENV)/.installed
	$(VENV)/bin/python benches/cdu_study.py

# the generator's IOUT over 200 mismatch draws at four corners on the committed netlist, outside CI;
# the tests read the committed results and refuse them once the netlist changes
biasgen-montecarlo: $(VENV)/.installed
	$(HUNT) montecarlo biasgen -o tests/cases/biasgen_montecarlo.txt

# the generator's figures on the extracted netlist beside the schematic's, once signoff has run it, and IOUT at
# tt on a second extraction with the resistance of wires and contacts
biasgen-compare: $(VENV)/.installed
	signoff sim signoff/biasgen.toml dc startup --schematic --samples 0
	signoff extract signoff/biasgen_wires.toml biasgen
	$(HUNT) wires biasgen
	$(HUNT) compare biasgen --pending signoff/pending

# the generator's spread by device group, supply step and resistor levels, outside CI
biasgen-study: $(TABLES)
	$(VENV)/bin/python benches/biasgen_study.py
