PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/invel.toml
CORNERS := typical slow fast

.PHONY: setup tables size sim corners cal crossings datasheet test clean

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

tables: build/tables/gmid.csv

build/tables/gmid.csv: sizing/tables.py
	$(PYTHON) sizing/tables.py

size: tables
	$(PYTHON) sizing/size.py

# whole circuit with the controller at the typical corner
sim: setup tables
	$(SIGNOFF) sim $(CONFIG) whole --corner typical

corners: setup tables
	$(SIGNOFF) run $(CONFIG)

cal: setup
	for corner in $(CORNERS); do $(SIGNOFF) sim $(CONFIG) replica --corner $$corner || exit 1; done

# each block's shortest bench at the crossings of the ranges, outside CI; writes doc/crossings.md
crossings: setup tables
	$(PYTHON) crossings/run.py

# response plot of the datasheet, from the filter bench at typical
datasheet: setup
	$(SIGNOFF) sim $(CONFIG) filter --corner typical --samples 0
	$(PYTHON) doc/plots.py build/signoff/invel.sim.filter/spec/filter/typical

test: setup
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
