SIGNOFF ?= signoff
VENV := build/venv
PYTHON := $(VENV)/bin/python3
# benches' post scripts call python3, so the environment's comes first
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNERS := tt ss ff sf fs
CORES := $(shell nproc)
JOBS ?= $(CORES)
# runs at once for the macro's configuration: one a core, as many as fit in the free memory at
# about 2.8 GB a macro run, with 1.5 GB kept for the drawn blocks' configurations beside it (the sub-block's slice
# runs take about 1.5 GB, the amplifier's and the timer's little)
MEMORY_MB := $(shell awk '/^MemAvailable:/ {print int($$2 / 1024)}' /proc/meminfo)
ifndef SIGNOFF_JOBS
SIGNOFF_JOBS := $(shell jobs=$$(( ($(or $(MEMORY_MB),0) - 1500) / 2800 )); \
	[ $$jobs -gt $(CORES) ] && jobs=$(CORES); [ $$jobs -lt 1 ] && jobs=1; echo $$jobs)
endif
SIGNOFF_SIDE_JOBS ?= 1
comma := ,
space := $(empty) $(empty)

GENERATED := cells/rq_subblock.spice cells/raven_quad.spice benches/raven_quad_allblocks.spice \
	benches/raven_quad_split.spice benches/rq_slice.spice benches/subblock_stimulus.spice \
	benches/subblock_sequence.csv benches/skew_stimulus.spice benches/readpath_stimulus.spice benches/holdwake_stimulus.spice \
	benches/pattern_stimulus.spice benches/pattern_sequence.csv benches/power_stimulus.spice \
	benches/hold_stimulus.spice benches/hold_ic.spice benches/energy_stimulus.spice benches/retention_checks.spice \
	benches/rq_clock_generator_nodes.spice benches/rq_block_select_nodes.spice benches/raven_quad_nodes.spice \
	benches/power_nodes_measures.spice

.PHONY: all venv netlists check-generated pattern unit signoff test powerblocks blockruns tracking stages agreement codes trim sweeps plots mismatch crossings clean

all: netlists

# python environment of the measurements, the generators and the tests
$(PYTHON): requirements.txt
	/usr/bin/python3 -m venv --system-site-packages $(VENV)
	$(PYTHON) -m pip install -q -r requirements.txt
	# the machine's klayout module where it has one, else the package's
	$(PYTHON) -c "import klayout.db" 2>/dev/null || $(PYTHON) -m pip install -q klayout
	touch $(PYTHON)

venv: $(PYTHON)

netlists: $(PYTHON)
	$(PYTHON) cells/gen_subblock.py
	$(PYTHON) cells/gen_top.py cells/raven_quad.spice
	$(PYTHON) cells/gen_top.py --all-blocks benches/raven_quad_allblocks.spice
	$(PYTHON) cells/gen_top.py --split-supplies benches/raven_quad_split.spice
	$(PYTHON) cells/gen_top.py --slice benches/rq_slice.spice
	$(PYTHON) benches/gen_pattern.py
	$(PYTHON) benches/gen_power_nodes.py

# committed generated files must equal what their generators write now
check-generated: netlists
	git diff --exit-code -- $(GENERATED)

pattern: netlists layout
	$(SIGNOFF) sim signoff/raven_quad.toml pattern --corner tt -j $(SIGNOFF_JOBS)

unit: $(PYTHON)
	$(PYTHON) -m pytest -q tests

signoff: netlists layout
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	@echo "open items (signoff/pending):"; cat signoff/pending
	@mkdir -p build/logs; rm -f build/logs/*.rc
	@for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  if [ "$$name" = raven_quad ]; then jobs=$(SIGNOFF_JOBS); else jobs=$(SIGNOFF_SIDE_JOBS); fi; \
	  ( $(SIGNOFF) run -j $$jobs $$config > build/logs/$$name.log 2>&1; echo $$? > build/logs/$$name.rc ) & \
	done; wait; \
	status=0; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "== $(SIGNOFF) run $$config"; cat build/logs/$$name.log; \
	  rc=$$(cat build/logs/$$name.rc 2>/dev/null || echo 1); [ "$$rc" = 0 ] || status=$$rc; \
	done; \
	exit $$status

test: unit check-generated signoff

# drawn blocks; the pictures in doc/ are redrawn only when their sources change
DRAWN := rq_subblock rq_sense_amp rq_sae_timer
.PHONY: layout area
layout: $(PYTHON) $(DRAWN:%=doc/%_layout.png)
	for cell in $(DRAWN); do $(PYTHON) layout/$$cell.py build/gds/$$cell.gds || exit 1; done

doc/rq_subblock_layout.png: cells/gen_subblock.py
doc/%_layout.png: layout/%.py layout/rules.py layout/plot.py
	$(PYTHON) layout/$*.py build/gds/$*.gds
	$(PYTHON) layout/plot.py build/gds/$*.gds $@

# the macro's area from the drawn blocks, with the periphery not drawn estimated
area: layout
	$(PYTHON) -m rqmeasure.area raven_quad build/gds cells/*.spice

# class totals, then the clock generator and the block select by node, and the two runs' totals side by side
powerblocks: netlists layout
	$(SIGNOFF) sim signoff/raven_quad.toml powerblocks --corner tt --out build/powerblocks/blocks
	$(SIGNOFF) sim signoff/raven_quad.toml powernodes --corner tt --out build/powerblocks/nodes
	cat build/powerblocks/nodes/spec/powernodes/*/post.log
	$(PYTHON) -m rqmeasure.power_nodes compare build/powerblocks/blocks build/powerblocks/nodes

