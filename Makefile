PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG ?= signoff/caylog.toml
CORNER ?= typ
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := ac cascade noise rssi_m0 rssi_m1 supply tone fsk duty loop startup model
MAIN := tone fsk rssi_m0 rssi_m1

.PHONY: all sim test unit fingers latchup signoff pending stimulus lock layout layout-png plots $(BENCHES) recorded crossings offset_range error_current forced_cm acquire

all: sim

# main job at typ, then a table of what the benches printed
sim: build/extracted/core_sim.spice
	@mkdir -p build/sim
	@for bench in $(MAIN); do \
	  $(SIGNOFF) sim $(CONFIG) $$bench --corner $(CORNER) | tee build/sim/$$bench.log || exit 1; \
	done
	@$(PYTHON) -m caylog.table build/sim/*.log

$(BENCHES): build/extracted/core_sim.spice
	$(SIGNOFF) sim $(CONFIG) $@ --corner $(CORNER)

stimulus:
	$(PYTHON) -m caylog.stimulus tests/cases

lock:
	rsync -rl --exclude pending ../shared/lock/ .

# drawn core, built from its script and never committed
layout: build/gds/core.gds

build/gds/core.gds: layout/core.py
	$(PYTHON) layout/core.py $@

build/extracted/core.spice: build/gds/core.gds spice/core.spice spice/gaincell.spice spice/rectifier.spice
	$(SIGNOFF) extract signoff/core.toml core

# the strip simulates the extraction without its shorted dummies (doc/layout.rst)
build/extracted/core_sim.spice: build/extracted/core.spice caylog/dummies.py
	$(PYTHON) -m caylog.dummies $< $@

layout-png: build/gds/core.gds
	$(PYTHON) layout/core.py $< --png doc/core.png

# the datasheet's curves, from the run folders of the last signoff run of the strip
plots:
	$(PYTHON) -m caylog.plots build/signoff/caylog/spec doc

unit:
	$(PYTHON) -m pytest -q tests

# finger counts and widths of the drawn core against its schematic, which lvs does not compare
fingers: build/extracted/core.spice
	$(PYTHON) -m caylog.fingers core build/extracted/core.spice spice/core.spice spice/gaincell.spice spice/rectifier.spice

# every part of N+Activ in the p-well within the kit's LU.b distance of a substrate tie, which
# the kit's deck tests only by interaction (doc/layout.rst)
latchup: build/gds/core.gds
	$(PYTHON) -m caylog.latchup build/gds/core.gds core

# the configurations run side by side, each into its own log, printed whole once all have ended
signoff: layout build/extracted/core_sim.spice
	@mkdir -p build/logs
	@for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  ( $(SIGNOFF) run $$config > build/logs/$$name.log 2>&1; echo $$? > build/logs/$$name.status ) & \
	done; wait
	@status=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "== signoff run $$config"; cat build/logs/$$name.log; \
	  [ "$$(cat build/logs/$$name.status)" = 0 ] || status=1; \
	done; exit $$status

pending:
	@echo "== signoff/pending"; cat signoff/pending

# recorded runs outside CI, results in doc/recorded_runs.rst
RECORDED := runs/recorded.toml
CROSSINGS := ff_hot_low,ss_bcs,ff_wcs
CROSSING_BENCHES := startup ac cascade loop tone rssi_m0

recorded: forced_cm offset_range error_current crossings acquire

forced_cm offset_range error_current crossings acquire: build/extracted/core_sim.spice

forced_cm:
	@mkdir -p build/runs
	$(SIGNOFF) sim $(RECORDED) forced_cm --corner typ,slow,fast,slow_cold --out build/runs/forced_cm | tee build/runs/forced_cm.log

offset_range:
	@mkdir -p build/runs
	$(SIGNOFF) sim $(RECORDED) offset_range --corner slow_cold --out build/runs/offset_range | tee build/runs/offset_range.log

error_current:
	@mkdir -p build/runs
	$(SIGNOFF) sim $(RECORDED) error_current --corner slow,ff_hot_low --out build/runs/error_current | tee build/runs/error_current.log

crossings:
	@mkdir -p build/runs
	$(SIGNOFF) sim $(RECORDED) $(CROSSING_BENCHES) --corner $(CROSSINGS) --out build/runs/crossings | tee build/runs/crossings.log

# the acquisition rows at the two corners that CI leaves out
acquire:
	@mkdir -p build/runs
	$(SIGNOFF) sim $(CONFIG) acquire_power acquire_mode acquire_walk --corner slow,fast --out build/runs/acquire | tee build/runs/acquire.log

# everything that CI runs
test: unit fingers latchup signoff pending
