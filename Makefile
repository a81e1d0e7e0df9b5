SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
export PDK_ROOT PDK

XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
BUILD := build
LEAVES := vinlog_bias vinlog_idac vinlog_latch_core vinlog_resolve vinlog_ota vinlog_sccap
NETLISTS := $(LEAVES:%=$(BUILD)/xschem/%.spice)

.PHONY: all netlists check-tools clean

all: netlists

check-tools:
	@for tool in xschem ngspice iverilog yosys python3; do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool" >&2; exit 1; }; \
	done
	@test -f $(XSCHEMRC) || { echo "missing kit: $(XSCHEMRC) (set PDK_ROOT)" >&2; exit 1; }

netlists: $(NETLISTS)

# xschem exits 1 without a netlist when HOME has no .xschem, and parallel runs
# need the in-memory undo buffer
$(BUILD)/xschem/%.spice: xschem/%.sch | check-tools
	@mkdir -p $(@D) $(BUILD)/home/.xschem
	cd xschem && HOME=$(abspath $(BUILD)/home) xschem -n -s -q -x \
	  --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(abspath $(@D)) -N $(@F) $(<F) >/dev/null
	@test -s $@ || { echo "xschem wrote no netlist for $<" >&2; exit 1; }

clean:
	rm -rf $(BUILD)
