# ustpixel-frontend
PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
CONFIG ?= signoff/ustpixel.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

.PHONY: all setup tables layout test unit signoff bench clean

all: signoff

setup: build/.setup

build/.setup: requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# device tables, rebuilt into build/ for the sign-off comparison
tables: setup
	$(PYTHON) tools/tables.py --out build/tables

unit: setup
	$(PYTHON) -m pytest -q

# the drawn core, and its picture for the docs
layout: setup
	$(PYTHON) layout/core.py
	$(KLAYOUT_PYTHON) layout/picture.py build/gds/core.gds doc/core_layout.png

# the main job: sign-off of every configuration at every corner, each run to its end
signoff: tables layout
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

# the tests that CI runs
test: unit signoff

# one bench at one corner while designing: make bench BENCH=lna CORNER=slow_hot
# (CONFIG=signoff/core.toml for the core's own benches)
bench: setup layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# recorded runs, never run by CI
include records/records.mk
include records/plots.mk

clean:
	rm -rf build spec
