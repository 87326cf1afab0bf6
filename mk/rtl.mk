# Controller RTL and logic bench

RTL_SOURCES := rtl/dabim_ctrl.sv
RTL_COSIM := build/rtl/dabim_ctrl_cosim.vvp

.PHONY: rtl logic

rtl: $(RTL_COSIM)

$(RTL_COSIM): rtl/dabim_ctrl_cosim.sv $(RTL_SOURCES)
	@mkdir -p $(@D)
	iverilog -g2012 -s dabim_ctrl_cosim -o $@ $^

logic:
	python3 tests/logic/logic_bench.py
