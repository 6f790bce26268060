PYTHON ?= python3
VENV := .venv
HUNT := $(VENV)/bin/python -m hunt.cli
CELLS := cdu_sinks cdu_sources
CONFIGS := cdba biasgen cdba_biased
SOURCES := $(wildcard hunt/*.py hunt/compiler/*.py)
TABLE_SOURCES := $(addprefix hunt/gmid/,build.py corners.py mismatch.py raw.py spice.py sweep.py) hunt/kit.py \
  $(wildcard hunt/gmid/decks/*.cir signoff/*.limits.toml)
TABLES := build/gmid/manifest.json

GDS := $(CELLS:%=build/gds/%.gds)
NETLISTS := $(CELLS:%=build/netlist/%.spice) build/netlist/sample_pair.spice
SAMPLES := build/gds/samples/.written

.PHONY: all venv tables plots accuracy bench views netlists lock test signoff samples-signoff clean cdu-op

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

# figures of doc/gmid.md, committed; matplotlib is only needed here
plots: $(TABLES)
	$(VENV)/bin/pip install --quiet -e '.[test,plot]'
	$(HUNT) plots -o doc/gmid

# lookups against direct ngspice operating points, outside CI
accuracy: $(TABLES)
	$(VENV)/bin/python benches/gmid_accuracy.py

bench: $(TABLES)
	$(VENV)/bin/python benchmarks/lookup_speed.py

build/gds/%.gds: designs/cdu/%.toml $(VENV)/.installed $(SOURCES)
	$(HUNT) layout $< -o $@

build/netlist/%.spice: designs/cdu/%.toml $(VENV)/.installed $(SOURCES)
	$(HUNT) netlist $< -o $@

build/netlist/%.spice: designs/samples/%.toml $(VENV)/.installed $(SOURCES)
	$(HUNT) netlist $< -o $@

# the test-cell library, one GDS a cell
$(SAMPLES): designs/samples/library.toml $(wildcard designs/samples/*.toml) $(VENV)/.installed $(SOURCES)
	$(HUNT) samples $< -o $(@D)
	touch $@

views: $(GDS) $(NETLISTS) $(SAMPLES)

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
