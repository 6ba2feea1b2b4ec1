# karlin build, simulation and test targets

PYTHON ?= python3
CONFIG := signoff/karlin.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := ugf lin offset corr psrr idd loop bufstab loopstab noise rangestep sleep sleepstart sleepopen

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

# DRAWN BLOCKS
# Every script in layout/ but the shared kit module draws one block. BLOCK picks one of them.
BLOCKS := $(sort $(basename $(notdir $(filter-out layout/kit.py,$(wildcard layout/*.py)))))
BLOCK ?=
DRAWN := $(or $(BLOCK),$(BLOCKS))
GDS := $(BLOCKS:%=build/layout/%.gds)
CELLS_core := cells/core.spice cells/ota.spice cells/pres.spice cells/bias.spice cells/powerdown.spice
CELLS_buf := cells/buf.spice
CELLS_steer := cells/steer.spice
CELLS_karlin := cells/karlin.spice $(CELLS_core) $(CELLS_buf) $(CELLS_steer)
PEX_core := ugf lin psrr
PEX_buf := bufstab psrr
PEX_steer := corr noise
PEX_karlin := psrr
# The macro is extracted and simulated with its own configuration, each block with its own.
PEX_CONFIG = $(if $(filter karlin,$(1)),signoff/top.toml,signoff/$(1).toml)
SIM_CONFIG = $(if $(filter karlin,$(1)),signoff/top.toml,$(CONFIG))

.PHONY: all tables stimuli sim test layout drc antenna lvs pex model long linerate wireload records runtimes datasheet clean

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

test: stimuli layout antenna
	$(PYTHON) -m pytest -q tests
	@set -e; for block in $(BLOCKS); do $(PYTHON) tools/kitrules.py build/layout/$$block.gds --top $$block; done
	@echo "Open items (signoff/pending):"; cat signoff/pending
	@set -e; for config in $(CONFIGS); do signoff run $$config; done

# LAYOUT
# The kit's KLayout decks on one thread, for the designer; CI judges each drawn block with signoff.
layout: $(GDS)

build/layout/%.gds: layout/%.py layout/kit.py
	$(PYTHON) layout/$*.py

# The macro places the blocks' GDS and writes its LEF beside its own.
build/layout/karlin.gds: $(filter-out build/layout/karlin.gds,$(GDS))

drc:
	@status=0; for block in $(DRAWN); do \
		gds=build/layout/$$block.gds; run=build/drc/$$block; \
		test -f $$gds || { echo "make drc: $$gds is missing, run make layout" >&2; status=1; continue; }; \
		rm -rf $$run && mkdir -p $$run; \
		$(PYTHON) $(KIT_TECH)/drc/run_drc.py --path=$$gds --topcell=$$block --run_dir=$$run \
			--mp=1 --density_thr=1 --no_density > $$run/run.log 2>&1 || status=1; \
		$(PYTHON) tools/drc_summary.py $$gds $$run || status=1; \
	done; \
	$(MAKE) --no-print-directory antenna BLOCK="$(BLOCK)" || status=1; \
	[ $$status -eq 0 ] || echo "make drc: failed, see build/drc/*/run.log and build/antenna/*/run.log" >&2; exit $$status

# The kit's antenna deck, which signoff does not run. Any violation fails.
antenna: layout
	@status=0; for block in $(DRAWN); do \
		gds=build/layout/$$block.gds; run=build/antenna/$$block; \
		rm -rf $$run && mkdir -p $$run; \
		$(PYTHON) $(KIT_TECH)/drc/run_drc.py --path=$$gds --topcell=$$block --run_dir=$$run \
			--mp=1 --antenna_only > $$run/run.log 2>&1 || status=1; \
		echo "Antenna check:"; $(PYTHON) tools/drc_summary.py $$gds $$run || status=1; \
	done; [ $$status -eq 0 ] || echo "make antenna: failed, see build/antenna/*/run.log" >&2; exit $$status

# The kit's reader takes its devices as M, C and R elements, not as the subcircuit calls that ngspice needs.
lvs:
	@status=0; for block in $(DRAWN); do \
		gds=build/layout/$$block.gds; run=build/lvs/$$block; \
		test -f $$gds || { echo "make lvs: $$gds is missing, run make layout" >&2; status=1; continue; }; \
		rm -rf $$run && mkdir -p $$run; \
		case $$block in core) cells="$(CELLS_core)";; buf) cells="$(CELLS_buf)";; steer) cells="$(CELLS_steer)";; \
			karlin) cells="$(CELLS_karlin)";; \
			*) echo "make lvs: no schematic files for $$block" >&2; status=1; continue;; esac; \
		cat $$cells | sed -E -e 's/^x(\S+ .*\bsg13_hv_[np]mos\b)/M\1/I' -e 's/^x(\S+ .*\bcap_cmim\b)/C\1/I' \
			-e 's/^x(\S+ .*\brppd\b)/R\1/I' > $$run/$$block.spice; \
		$(PYTHON) $(KIT_TECH)/lvs/run_lvs.py --layout=$$gds --netlist=$$run/$$block.spice \
			--topcell=$$block --run_dir=$$run/run > $$run/run.log 2>&1 || status=1; \
		echo "LVS of $$gds:"; grep -E "\| (Status|Outcome|Errors) " $$run/run.log | sed -E 's/^.*\| INFO +\| //'; \
		grep -qE "\| Status +\| PASS " $$run/run.log || status=1; \
	done; [ $$status -eq 0 ] || echo "make lvs: failed, see build/lvs/*/run.log" >&2; exit $$status

# The extraction is what signoff simulates; the benches below pick it up through each block's layout key.
pex: layout
	@set -e; $(foreach block,$(DRAWN), \
		signoff extract $(call PEX_CONFIG,$(block)) $(block); \
		for bench in $(PEX_$(block)); do \
			signoff sim $(call SIM_CONFIG,$(block)) $$bench --corner $(CORNER_NAME) $(AT) \
				--out build/pex/$(CORNER_NAME)/$(block)/$$bench; \
		done;)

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

# The datasheet compares the macro's extraction with the blocks joined by estimated wire loads.
wireload:
	$(PYTHON) tools/record_wireload.py

# DATASHEET
# make records copies a finished run's records into runs/ci, which is committed. .ci/run leaves
# its run folders in build/ci/signoff.
RUNS ?= build/signoff
records:
	$(PYTHON) tools/datasheet.py collect --build $(RUNS)

runtimes:
	$(PYTHON) tools/datasheet.py runtimes

datasheet:
	$(PYTHON) tools/datasheet.py write

clean:
	rm -rf build
