# DABIM

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/dabim.toml
CELL_SPREAD_PCT ?= 8.23

.PHONY: all setup typical spread nominal plots test pytest signoff array pending clean

all: rtl

include mk/rtl.mk mk/layout.mk mk/crossed.mk mk/flow.mk

setup:
	$(PYTHON) -m pip install -q -r requirements.txt

# regenerate the array level from the sizing table
array:
	$(PYTHON) model/write_array.py $(CELL_SPREAD_PCT) $(if $(LSB_RATIOS),--ratios $(LSB_RATIOS))

# main job: the whole circuit at the typical corner, both ranges
typical: rtl layout
	$(SIGNOFF) sim $(CONFIG) linearity --corner tt --at full_scale_ua=10,40 --samples 0

# unit cell spread for the sizing: ss_cold, 10 uA range, three seeds
spread:
	$(SIGNOFF) sim $(CONFIG) unit_spread --corner ss_cold --at full_scale_ua=10 --samples 3

# the same circuit with the nominal weights and no self-measurement, tt, two mismatch samples
nominal: rtl layout
	$(SIGNOFF) sim $(CONFIG) nominal --corner tt --at full_scale_ua=10,40 --samples 2 --out build/nominal

# datasheet plots from the last sign-off run and the nominal run
plots:
	$(PYTHON) doc/plots.py build/signoff/dabim/spec --nominal build/nominal/spec

pytest: rtl
	$(PYTHON) -m pytest -q tests

pending:
	@echo "Open items (signoff/pending):"
	@sed -e '/^#/d' -e '/^$$/d' -e 's/^/  /' signoff/pending

# the drawn blocks' sign-offs side by side, each printed whole when it ends, then the whole circuit
BLOCK_CONFIGS := array bias calibration
.PHONY: $(BLOCK_CONFIGS:%=signoff-%)

$(BLOCK_CONFIGS:%=signoff-%): signoff-%: rtl layout
	$(SIGNOFF) run signoff/$*.toml

signoff: rtl layout
	$(MAKE) --no-print-directory -j 3 --output-sync=target $(BLOCK_CONFIGS:%=signoff-%)
	$(SIGNOFF) run $(CONFIG)

test: pytest pending signoff

clean:
	rm -rf build
