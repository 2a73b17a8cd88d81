CONFIG := signoff/kagbioamp.toml
VENV := build/venv
PYTHON := $(VENV)/bin/python3
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

BENCHES := ac cmrr noise thd loop startup record operating cmfb fbnet
CORNER ?= tt

.PHONY: setup test pytest signoff benches $(BENCHES) clean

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

clean:
	rm -rf build
