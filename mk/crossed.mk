# Crossed corners

CROSSED_CONFIG := crossed/crossed.toml
CROSSED_OUT := build/work/crossed
CROSSED_BENCHES := bias compliance noise
CROSSED_JOBS ?= 2
CROSSED_SIM = $(SIGNOFF) sim $(CROSSED_CONFIG) $(CROSSED_BENCHES) -j $(CROSSED_JOBS) --at full_scale_ua=10,40

# The comparator's node, drop, leakage and noise only: its 218 cycles of ramps with the
# extracted calibration path take about 35 CPU minutes a range
CROSSED_NODE = $(SIGNOFF) sim $(CROSSED_CONFIG) comparator -j $(CROSSED_JOBS) --at full_scale_ua=10,40 --at tau_only=1

# Worst crossing for the linearity run: slowest calibration node and least cascode margin
CROSSED_LINEARITY_CORNER ?= ss_cold
CROSSED_LINEARITY_AT ?= --at temp=85 --at full_scale_ua=40
CROSSED_LINEARITY_TAG ?= linearity_ss_low_hot_40

.PHONY: crossed crossed-linearity

# Supply and temperature are crossed through --at, the passives through the corners of
# crossed.toml. The pipe through tee drops the exit status of a missed row on purpose, so
# that every crossing runs; each keeps its printed figures beside its run folder.
crossed:
	@mkdir -p $(CROSSED_OUT)
	$(CROSSED_SIM) --corner ss_cold --at vdd=1.32 --out $(CROSSED_OUT)/ss_high_cold 2>&1 | tee $(CROSSED_OUT)/ss_high_cold.log
	$(CROSSED_NODE) --corner ss_cold --at vdd=1.32 --out $(CROSSED_OUT)/ss_high_cold_node 2>&1 | tee $(CROSSED_OUT)/ss_high_cold_node.log
	$(CROSSED_SIM) --corner ss_cold --at temp=85 --out $(CROSSED_OUT)/ss_low_hot 2>&1 | tee $(CROSSED_OUT)/ss_low_hot.log
	$(CROSSED_NODE) --corner ss_cold --at temp=85 --out $(CROSSED_OUT)/ss_low_hot_node 2>&1 | tee $(CROSSED_OUT)/ss_low_hot_node.log
	$(CROSSED_SIM) --corner ff_hot --at vdd=1.08 --out $(CROSSED_OUT)/ff_low_hot 2>&1 | tee $(CROSSED_OUT)/ff_low_hot.log
	$(CROSSED_NODE) --corner ff_hot --at vdd=1.08 --out $(CROSSED_OUT)/ff_low_hot_node 2>&1 | tee $(CROSSED_OUT)/ff_low_hot_node.log
	$(CROSSED_SIM) --corner ff_hot --at temp=-20 --out $(CROSSED_OUT)/ff_high_cold 2>&1 | tee $(CROSSED_OUT)/ff_high_cold.log
	$(CROSSED_NODE) --corner ff_hot --at temp=-20 --out $(CROSSED_OUT)/ff_high_cold_node 2>&1 | tee $(CROSSED_OUT)/ff_high_cold_node.log
	$(CROSSED_SIM) --corner ss_bcs --out $(CROSSED_OUT)/ss_bcs 2>&1 | tee $(CROSSED_OUT)/ss_bcs.log
	$(CROSSED_NODE) --corner ss_bcs --out $(CROSSED_OUT)/ss_bcs_node 2>&1 | tee $(CROSSED_OUT)/ss_bcs_node.log
	$(CROSSED_SIM) --corner ff_wcs --out $(CROSSED_OUT)/ff_wcs 2>&1 | tee $(CROSSED_OUT)/ff_wcs.log
	$(CROSSED_NODE) --corner ff_wcs --out $(CROSSED_OUT)/ff_wcs_node 2>&1 | tee $(CROSSED_OUT)/ff_wcs_node.log

# The logic supply is a corner parameter that --at vdd leaves alone: a crossing at another
# supply sets vddd as well, for example --at vdd=1.32 --at vddd=1.32
crossed-linearity: rtl
	@mkdir -p $(CROSSED_OUT)
	$(SIGNOFF) sim $(CROSSED_CONFIG) linearity -j 1 --samples 0 --corner $(CROSSED_LINEARITY_CORNER) \
		$(CROSSED_LINEARITY_AT) --out $(CROSSED_OUT)/$(CROSSED_LINEARITY_TAG)
