SHELL := bash
.SHELLFLAGS := -eu -o pipefail -c
export PATH := $(CURDIR)/.venv/bin:$(PATH)

PYTHON := .venv/bin/python
VENV := .venv/installed
CONFIG := signoff/nougat_column.toml
# the whole column on the drawn and extracted core, for the outside-CI column targets
EXTRACTED_CONFIG := bench/column_extracted.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CODE ?= 0000
SEEDS ?= 20
# cores that signoff sim takes in the long outside-CI runs
JOBS ?= $(shell nproc)
CORE_VIEW := $(shell grep -Eq '^layout *=' $(EXTRACTED_CONFIG) && echo "extracted layout" || echo schematic)

# make crossings: corner, then the supply and temperature set against it (none for the passives' corners)
CROSSING_CONFIG := bench/crossings.toml
CROSSINGS := ss:1.32:-20 ff:1.08:85 ss:1.08:85 ff:1.32:-20 ssbcs:: ffwcs::

STIMULUS := bench/column_stimulus.inc bench/mismatch_stimulus.inc

.PHONY: all venv stimulus sim-typ corners mismatch crossings test layout-gds layout wiring model-fit model-run datasheet clean

all: stimulus

venv: $(VENV)

$(VENV): requirements.txt
	python3 -m venv .venv
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

stimulus: $(STIMULUS)

bench/%_stimulus.inc: measure/pattern.py measure/stimulus.py | $(VENV)
	$(PYTHON) -m measure.stimulus $* > $@

