SIGNOFF ?= signoff
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNERS := tt ss ff sf fs

GENERATED := cells/rq_subblock.spice cells/raven_quad.spice benches/raven_quad_allblocks.spice \
	benches/pattern_stimulus.spice benches/pattern_sequence.csv benches/power_stimulus.spice \
	benches/hold_stimulus.spice benches/energy_stimulus.spice benches/retention_checks.spice

.PHONY: all netlists check-generated pattern unit signoff test blockruns clean

all: netlists

netlists:
	$(PYTHON) cells/gen_subblock.py
	$(PYTHON) cells/gen_top.py cells/raven_quad.spice
	$(PYTHON) cells/gen_top.py --all-blocks benches/raven_quad_allblocks.spice
	$(PYTHON) benches/gen_pattern.py

# committed generated files must equal what their generators write now
check-generated: netlists
	git diff --exit-code -- $(GENERATED)

pattern: netlists
	$(SIGNOFF) sim signoff/raven_quad.toml pattern --corner tt

unit:
	$(PYTHON) -m pytest -q tests

signoff: netlists
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	@echo "open items (signoff/pending):"; cat signoff/pending
	@for config in $(CONFIGS); do \
	  echo "== $(SIGNOFF) run $$config"; \
	  $(SIGNOFF) run $$config || exit $$?; \
	done

test: unit check-generated signoff

blockruns: netlists
	@for corner in $(CORNERS); do \
	  $(SIGNOFF) sim signoff/raven_quad.toml cellrun --corner $$corner; \
	  $(SIGNOFF) sim signoff/raven_quad.toml timerrun --corner $$corner; \
	  $(SIGNOFF) sim signoff/raven_quad.toml readrun --corner $$corner; \
	done

clean:
	rm -rf build
