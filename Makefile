PYTHON ?= python3
VENV := .venv
HUNT := $(VENV)/bin/hunt
CELLS := cdu_sinks cdu_sources
CONFIGS := cdba biasgen cdba_biased

GDS := $(CELLS:%=build/gds/%.gds)
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all venv views netlists lock test signoff clean cdu-op

all: signoff

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@

venv: $(VENV)/.installed

build/gds/%.gds: designs/cdu/%.toml $(VENV)/.installed $(wildcard hunt/*.py hunt/compiler/*.py)
	$(HUNT) layout $< -o $@

build/netlist/%.spice: designs/cdu/%.toml $(VENV)/.installed $(wildcard hunt/*.py hunt/compiler/*.py)
	$(HUNT) netlist $< -o $@

views: $(GDS) $(NETLISTS)

# committed copies of the generated netlists, which signoff holds equal to the rebuilt ones
netlists: $(NETLISTS)
	cp $(NETLISTS) netlists/

lock:
	rsync -rl --exclude pending ../shared/lock/ .

test: $(VENV)/.installed
	$(VENV)/bin/python -m pytest -q

signoff: views
	@status=0; for config in $(CONFIGS); do \
	  signoff run signoff/$$config.toml || status=1; \
	done; exit $$status

clean:
	rm -rf build

cdu-op:
	designs/cdu/cdu_op.sh tt 27
