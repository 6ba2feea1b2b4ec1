# karlin build, simulation and test targets

PYTHON ?= python3
CONFIG := signoff/karlin.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := ugf lin offset corr psrr idd loop bufstab loopstab noise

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

KIT_TECH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech
CORE_GDS := build/layout/core.gds
CORE_CELLS := cells/core.spice cells/ota.spice cells/pres.spice cells/bias.spice

.PHONY: all tables stimuli sim test layout drc lvs pex model long linerate records datasheet clean

all: stimuli

tables:
	$(PYTHON) tools/tables.py --dev $(DEV) --length $(L)

stimuli: build/stimuli/prbs7.inc build/stimuli/prbs7_line.inc

build/stimuli/prbs7.inc build/stimuli/prbs7_line.inc &: benches/stimuli.py
	$(PYTHON) benches/stimuli.py --out build/stimuli

sim: stimuli layout
	@set -e; for bench in $(BENCHES); do \
		signoff sim $(CONFIG) $$bench --corner $(CORNER_NAME) $(AT) --out build/sim/$(CORNER_NAME)/$$bench; \
	done

test: stimuli layout
	$(PYTHON) -m pytest -q tests
	$(PYTHON) tools/kitrules.py $(CORE_GDS) --top core
	@echo "Open items (signoff/pending):"; cat signoff/pending
	@set -e; for config in $(CONFIGS); do signoff run $$config; done

# LAYOUT
# The kit's KLayout decks on one thread, for the designer; CI judges the core with signoff.
layout: $(CORE_GDS)

$(CORE_GDS): layout/core.py
	$(PYTHON) layout/core.py

drc:
	@test -f $(CORE_GDS) || { echo "make drc: $(CORE_GDS) is missing, run make layout" >&2; exit 1; }
	@rm -rf build/drc && mkdir -p build/drc
	@status=0; $(PYTHON) $(KIT_TECH)/drc/run_drc.py --path=$(CORE_GDS) --topcell=core --run_dir=build/drc \
		--mp=1 --density_thr=1 --no_density > build/drc/run.log 2>&1 || status=$$?; \
	$(PYTHON) tools/drc_summary.py $(CORE_GDS) || status=1; \
	[ $$status -eq 0 ] || echo "make drc: failed, see build/drc/run.log" >&2; exit $$status

# The kit's reader takes its devices as M, C and R elements, not as the subcircuit calls that ngspice needs.
lvs:
	@test -f $(CORE_GDS) || { echo "make lvs: $(CORE_GDS) is missing, run make layout" >&2; exit 1; }
	@rm -rf build/lvs && mkdir -p build/lvs
	@cat $(CORE_CELLS) | sed -E -e 's/^x(\S+ .*\bsg13_hv_[np]mos\b)/M\1/I' -e 's/^x(\S+ .*\bcap_cmim\b)/C\1/I' \
		-e 's/^x(\S+ .*\brppd\b)/R\1/I' > build/lvs/core.spice
	@status=0; $(PYTHON) $(KIT_TECH)/lvs/run_lvs.py --layout=$(CORE_GDS) --netlist=build/lvs/core.spice \
		--topcell=core --run_dir=build/lvs/run > build/lvs/run.log 2>&1 || status=$$?; \
	grep -E "\| (Status|Outcome|Errors) " build/lvs/run.log | sed -E 's/^.*\| INFO +\| //'; \
	grep -qE "\| Status +\| PASS " build/lvs/run.log || status=1; \
	[ $$status -eq 0 ] || echo "make lvs: failed, see build/lvs/run.log" >&2; exit $$status

# The extraction is what signoff simulates; the benches below pick it up through the core's layout key.
pex: layout
	signoff extract signoff/core.toml core
	@set -e; for bench in ugf lin psrr; do \
		signoff sim $(CONFIG) $$bench --corner $(CORNER_NAME) $(AT) --out build/pex/$(CORNER_NAME)/$$bench; \
	done

# MODEL AND LONG RUNS
# make model fits at one corner and leaves the parameters and the compiled model in build/model.
model: layout
	@rm -rf build/model && mkdir -p build/model
	signoff sim $(CONFIG) model --corner $(CORNER_NAME) $(AT) --out build/model/run | tee build/model/run.log
	@run=$$(ls -d build/model/run/spec/model/*/); \
	for file in params.json karlin.model karlin.osdi; do \
		cp $$run/$$file build/model/ || { echo "make model: the fit left no $$file, see $$run" >&2; exit 1; }; \
	done
	@cat build/model/karlin.model

long: layout
	$(PYTHON) model/long.py --corner $(CORNER_NAME) $(if $(VDD),--vdd $(VDD)) $(if $(TEMP),--temp $(TEMP))

# The line-rate run is on transistors, with the core's extraction.
linerate: stimuli layout
	$(PYTHON) tools/record_linerate.py --corner $(CORNER_NAME) $(AT)

# DATASHEET
# make records copies a finished run's records into runs/ci, which is committed. .ci/run leaves
# its run folders in build/ci/signoff.
RUNS ?= build/signoff
records:
	$(PYTHON) tools/datasheet.py collect --build $(RUNS)

datasheet:
	$(PYTHON) tools/datasheet.py write

clean:
	rm -rf build
