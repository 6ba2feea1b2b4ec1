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

# LAYOUT
# The kit's KLayout decks on one thread, for the designer; CI judges the core with signoff.
KIT_TECH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech
CORE_GDS := build/layout/core.gds
CORE_CELLS := cells/core.spice cells/ota.spice cells/pres.spice cells/bias.spice

define DRC_SUMMARY
import collections, glob, sys
import klayout.rdb as rdb
reports = glob.glob("build/drc/*.lyrdb")
if not reports:
    sys.exit("make drc: the deck wrote no report")
counts = collections.Counter()
for path in reports:
    report = rdb.ReportDatabase("")
    report.load(path)
    for item in report.each_item():
        counts[report.category_by_id(item.category_id()).name()] += 1
for rule, count in sorted(counts.items()):
    print(f"{rule}: {count}")
print(f"DRC of $(CORE_GDS): {sum(counts.values())} violations of {len(counts)} rules")
sys.exit(1 if counts else 0)
endef
export DRC_SUMMARY

layout:
	$(PYTHON) layout/core.py

drc:
	@test -f $(CORE_GDS) || { echo "make drc: $(CORE_GDS) is missing, run make layout" >&2; exit 1; }
	@rm -rf build/drc && mkdir -p build/drc
	@status=0; $(PYTHON) $(KIT_TECH)/drc/run_drc.py --path=$(CORE_GDS) --topcell=core --run_dir=build/drc \
		--mp=1 --density_thr=1 --no_density > build/drc/run.log 2>&1 || status=$$?; \
	$(PYTHON) -c "$$DRC_SUMMARY" || status=1; \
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

pex model long datasheet:
	@echo "make $@: not built yet, listed in signoff/pending" >&2; exit 1

clean:
	rm -rf build
