SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
export PDK_ROOT PDK

XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
BUILD := build
LEAVES := vinlog_bias vinlog_idac vinlog_latch_core vinlog_resolve vinlog_ota vinlog_sccap
NETLISTS := $(LEAVES:%=$(BUILD)/xschem/%.spice)
CONFIG := signoff/vinlog.toml
CORNER ?= tt
TOOLS := xschem ngspice iverilog vvp yosys sta openroad magic signoff python3

.PHONY: all build netlists layout layout-picture check-tools unit test signoff pending demo clean \
	bench-ranging bench-tracking bench-logcal bench-latch_offset bench-settle bench-amp \
	bench-amp_loop bench-idac bench-power bench-compliance bench-gbuf_loop bench-model bench-model_agree bench-landing \
	datasheet power-sweep cpu-time

all: build

check-tools:
	@for tool in $(TOOLS); do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool" >&2; exit 1; }; \
	done
	@test -f $(XSCHEMRC) || { echo "missing kit: $(XSCHEMRC) (set PDK_ROOT)" >&2; exit 1; }
	@test -f $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice || \
	  { echo "missing kit: sky130_fd_sc_hd under $(PDK_ROOT)/$(PDK)" >&2; exit 1; }

build: netlists layout ctrl-cosim ctrl-syn

netlists: $(NETLISTS)

# xschem exits 1 without a netlist when HOME has no .xschem, and parallel runs
# need the in-memory undo buffer
$(BUILD)/xschem/%.spice: xschem/%.sch | check-tools
	@mkdir -p $(@D) $(BUILD)/home/.xschem
	cd xschem && HOME=$(abspath $(BUILD)/home) xschem -n -s -q -x \
	  --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(abspath $(@D)) -N $(@F) $(<F) >/dev/null
	@test -s $@ || { echo "xschem wrote no netlist for $<" >&2; exit 1; }

$(BUILD)/xschem/vinlog_idac.spice: xschem/vinlog_idac_unit.sch xschem/vinlog_idac_unit.sym

# the drawn latch core; Magic's log goes beside the GDS
layout: $(BUILD)/layout/vinlog_latch_core.gds

$(BUILD)/layout/vinlog_latch_core.gds: layout/vinlog_latch_core.tcl | check-tools
	@mkdir -p $(@D)
	LAYOUT_DIR=$(@D) magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc \
	  $< < /dev/null > $(@D)/magic.log 2>&1
	@grep -E '^vinlog_latch_core area' $(@D)/magic.log || \
	  { rm -f $@; echo "magic wrote no layout, see $(@D)/magic.log" >&2; exit 1; }

# the picture in doc/, from the GDS
layout-picture: $(BUILD)/layout/vinlog_latch_core.gds
	klayout -zz -r layout/picture.py -rd gds=$< -rd png=doc/vinlog_latch_core.png

include mk/ctrl.mk
include mk/crossings.mk
include mk/powerup.mk

unit:
	python3 -m unittest discover -s tests

# what CI runs
test: build unit signoff

# signoff on every configuration in signoff/, then the open list
signoff: build
	status=0; for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do \
	  signoff run $$config || status=1; \
	done; echo "--- signoff/pending"; cat signoff/pending; exit $$status

pending:
	@cat signoff/pending

# the datasheet's tables, the README's results and the curves, from the run in
# RUN, named by LABEL
RUN ?= $(BUILD)/signoff/vinlog
LABEL ?= the signoff run in $(RUN)
datasheet:
	python3 doc/results.py $(RUN) "$(LABEL)"
	python3 doc/plots.py $(RUN) "$(LABEL)"

# every job of the signoff runs of both configurations, with its start
cpu-time:
	python3 doc/cpu_time.py "$(LABEL)" $(BUILD)/signoff/vinlog $(BUILD)/signoff/vinlog_latch_core > $(BUILD)/cpu_time.rst
	mv $(BUILD)/cpu_time.rst doc/cpu_time.rst

# one bench at one corner while designing
bench-%: build
	signoff sim $(CONFIG) $* --corner $(CORNER)

# the power bench at tt for five sensors, one after another, into doc/power_sweep.csv
power-sweep: build
	python3 doc/power_sweep.py doc/power_sweep.csv

# one conversion of a sensor (R in ohms, suffix k or M allowed) at tt
R ?= 320k
demo: build
	@set -- $$(python3 benches/demo.py --check '$(R)') && [ $$# = 2 ] || exit 1; \
	signoff sim $(CONFIG) ranging --corner tt --at rsensor=$$1 --at c=$$2 | tee $(BUILD)/demo.log; \
	python3 benches/demo.py --report $$1 $(BUILD)/signoff

clean:
	rm -rf $(BUILD)
