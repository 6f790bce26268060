PYTHON ?= python3
VENV := .venv
HUNT := $(VENV)/bin/hunt
CELLS := cdu_sinks cdu_sources
CONFIGS := cdba biasgen cdba_biased
SOURCES := $(wildcard hunt/*.py hunt/compiler/*.py)

GDS := $(CELLS:%=build/gds/%.gds)
NETLISTS := $(CELLS:%=build/netlist/%.spice) build/netlist/sample_pair.spice
SAMPLES := build/gds/samples/.written

.PHONY: all venv views netlists lock test signoff samples-signoff clean cdu-op

all: signoff

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@

venv: $(VENV)/.installed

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

test: $(VENV)/.installed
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
