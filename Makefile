VENV := build/venv
PYTHON := $(VENV)/bin/python
export PYTHONPATH := $(CURDIR)

.PHONY: all build test signoff study views lock clean

all: build signoff

$(VENV)/done: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

build: $(VENV)/done
	$(PYTHON) -m papril.build

test: build
	$(PYTHON) -m pytest -q tests

# the LDO is still open, so its run may end SIGNOFF OPEN; the primitives must pass
signoff: build
	signoff run signoff/primitives.toml
	signoff run signoff/ldo.toml

# step runs of the netlist with the CCDB, the PFA or the boosters cut, at tt and ss_hot
study: build
	$(PYTHON) -m papril.ldo.study --probes -j 2

# refresh the committed netlist after a change of the sizing
views: build
	cp build/ldo/ldo.spice views/ldo.spice

lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
