# ustpixel-frontend
PYTHON ?= python3
CONFIG := signoff/ustpixel.toml
CORNER ?= tt

.PHONY: all setup tables test unit signoff bench clean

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

# the main job: sign-off of the pixel at every corner
signoff: tables
	signoff run $(CONFIG)

# the tests that CI runs
test: unit signoff

# one bench at one corner while designing: make bench BENCH=lna CORNER=slow_hot
bench: setup
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# recorded runs, never run by CI
include records/records.mk

clean:
	rm -rf build spec