# CODE is checked before anything is built or run
ifneq ($(filter sim-typ corners,$(MAKECMDGOALS)),)
ifeq ($(shell [[ "$(CODE)" =~ ^[01]{4}$$ ]] && echo ok),)
$(error CODE must be four binary digits such as 0000 or 1111, not '$(CODE)')
endif
endif
code_number = $$((2\#$(CODE)))

sim-typ: stimulus layout-gds
	signoff sim $(EXTRACTED_CONFIG) column --corner tt --at code=$(code_number) --out build/sim-typ
	cat build/sim-typ/spec/column/*/post.log

corners: stimulus layout-gds
	for corner in tt ss ff; do \
	  signoff sim $(EXTRACTED_CONFIG) column --corner $$corner --at code=$(code_number) --out build/corners/$$corner; \
	  echo "corner $$corner, code $(CODE)"; cat build/corners/$$corner/spec/column/*/post.log; \
	done

mismatch: stimulus layout-gds
	rm -rf build/mismatch
	signoff sim -j $(JOBS) $(EXTRACTED_CONFIG) mismatch --corner tt,ss,ff --samples $(SEEDS) --out build/mismatch/column
	signoff sim -j $(JOBS) $(EXTRACTED_CONFIG) offset --corner tt --samples $(SEEDS) --out build/mismatch/offset
	signoff sim -j $(JOBS) $(EXTRACTED_CONFIG) slew --corner tt --samples $(SEEDS) --out build/mismatch/slew
	$(PYTHON) -m measure.record build/mismatch "$(CORE_VIEW)" > doc/mismatch_results.md
	cat doc/mismatch_results.md

# Every crossing runs even where a row misses; the table lists the misses and the target then fails.
crossings: stimulus layout-gds
	rm -rf build/crossings
	status=0; for crossing in $(CROSSINGS); do \
	  IFS=: read -r corner supply temperature <<< "$$crossing"; \
	  conditions=""; [ -z "$$supply" ] || conditions="--at vdd=$$supply --at temp=$$temperature"; \
	  folder=build/crossings/$$corner$${supply:+_$$supply}$${temperature:+_$$temperature}; \
	  mkdir -p $$folder; \
	  signoff sim -j $(JOBS) $(CROSSING_CONFIG) settle loop --corner $$corner $$conditions --at code=0,15 --out $$folder/core \
	    > $$folder/core.log 2>&1 || status=1; \
	  signoff sim -j $(JOBS) $(CROSSING_CONFIG) idle phases --corner $$corner $$conditions --out $$folder/blocks \
	    > $$folder/blocks.log 2>&1 || status=1; \
	  signoff sim -j $(JOBS) $(CROSSING_CONFIG) offset --corner $$corner $$conditions --at code=15 --samples 8 --out $$folder/offset \
	    > $$folder/offset.log 2>&1 || status=1; \
	done; \
	$(PYTHON) -m measure.crossing_table build/crossings "$(CORE_VIEW)" > doc/crossings.md; \
	cat doc/crossings.md; exit $$status

# The configurations run side by side, so the cores stay busy while the longest runs finish.
test: stimulus $(VENV) layout-gds
	$(PYTHON) -m pytest -q tests
	status=0; for config in $(CONFIGS); do signoff run $$config > build/$$(basename $$config .toml).log 2>&1 & done; \
	  for job in $$(jobs -p); do wait $$job || status=1; done; \
	  for config in $(CONFIGS); do cat build/$$(basename $$config .toml).log; done; exit $$status
	@echo; echo "signoff/pending:"; cat signoff/pending

# Magic exits 0 even when the script stops on an error, so the old GDS goes first and the new one is checked.
layout-gds:
	rm -f build/layout/column_core.gds
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
	  ../../layout/column_core.tcl < /dev/null > magic.log 2>&1
	test -s build/layout/column_core.gds || { tail -20 build/layout/magic.log; exit 1; }

layout: layout-gds
	signoff run signoff/column_core.toml --only drc,lvs,pex

# Wiring capacitance of the drawn core on the booster's nodes, against the loads of make slew-wired.
# The old netlist goes first, so a failed extraction is not measured. A missed aim is printed and
# does not stop make; a netlist the measure can't read does.
wiring: layout-gds $(VENV)
	rm -f build/extracted/column_core.spice
	signoff extract signoff/column_core.toml column_core
	$(PYTHON) -m measure.wiring build/extracted/column_core.spice

# The fit runs the core's block benches on the drawn and extracted core at one corner and writes the
# committed model/parameters_CORNER.json, outside CI (CI fits the model again in its model bench).
# A missed row does not stop the fit; a missing run does.
CORNER ?= tt
# mismatch samples whose mean is the model's offset
MODEL_SEEDS ?= 8
MODEL_CONFIG := bench/model_fit.toml
MODEL_VIEW := extracted column_core in the schematic column ($(MODEL_CONFIG))

model-fit: layout-gds $(VENV)
	rm -rf build/model/fit/$(CORNER)
	signoff sim -j $(JOBS) $(MODEL_CONFIG) slew loop noise model --corner $(CORNER) --at code=15 --out build/model/fit/$(CORNER) \
	  || echo "make model-fit: a row was missed or a run failed; the fit stops if a run it needs is missing"
	signoff sim -j $(JOBS) $(MODEL_CONFIG) offset --corner $(CORNER) --at code=15 --samples $(MODEL_SEEDS) --out build/model/fit/$(CORNER)/offset \
	  || echo "make model-fit: a row was missed or a run failed; the fit stops if a run it needs is missing"
	$(PYTHON) -m model.fit $(CORNER) "$(MODEL_VIEW)" build/model/fit/$(CORNER) > build/model/parameters_$(CORNER).json
	mv build/model/parameters_$(CORNER).json model/parameters_$(CORNER).json

model-run: $(VENV)
	test -s model/parameters_$(CORNER).json || { echo "make model-run: run make model-fit CORNER=$(CORNER) first" >&2; exit 1; }
	$(PYTHON) -m model.run model/parameters_$(CORNER).json build/model/run doc

# where the signoff runs under build/signoff were made, named in every figure's caption
DATASHEET_SOURCE ?= the last make test in this tree
datasheet: $(VENV)
	$(PYTHON) -m measure.datasheet --out doc --source "$(DATASHEET_SOURCE)"

# The schematic carries no wire loads, since LVS compares it and the extracted core runs the same
# decks, so make slew-wired runs the slew bench on a copy of the booster with lumped loads in fF, outside CI.
SIDE ?= 25
MIRROR ?= 25
INNER ?= 5
CORNERS ?= tt,ss,ff
WIRED := build/wired

.PHONY: slew-wired slew-column

slew-wired: $(VENV)
	rm -rf $(WIRED)
	mkdir -p $(WIRED)
	$(PYTHON) -m measure.wire_load spice/booster.spice --side $(SIDE) --mirror $(MIRROR) --inner $(INNER) > $(WIRED)/booster.new
	mv $(WIRED)/booster.new $(WIRED)/booster.spice
	signoff sim -j $(JOBS) bench/slew_wired.toml slew --corner $(CORNERS) --out $(WIRED)/run \
	  || echo "make slew-wired: a row was missed or a run failed; a failed run has no figures below"
	corners="$(CORNERS)"; for corner in $${corners//,/ }; do \
	  echo "corner $$corner, side $(SIDE) fF, mirror $(MIRROR) fF, inner $(INNER) fF"; \
	  log=$(WIRED)/run/spec/slew/$$corner/post.log; \
	  for figure in boost_ratio step_error_pct booster_delay_ns; do \
	    grep -E "^$$figure = " $$log || { echo "make slew-wired: no $$figure at $$corner" >&2; exit 1; }; \
	  done; \
	  grep -E "^(booster_delay_0001_ns|booster_on_[01]+_(rise|fall)) = " $$log || true; \
	done

# The whole column against the block slew bench at one corner, outside CI
SLEW_COLUMN := build/slew-column

slew-column: $(VENV)
	rm -rf $(SLEW_COLUMN)
	signoff sim -j $(JOBS) $(CONFIG) slew --corner $(CORNER) --out $(SLEW_COLUMN)/block \
	  || echo "make slew-column: a block row was missed or its run failed; the column's post fails if the run is missing"
	signoff sim -j $(JOBS) bench/slew_column.toml slew_column --corner $(CORNER) --out $(SLEW_COLUMN)/column \
	  || echo "make slew-column: the stretch row was missed or the run failed; a failed run has no figures below"
	test -s $(SLEW_COLUMN)/column/spec/slew_column/$(CORNER)/post.log
	grep -E "^(block_)?slew_|^(column_over_block|difference)_" $(SLEW_COLUMN)/column/spec/slew_column/$(CORNER)/post.log

clean:
	rm -rf build