blockruns: netlists layout
	$(SIGNOFF) sim signoff/raven_quad.toml cellrun timerrun readrun readpath skew \
	  --corner $(subst $(space),$(comma),$(CORNERS)) -j $(JOBS) --out build/blockruns

# split and sense-enable delay against the code over supply and temperature, at each process
tracking: netlists layout
	$(SIGNOFF) sim signoff/raven_quad.toml readrun --corner $(subst $(space),$(comma),$(CORNERS)) \
	  --at vdd=1.62,1.8,1.98 --at temp=-40,27,125 -j $(JOBS) --out build/tracking

# readrun split by stage at tt over temperature, codes 0 and 6
stages: netlists layout
	$(SIGNOFF) sim signoff/raven_quad.toml stages --corner tt --at vdd=1.8 --at temp=-40,27,125 -j 3 --out build/stages
	grep -h "^code" build/stages/spec/stages/*/*.log

# the pattern bench at a 1e-15 C charge tolerance at tt and at the corner of the smallest split,
# to set beside the CI run's figures (rqmeasure.pattern compare)
AGREEMENT ?= tt fs
agreement: netlists layout
	$(SIGNOFF) sim signoff/raven_quad.toml pattern_fine --corner $(subst $(space),$(comma),$(AGREEMENT)) \
	  -j 2 --out build/agreement

# whole macro at 1.8 V and 27 C at one code for every process, for the production rule
CODE ?= 0
codes: netlists layout
	$(SIGNOFF) sim signoff/raven_quad.toml pattern_code --corner $(subst $(space),$(comma),$(CORNERS)) \
	  --at vdd=1.8 --at temp=27 --at code=$(CODE) -j 5 --out build/codes/code$(CODE)

# production trim: the code stepped from 0 on the whole macro at 1.8 V and 27 C, one run per
# process; writes trim/codes.spice and trim/record.csv, or nothing when a process fails
trim: netlists layout
	rm -rf build/trim
	$(SIGNOFF) sim signoff/raven_quad.toml trim --corner $(subst $(space),$(comma),$(CORNERS)) \
	  --at vdd=1.8 --at temp=27 -j 5 --out build/trim
	$(PYTHON) -m rqmeasure.trim select build/trim

# read model over code, supply and temperature at every process, outside CI; writes
# doc/model_sweeps.csv and doc/model_failure.png
sweeps: netlists layout
	rm -rf build/sweeps
	$(SIGNOFF) sim signoff/raven_quad.toml sweepblocks --corner $(subst $(space),$(comma),$(CORNERS)) \
	  --at vdd=1.62,1.8,1.98 --at temp=-40,27,125 -j $(JOBS) --out build/sweeps
	$(PYTHON) -m model.sweeps write build/sweeps

# datasheet plots: the model bench's read at tt, and the split against code from the runs
# of make tracking (build/tracking), which this target does not repeat
plots: netlists layout
	$(SIGNOFF) sim signoff/raven_quad.toml model --corner tt --out build/plots
	$(PYTHON) doc/plots.py build/plots/spec/model/tt build/tracking

# read path, cell and sense amplifier under fixed-seed mismatch, 30 samples at each corner;
# the model bench takes its sigmas from doc/mismatch.csv
mismatch: netlists layout
	$(SIGNOFF) sim signoff/raven_quad.toml readspread cellrun offset --samples 30 \
	  --corner $(subst $(space),$(comma),$(CORNERS)) -j $(JOBS) --out build/mismatch
	$(PYTHON) -m rqmeasure.spread build/mismatch readspread i_cell_ua wl_sae_ps split_min_mv split_max_mv errors \
	  --samples 30 > build/mismatch/readspread.csv
	$(PYTHON) -m rqmeasure.spread build/mismatch cellrun i_cell_ua c_bl_ff t_rbl_ps --samples 30 > build/mismatch/cellrun.csv
	$(PYTHON) -m rqmeasure.spread build/mismatch offset offset_mv --samples 30 > build/mismatch/offset.csv
	{ echo "# generated by make mismatch (rqmeasure.spread over signoff sim --samples 30)"; \
	  cat build/mismatch/readspread.csv; tail -n +2 build/mismatch/cellrun.csv; \
	  tail -n +2 build/mismatch/offset.csv; } > doc/mismatch.csv

# the corners' crossings that the specification's ranges allow, outside CI: process_vdd_temp;
# each crossing is its own target, so that make -j 4 crossings runs them side by side
CROSSINGS := ss_1.62_125 ff_1.62_125 fs_1.62_-40 sf_1.62_125
crossings: $(CROSSINGS:%=build/crossings/%.txt)
	@cat $^

build/crossings/%.txt: netlists layout
	@mkdir -p build/crossings
	set -- $$(echo $* | tr _ ' '); \
	$(SIGNOFF) sim signoff/raven_quad.toml cellrun timerrun readpath clkhigh overlap pattern \
	  --corner $$1 --at vdd=$$2 --at temp=$$3 -j 2 --out build/crossings/$* > $@.part && \
	$(SIGNOFF) sim signoff/rq_subblock.toml subblock --corner $$1 --at vdd=$$2 --at temp=$$3 \
	  --out build/crossings/subblock_$* >> $@.part
	mv $@.part $@

# the same pins and cycle as a synthesised array of flip-flops through the stock flow on sky130hd,
# for the area comparison; writes doc/ff_array.csv
.PHONY: ffarray
ffarray: $(PYTHON)
	bash flow/ff_array.sh

clean:
	rm -rf build
