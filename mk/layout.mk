# Drawn array, bias and calibration path

PYTHON_EXE ?= python3
ARRAY_GDS := build/layout/array.gds
BIAS_GDS := build/layout/bias.gds
CALIBRATION_GDS := build/layout/cal_load.gds build/layout/preamp.gds build/layout/latch.gds

.PHONY: layout

layout: $(ARRAY_GDS) $(BIAS_GDS) $(CALIBRATION_GDS)

$(ARRAY_GDS): layout/draw_array.py layout/drawing.py layout/unit_grid.py model/write_array.py
	$(PYTHON_EXE) layout/draw_array.py

$(BIAS_GDS): layout/draw_bias.py layout/drawing.py layout/unit_grid.py
	$(PYTHON_EXE) layout/draw_bias.py

# one run of the script writes all three
$(CALIBRATION_GDS) &: layout/draw_calibration.py cells/cal_load.spice cells/preamp.spice cells/latch.spice
	$(PYTHON_EXE) layout/draw_calibration.py
