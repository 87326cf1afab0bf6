# Drawn array

PYTHON_EXE ?= python3
ARRAY_GDS := build/layout/array.gds

.PHONY: layout

layout: $(ARRAY_GDS)

$(ARRAY_GDS): layout/draw_array.py model/write_array.py
	$(PYTHON_EXE) layout/draw_array.py
