# ustpixel-frontend
PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
CONFIG ?= signoff/ustpixel.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

.PHONY: all setup tables layout model test unit signoff bench clean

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

# the drawn core, its reduced extraction for the benches, and its picture for the docs
layout: setup
	$(PYTHON) layout/core.py
	signoff extract -D core_extracted= signoff/core.toml core
	$(PYTHON) layout/extraction.py
	$(KLAYOUT_PYTHON) layout/picture.py build/gds/core.gds doc/core_layout.png

# the Verilog-A pixel, which the model bench loads through the configuration's osdi list
model: build/models/ustpixel.osdi

build/models/ustpixel.osdi: models/ustpixel.va
	mkdir -p build/models
	openvaf $< -o $@

# The main job: sign-off of every configuration at every corner, each run to its end. The
# configurations run side by side, because the core's own run would otherwise add its minutes to
# the pixel's, and each one's report is printed whole once both have ended.
signoff: tables layout model
	@mkdir -p build/logs; pids=""; \
	for config in $(CONFIGS); do \
		signoff run $$config > build/logs/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat build/logs/$$(basename $$config .toml).log; done; \
	exit $$status

# the tests that CI runs
test: unit signoff

# one bench at one corner while designing: make bench BENCH=lna CORNER=slow_hot
# (CONFIG=signoff/core.toml for the core's own benches)
bench: setup layout model
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# recorded runs, never run by CI
include records/records.mk
include records/datasheet.mk
include records/plots.mk

clean:
	rm -rf build spec
