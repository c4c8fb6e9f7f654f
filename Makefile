VENV := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
JOBS ?= 3

.PHONY: all venv test pytest layout layout-png rules signoff pending typical bench crossings levels levels-weak-pin power-plot loss-split map gate-edges nominal soft-switching model model-sweeps datasheet-plots clean

all: test

venv: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/python3 -m pip install --no-cache-dir -q -r requirements.txt
	touch $@

# the test command: unit tests, the project's layout rules, every sign-off configuration, the open list
test: venv pytest rules signoff pending

pytest: venv
	python3 -m pytest -q tests

# the drawn core; build/layout/magic.log holds Magic's output
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
layout: build/layout/pa_core.gds build/extracted/pa_core_merged.spice

build/layout/pa_core.gds: layout/pa_core.tcl
	@mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/pa_core.tcl < /dev/null > build/layout/magic.log 2>&1
	@test -s $@ || { echo "magic wrote no $@, see build/layout/magic.log" >&2; exit 1; }

# Magic's extraction with parallel fingers merged into m; the whole-amplifier benches
# simulate it, because 400 single-finger devices run fifteen times slower for the same figures
build/extracted/pa_core_merged.spice: build/layout/pa_core.gds cells/pa_core.sp layout/extract.toml layout/merge_fingers.py
	signoff extract layout/extract.toml pa_core --out build/extract-log
	python3 layout/merge_fingers.py build/extracted/pa_core.spice $@

# LU.b and the wide-line spacing rules, measured by the project's own scripts
rules: build/layout/pa_core.gds
	@test -n "$$PYTHON_EXE" || { echo "PYTHON_EXE is not set, so the rule checks cannot run" >&2; exit 1; }
	$$PYTHON_EXE layout/check_latchup.py build/layout/pa_core.gds
	$$PYTHON_EXE layout/check_wide_spacing.py build/layout/pa_core.gds

# committed beside its generator, layout/pa_core_png.py
layout-png: layout
	klayout -zz -r layout/pa_core_png.py

signoff: venv layout
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/" >&2; exit 1; }
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

pending:
	@echo "open items (signoff/pending):"
	@cat signoff/pending

# main bench at typical, with the results table
typical: venv layout
	signoff sim signoff/paveclass.toml main --corner tt --out build/typical
	@cat build/typical/spec/table.md

# one bench at one corner while designing: make bench BENCH=ripple_driver CORNER=ss_hot
bench: venv layout
	signoff sim signoff/paveclass.toml $(BENCH) --corner $(CORNER)

# every bench once at the crossings of the ranges, outside ci; figures are recorded in doc/budget.rst
# benches/crossings.toml is written by benches/crossings.py
CROSSINGS ?= $(shell python3 benches/crossings.py --names)
CROSSING_BENCHES ?= main ripple_driver ripple_drain startup loop duty stack
crossings: venv layout
	signoff sim benches/crossings.toml $(CROSSING_BENCHES) \
		--corner $(CROSSINGS) --samples 0 -j $(JOBS) --out build/crossings
	@cat build/crossings/spec/table.md

# every level at every corner and at the crossings' ends, outside ci; parts 0 to 4 hold the
# 32 levels and part 7 the idle state. A failed run does not stop the other runs.
LEVEL_PARTS := 0,1,2,3,4,7
levels: venv layout
	-signoff sim signoff/paveclass.toml levels --corner tt,ss_hot,ss_cold,ff_hot,ff_cold \
		--at part=$(LEVEL_PARTS) -j $(JOBS) --out build/levels/corners
	-signoff sim signoff/paveclass.toml ramp_dac --corner tt,ss_hot,ss_cold,ff_hot,ff_cold \
		-j $(JOBS) --out build/levels/ramp_dac
	-signoff sim benches/crossings.toml levels --corner $(CROSSINGS) --at part=$(LEVEL_PARTS) \
		-j $(JOBS) --out build/levels/crossings
	@cat build/levels/corners/spec/table.md build/levels/ramp_dac/spec/table.md \
		build/levels/crossings/spec/table.md

# the levels at tt with the bias pin through 1 kohm instead of 10 ohm
levels-weak-pin: venv layout
	signoff sim benches/levels_weak_pin.toml levels_weak_pin --corner tt --at part=0,1,2,3,4 \
		-j $(JOBS) --out build/levels/weak_pin

# output power against level at every corner, from the runs of make levels
power-plot: venv
	python3 doc/plot_power.py build/levels/corners --out doc/figures/power_levels.png

# the stack's loss by lv device, hv device and shunt ESR, which needs the schematic's names
loss-split: venv
	signoff sim benches/split.toml split --corner $(CORNER) --schematic --out build/split

