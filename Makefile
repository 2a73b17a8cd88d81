CONFIG := signoff/kagbioamp.toml
VENV := build/venv
PYTHON := $(VENV)/bin/python3
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

BENCHES := ac cmrr noise thd loop startup record operating cmfb fbnet
CORNER ?= tt

# range crossings and the long signal run, outside CI
CROSSINGS := crossings/kagbioamp.toml
CROSSING_BENCHES := operating cmfb fbnet startup
CROSSING_CORNERS := ss_cold_typical_passives,ff_hot_low_supply,ff_cold,ff_hot_wcs_passives,ss_cold_bcs_passives

.PHONY: setup test pytest signoff benches $(BENCHES) crossings shift clean

setup: $(VENV)/ready

$(VENV)/ready: requirements.txt
	command -v apt-get >/dev/null && apt-get update -qq && apt-get install -y -qq python3-venv >/dev/null
	/usr/bin/python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q -r requirements.txt
	touch $@

test: pytest signoff

pytest: setup
	$(PYTHON) -m pytest -q

signoff: setup
	@echo "Pending items (signoff/pending):"
	@cat signoff/pending
	signoff run $(CONFIG)

benches: $(BENCHES)

$(BENCHES): setup
	signoff sim $(CONFIG) $@ --corner $(CORNER)

crossings: setup
	signoff sim $(CROSSINGS) $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS)

shift: setup
	signoff sim crossings/shift.toml shift --corner slow_cold

clean:
	rm -rf build
