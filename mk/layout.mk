# The drawn DTC: layout/dtc.py draws it in Magic (batch) and writes build/gds/dtc.gds; the GDS is never committed.
.PHONY: layout
layout: build/gds/dtc.gds

build/gds/dtc.gds: layout/dtc.py
	$(PYTHON) layout/dtc.py
