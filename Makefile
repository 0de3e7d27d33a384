PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG ?= signoff/caylog.toml
CORNER ?= typ
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := ac cascade noise rssi_m0 rssi_m1 supply tone fsk duty loop startup
MAIN := tone fsk rssi_m0 rssi_m1

.PHONY: all sim test unit signoff pending stimulus lock $(BENCHES)

all: sim

# main job at typ, then a table of what the benches printed
sim:
	@mkdir -p build/sim
	@for bench in $(MAIN); do \
	  $(SIGNOFF) sim $(CONFIG) $$bench --corner $(CORNER) | tee build/sim/$$bench.log || exit 1; \
	done
	@$(PYTHON) -m caylog.table build/sim/*.log

$(BENCHES):
	$(SIGNOFF) sim $(CONFIG) $@ --corner $(CORNER)

stimulus:
	$(PYTHON) -m caylog.stimulus tests/cases

lock:
	rsync -rl --exclude pending ../shared/lock/ .

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

pending:
	@echo "== signoff/pending"; cat signoff/pending

# everything that CI runs
test: unit signoff pending
