SHELL := bash
.SHELLFLAGS := -eu -o pipefail -c
export PATH := $(CURDIR)/.venv/bin:$(PATH)

PYTHON := .venv/bin/python
VENV := .venv/installed
CONFIG := signoff/nougat_column.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CODE ?= 0000
SEEDS ?= 20

STIMULUS := bench/column_stimulus.inc bench/mismatch_stimulus.inc

.PHONY: all venv stimulus sim-typ corners mismatch test layout model-fit model-run datasheet clean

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

sim-typ: stimulus
	signoff sim $(CONFIG) column --corner tt --at code=$(code_number) --out build/sim-typ
	cat build/sim-typ/spec/column/*/post.log

corners: stimulus
	for corner in tt ss ff; do \
	  signoff sim $(CONFIG) column --corner $$corner --at code=$(code_number) --out build/corners/$$corner; \
	  echo "corner $$corner, code $(CODE)"; cat build/corners/$$corner/spec/column/*/post.log; \
	done

mismatch: stimulus
	rm -rf build/mismatch
	for code in 0 15; do \
	  signoff sim $(CONFIG) mismatch --corner tt --samples $(SEEDS) --at code=$$code --out build/mismatch/column_$$code; \
	  signoff sim $(CONFIG) offset --corner tt --samples $(SEEDS) --at code=$$code --out build/mismatch/offset_$$code; \
	done
	$(PYTHON) -m measure.record build/mismatch > doc/mismatch_results.md
	cat doc/mismatch_results.md

test: stimulus $(VENV)
	$(PYTHON) -m pytest -q tests
	for config in $(CONFIGS); do signoff run $$config; done
	@echo; echo "signoff/pending:"; cat signoff/pending

layout model-fit model-run datasheet:
	@echo "make $@: not built yet (listed in signoff/pending)" >&2; exit 1

clean:
	rm -rf build
