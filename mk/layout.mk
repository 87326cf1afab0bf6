# Drawn array and calibration path

PYTHON_EXE ?= python3
ARRAY_GDS := build/layout/array.gds
CALIBRATION_GDS := build/layout/cal_load.gds build/layout/preamp.gds build/layout/latch.gds

.PHONY: layout

layout: $(ARRAY_GDS) $(CALIBRATION_GDS)

$(ARRAY_GDS): layout/draw_array.py model/write_array.py
	$(PYTHON_EXE) layout/draw_array.py

# one run of the script writes all three
$(CALIBRATION_GDS) &: layout/draw_calibration.py cells/cal_load.spice cells/preamp.spice cells/latch.spice
	$(PYTHON_EXE) layout/draw_calibration.py
