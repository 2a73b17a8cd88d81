CONFIG := signoff/kagbioamp.toml
CONFIGS := $(CONFIG) signoff/ota.toml signoff/cmfb.toml
VENV := build/venv
PYTHON := $(VENV)/bin/python3
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

BENCHES := ac cmrr psrr noise thd loop startup record artifact operating cmfb fbnet cell integrator
CORNER ?= tt

# range crossings and the long signal run, outside CI
CROSSINGS := crossings/kagbioamp.toml
CROSSING_BENCHES := operating cmfb fbnet startup cell
CROSSING_CORNERS := ss_cold_typical_passives,ff_hot_low_supply,ff_cold,ff_hot_wcs_passives,ss_cold_bcs_passives

# drawn blocks
LAYOUTS := ota cmfb
GDS := $(LAYOUTS:%=build/gds/%.gds)
MERGED := $(LAYOUTS:%=build/merged/%.spice)
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

OSDI := build/model/kagbioamp.osdi

.PHONY: setup test pytest views gds extracted rules model cards signoff benches $(BENCHES) crossings shift mains floor strings thd-sweep plots datasheet integrator-mismatch clean

setup: $(VENV)/ready

# The package goes in editable, so that its commands run from any directory.
$(VENV)/ready: requirements.txt pyproject.toml
	command -v apt-get >/dev/null && apt-get update -qq && apt-get install -y -qq python3-venv >/dev/null
	/usr/bin/python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q -r requirements.txt
	$(PYTHON) -m pip install -q -e .
	touch $@

test: pytest views gds rules signoff

pytest: setup
	$(PYTHON) -m pytest -q

# xschem netlists of the schematics in xschem/ against the hand-written SPICE, by netgen
views: setup
	$(PYTHON) -m kagbioamp.views --views xschem --out build/views

gds: $(GDS)

build/gds/%.gds: layout/%.py
	@mkdir -p build/gds
	klayout -zz -r $< -rd output=$@

# The main configuration simulates Magic's extraction with each device's
# parallel fingers merged, as in the schematic, which runs the transient
# testbenches about four times faster than one device a finger.
extracted: $(MERGED)

.SECONDARY: $(LAYOUTS:%=build/extracted/%.spice)

build/extracted/%.spice: build/gds/%.gds $(wildcard circuits/*.sp)
	signoff extract signoff/$*.toml $*

build/merged/%.spice: build/extracted/%.spice $(VENV)/ready
	$(PYTHON) -m kagbioamp.fingers $< $@

model: $(OSDI)

$(OSDI): model/kagbioamp.va
	@mkdir -p $(dir $@)
	openvaf $< -o $@

# the committed model cards of the three corners, from a fresh model run
cards: setup extracted model
	signoff sim $(CONFIG) model --corner tt,slow_cold,fast_hot --out build/cards -j 2
	$(PYTHON) -m kagbioamp.cards --runs build/cards --out model/cards

rules: setup gds
	$(PYTHON) -m kagbioamp.rules $(GDS)

signoff: setup gds extracted model
	@echo "Pending items (signoff/pending):"
	@cat signoff/pending
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

benches: $(BENCHES)

# The main configuration simulates the drawn blocks from their merged
# extraction, so a fresh clone must draw and extract them before any testbench.
$(BENCHES): setup extracted model
	signoff sim $(CONFIG) $@ --corner $(CORNER)

crossings: setup
	signoff sim $(CROSSINGS) $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS)

shift: setup
	signoff sim crossings/shift.toml shift --corner slow_cold

mains: setup
	signoff sim crossings/shift.toml mains --corner slow_cold --out build/signoff/mains

# noise against f_L with ideal feedback elements, at the stretch row's 37 C too
floor: setup extracted
	signoff sim crossings/floor.toml floor --corner tt,fast_hot --out build/signoff/floor
	signoff sim crossings/floor.toml floor --corner tt --at temp=37 --out build/signoff/floor-37c

# the integrator's operating point with settle walked down, 30 seeds a corner
integrator-mismatch: setup
	signoff sim $(CONFIG) integrator_mismatch --corner tt,slow_cold,fast_hot --samples 30 --schematic \
		--out build/signoff/integrator-mismatch

# the feedback strings' conductance mismatch at 50 Hz over 30 seeds
strings: setup
	signoff sim crossings/strings.toml strings

# The datasheet's table of characteristics from the last signoff run, which
# this target does not start; run it on the commit that the run was made from.
RUN_NAME ?= the signoff run of commit $(shell git rev-parse --short HEAD)

datasheet: setup
	$(PYTHON) -m kagbioamp.datasheet --run build/signoff/kagbioamp --source "$(RUN_NAME)"

# datasheet plots from the last signoff run, which this target does not start
plots: setup gds
	$(PYTHON) -m kagbioamp.plots all --runs build/signoff/kagbioamp/spec \
		--thd doc/thd_sweep.csv --gds $(GDS) --out doc/plots

# The model's THD sweep takes its cards from a fresh model run and its spot
# check from the transistors' nominal thd runs, so both run first.
THD_CORNERS := tt,slow_cold,fast_hot

thd-sweep: setup gds extracted model
	signoff sim $(CONFIG) model --corner $(THD_CORNERS)
	signoff sim $(CONFIG) thd --corner $(THD_CORNERS) --samples 0
	$(PYTHON) -m kagbioamp.thdsweep
	$(PYTHON) -m kagbioamp.plots thd doc/thd_sweep.csv --out doc/plots

clean:
	rm -rf build