# sizing sweeps, too long for CI; results are recorded in doc/sizing.rst
MAP_CORNERS := tt ss_hot ss_cold ff_hot ff_cold
MAP_JOBS ?= 2
map: venv
	@for corner in $(MAP_CORNERS); do \
		python3 sizing/classe_map.py --corner $$corner --jobs $(MAP_JOBS) \
			--out build/sizing/map_$$corner.csv || exit 1; \
	done
	python3 sizing/read_map.py build/sizing
	python3 sizing/plot_map.py build/sizing

# switch-gate edges of the main bench at every corner, beside the map's 60 and 90 ps
gate-edges: venv layout
	python3 sizing/gate_edges.py run --jobs $(MAP_JOBS) --out build/edges

# the specification's nominal Class-E point beside the chosen one, whole amplifier on the schematic
# A missed row is a result here, so the main runs may fail and the table is still made.
# The table fails when a figure is missing.
nominal: venv
	signoff sim signoff/paveclass.toml stack --corner tt,ss_hot --schematic -j $(MAP_JOBS) \
		--out build/nominal/stack
	python3 sizing/nominal.py write --stack build/nominal/stack --out build/nominal
	-signoff sim signoff/paveclass.toml main --corner tt,ss_hot --schematic -j $(MAP_JOBS) \
		--out build/nominal/chosen
	-signoff sim build/nominal/nominal.toml main --corner tt,ss_hot --schematic -j $(MAP_JOBS) \
		--out build/nominal/variant
	python3 sizing/nominal.py table build/nominal/chosen build/nominal/variant

# the Class-E model against the transistors at one corner
model: venv layout
	signoff sim signoff/paveclass.toml model --corner $(CORNER) --out build/model

# output power and drain efficiency against the drain rail, the bias pin and temperature at tt:
# the model at five points of each, the transistors at the end points; each folder's
# spec/values.csv is the record, failed points included
SWEEP_VDD := 0.85,0.875,0.9,0.925,0.95
SWEEP_BIAS := 1.6,1.65,1.7,1.75,1.8
SWEEP_TEMP := -40,-9,27,56,85
model-sweeps: venv layout
	-signoff sim benches/model_sweep.toml model_only --corner tt --at vdd=$(SWEEP_VDD) -j $(JOBS) --out build/model-sweeps/vdd
	-signoff sim signoff/paveclass.toml model --corner tt --at vdd=0.85,0.95 -j 2 --out build/model-sweeps/vdd_ends
	-signoff sim benches/model_sweep.toml model_only --corner tt --at vbias_cascode=$(SWEEP_BIAS) -j $(JOBS) --out build/model-sweeps/bias
	-signoff sim signoff/paveclass.toml model --corner tt --at vbias_cascode=1.6,1.8 -j 2 --out build/model-sweeps/bias_ends
	-signoff sim benches/model_sweep.toml model_only --corner tt --at temp=$(SWEEP_TEMP) -j $(JOBS) --out build/model-sweeps/temp
	-signoff sim signoff/paveclass.toml model --corner tt --at temp=-40,85 -j 2 --out build/model-sweeps/temp_ends
	@for run in vdd vdd_ends bias bias_ends temp temp_ends; do echo "== $$run"; cat build/model-sweeps/$$run/spec/values.csv || exit 1; done

# the datasheet's plots from fresh runs on the extracted core, two runs at a time
# A failed run does not stop make, because the plot script then names the run and the figure it lacks.
DATASHEET := build/datasheet
datasheet-plots: venv layout
	rm -rf $(DATASHEET)
	-signoff sim signoff/paveclass.toml main --corner tt,ss_hot -j 2 --out $(DATASHEET)/main
	-signoff sim signoff/paveclass.toml ripple_drain ripple_driver --corner tt -j 2 --out $(DATASHEET)/ripple
	-signoff sim signoff/paveclass.toml model --corner tt,ss_hot,ss_cold,ff_hot,ff_cold -j 2 --out $(DATASHEET)/model
	-signoff sim benches/model_sweep.toml model_only --corner tt --at vdd=$(SWEEP_VDD) -j 2 --out $(DATASHEET)/vdd
	-signoff sim signoff/paveclass.toml model --corner tt --at vdd=0.85,0.95 -j 2 --out $(DATASHEET)/vdd_ends
	python3 doc/plot_datasheet.py $(DATASHEET) --vdd $(SWEEP_VDD) --out doc/figures

soft-switching: venv
	python3 sizing/soft_switching.py
	python3 sizing/soft_switching.py --ron-small

clean:
	rm -rf build
