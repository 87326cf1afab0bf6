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

signoff: rtl layout
	$(SIGNOFF) run signoff/array.toml
	$(SIGNOFF) run signoff/bias.toml
	$(SIGNOFF) run signoff/calibration.toml
	$(SIGNOFF) run $(CONFIG)

test: pytest pending signoff

clean:
	rm -rf build
