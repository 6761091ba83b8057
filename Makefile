PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/invel.toml
CORNERS := typical slow fast

.PHONY: setup tables size sim corners cal crossings model datasheet flow layout layout-picture kit-rules test clean

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

tables: build/tables/gmid.csv

build/tables/gmid.csv: sizing/tables.py
	$(PYTHON) sizing/tables.py

size: tables
	$(PYTHON) sizing/size.py

# whole circuit with the controller at the typical corner
sim: setup tables layout
	$(SIGNOFF) sim $(CONFIG) whole --corner typical

corners: setup tables layout
	$(SIGNOFF) run $(CONFIG)

cal: setup
	for corner in $(CORNERS); do $(SIGNOFF) sim $(CONFIG) replica --corner $$corner || exit 1; done

# each block's shortest bench at the crossings of the ranges, outside CI; writes doc/crossings.md
crossings: setup tables layout
	$(PYTHON) crossings/run.py $(if $(BENCHES),--benches $(BENCHES))

# the model's trim sweeps and Monte Carlo at the three corners, outside CI; writes doc/model.md and its plots
model: setup layout
	$(PYTHON) invel/model_sweep.py $(CONFIG)

# datasheet curves from the filter at three corners and the whole circuit at typical, then the results
# table from the last sign-off run (make corners)
# A row that misses ends signoff sim with exit 1, and the curves need only the runs' records, so those
# exits are ignored here; doc/plots.py stops where a record is missing or empty.
datasheet: setup layout
	-$(SIGNOFF) sim $(CONFIG) filter --corner typical,slow,fast --samples 0 -j 2
	-$(SIGNOFF) sim $(CONFIG) whole --corner typical
	$(PYTHON) doc/plots.py build/signoff/invel.sim.filter/spec/filter build/signoff/invel.sim.whole/spec/whole/typical
	$(PYTHON) doc/datasheet_table.py --into doc/datasheet.md

# the controller through the kit's stock OpenROAD flow, outside the sign-off
flow:
	sh flow/run.sh build/flow

# drawn core, section B with its trim arrays, and our own check of two kit rules on it
layout: build/layout/biquad_hq.gds

build/layout/biquad_hq.gds: layout/biquad_hq.py cells/biquad_hq.spice cells/ccii.spice cells/trim_array.spice
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/biquad_hq.py

# the core's picture in the datasheet and the layout notes, redrawn with the GDS
layout-picture:
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/biquad_hq.py -rd png=layout/biquad_hq.png

kit-rules: layout
	$(PYTHON) layout/kit_rules.py build/layout/biquad_hq.gds

test: setup
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
