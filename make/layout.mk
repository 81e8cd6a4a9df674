# Timing core layout

PYTHON_EXE ?= python3

.PHONY: layout layout-plot

# Draw core, steer_src and steer_snk into build/layout
layout:
	$(PYTHON_EXE) layout/timing_core.py

# Committed plot of the drawn core
layout-plot: layout
	$(PYTHON_EXE) layout/plot_layout.py
