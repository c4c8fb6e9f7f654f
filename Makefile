VENV := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
JOBS ?= 3

.PHONY: all venv test pytest signoff pending typical bench crossings map soft-switching clean

all: test

venv: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/python3 -m pip install --no-cache-dir -q -r requirements.txt
	touch $@

# the test command: unit tests, every sign-off configuration, the open list
test: venv pytest signoff pending

pytest: venv
	python3 -m pytest -q tests

signoff: venv
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/" >&2; exit 1; }
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

pending:
	@echo "open items (signoff/pending):"
	@cat signoff/pending

# main bench at typical, with the results table
typical: venv
	signoff sim signoff/paveclass.toml main --corner tt --out build/typical
	@cat build/typical/spec/table.md

# one bench at one corner while designing: make bench BENCH=ripple_driver CORNER=ss_hot
bench: venv
	signoff sim signoff/paveclass.toml $(BENCH) --corner $(CORNER)

# every bench once at the crossings of the ranges, outside ci; figures are recorded in doc/budget.rst
CROSSINGS := ss_cold_high,ff_hot_low,ss_hot_bcs,ss_cold_bcs,ff_hot_wcs,ff_cold_wcs
crossings: venv
	signoff sim benches/crossings.toml main ripple_driver ripple_drain startup loop duty stack \
		--corner $(CROSSINGS) --samples 0 -j $(JOBS) --out build/crossings
	@cat build/crossings/spec/table.md

# sizing sweeps, too long for CI; results are recorded in doc/sizing.rst
map: venv
	python3 sizing/classe_map.py --corner tt --jobs $(JOBS) --out build/sizing/map_tt.csv
	python3 sizing/classe_map.py --corner ss_hot --jobs $(JOBS) --out build/sizing/map_ss_hot.csv
	python3 sizing/plot_map.py build/sizing/map_tt.csv build/sizing/map_ss_hot.csv

soft-switching: venv
	python3 sizing/soft_switching.py
	python3 sizing/soft_switching.py --ron-small

clean:
	rm -rf build
