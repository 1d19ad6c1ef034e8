VENV := build/venv
PYTHON := $(VENV)/bin/python
export PYTHONPATH := $(CURDIR)

SOURCES := $(shell find papril -name '*.py')

.PHONY: all build test kit-lvs signoff study bound crossings views lock clean

all: build signoff

$(VENV)/done: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# one build for every target below: make build, then make test, builds once
build/built: $(VENV)/done $(SOURCES)
	$(PYTHON) -m papril.build
	touch $@

build: build/built

test: build/built
	$(PYTHON) -m pytest -q tests

# second LVS of every signed-off primitive with the kit's KLayout deck
kit-lvs: build/built
	$(PYTHON) -m papril.checks.kit_lvs -j 2 --library signoff/primitives.toml

# the LDO is still open, so its run may end SIGNOFF OPEN; the primitives must pass
signoff: build/built
	signoff run signoff/primitives.toml
	signoff run signoff/ldo.toml

# step runs of the netlist with the CCDB, the PFA or the boosters cut, at tt and ss_hot
study: build/built
	$(PYTHON) -m papril.ldo.study --probes -j 2

# ideal gate drivers on the pass device, and ideal pull-ups beside MLS, at tt and ss_hot
bound: build/built
	$(PYTHON) -m papril.ldo.bound -j 2

# dc and loop benches at the corner crossings that CI does not run, with probes on M1, the tail and MRS
crossings: build/built
	$(PYTHON) -m papril.ldo.crossings -j 2

# refresh the committed netlist after a change of the sizing
views: build/built
	cp build/ldo/ldo.spice views/ldo.spice

lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
