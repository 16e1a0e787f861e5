# The drawn DTC: layout/dtc.py draws it in Magic (batch) and writes build/gds/dtc.gds; layout/extract.py writes the
# netlist the benches simulate (C only, parallel devices merged). Neither is committed.
.PHONY: layout
## layout: draw the DTC in Magic (build/gds/dtc.gds) and extract it for the benches (~10 s)
layout: build/layout/dtc_extracted.spice

build/gds/dtc.gds: layout/dtc.py
	$(PYTHON) layout/dtc.py

build/layout/dtc_extracted.spice: build/gds/dtc.gds layout/extract.py
	$(PYTHON) layout/extract.py
