# Drawn array and bias

PYTHON_EXE ?= python3
ARRAY_GDS := build/layout/array.gds
BIAS_GDS := build/layout/bias.gds

.PHONY: layout

layout: $(ARRAY_GDS) $(BIAS_GDS)

$(ARRAY_GDS): layout/draw_array.py layout/drawing.py layout/unit_grid.py model/write_array.py
	$(PYTHON_EXE) layout/draw_array.py

$(BIAS_GDS): layout/draw_bias.py layout/drawing.py layout/unit_grid.py
	$(PYTHON_EXE) layout/draw_bias.py
