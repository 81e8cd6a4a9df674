# Kit rule checks

PYTHON_EXE ?= python3
LAYOUT_GDS := build/layout/core.gds build/layout/steer_src.gds build/layout/steer_snk.gds

.PHONY: kit-rules

# Check LU.b and the wide-line spacing on the drawn cells
kit-rules: layout
	$(PYTHON_EXE) -m measure.kit_rules $(LAYOUT_GDS)
