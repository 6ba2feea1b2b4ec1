# karlin build, simulation and test targets

PYTHON ?= python3
CONFIG := signoff/karlin.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := ugf lin offset corr psrr idd loop bufstab loopstab

DEV ?= pmos
L ?= 20u
CORNER ?= tt
VDD ?=
TEMP ?=

# A bare process name takes the configured corner of that process nearest in temperature.
HOT := $(shell [ -n "$(TEMP)" ] && [ "$(TEMP)" -ge 43 ] && echo yes)
ifneq ($(filter tt %_cold %_hot,$(CORNER)),)
CORNER_NAME := $(CORNER)
else
CORNER_NAME := $(CORNER)_$(if $(HOT),hot,cold)
endif
AT = $(if $(VDD),--at vdd=$(VDD)) $(if $(TEMP),--at temp=$(TEMP))

.PHONY: all tables stimuli sim test layout drc lvs pex model long datasheet clean

all: stimuli

tables:
	$(PYTHON) tools/tables.py --dev $(DEV) --length $(L)

stimuli: build/stimuli/prbs7.inc

build/stimuli/prbs7.inc: benches/stimuli.py
	$(PYTHON) benches/stimuli.py --out build/stimuli

sim: stimuli
	@set -e; for bench in $(BENCHES); do \
		signoff sim $(CONFIG) $$bench --corner $(CORNER_NAME) $(AT) --out build/sim/$(CORNER_NAME)/$$bench; \
	done

test: stimuli
	$(PYTHON) -m pytest -q tests
	@echo "Open items (signoff/pending):"; cat signoff/pending
	@set -e; for config in $(CONFIGS); do signoff run $$config; done

layout drc lvs pex model long datasheet:
	@echo "make $@: not built yet, listed in signoff/pending" >&2; exit 1

clean:
	rm -rf build
