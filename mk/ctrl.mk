BUILD ?= build
PDK_ROOT ?= /opt/pdk
PDK ?= sky130A

CTRL_KIT := $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd
CTRL_KIT_MODELS := $(CTRL_KIT)/verilog/primitives.v $(CTRL_KIT)/verilog/sky130_fd_sc_hd.v
CTRL_LIBERTY := $(CTRL_KIT)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
CTRL_IVERILOG := iverilog -g2012 -Itb -DFUNCTIONAL -DUNIT_DELAY=\#1
CTRL_HARNESS := tb/vinlog_sensor_model.sv tb/vinlog_ctrl_harness.sv
CTRL_NETLIST := $(BUILD)/ctrl/vinlog_ctrl_syn.v
CTRL_INCLUDES := tb/vinlog_ctrl_clocks.svh tb/vinlog_ctrl_dut.svh

# the result line must be there and read zero
ctrl_expect_zero = grep -Eq '^$(1) = 0$$' $(2) || { echo "$(2): $(1) is not 0" >&2; exit 1; }
# the result line must be there, whatever it reads
ctrl_expect_line = grep -Eq '^$(1) = [0-9.]+$$' $(2) || { echo "$(2): no $(1) line" >&2; exit 1; }

.PHONY: ctrl-cosim ctrl-cosim-demo ctrl-tb ctrl-reset ctrl-syn logic-power ctrl-flow \
	ctrl-tb-figures ctrl-reset-figures

# co-simulation model for d_cosim
$(BUILD)/cosim/vinlog_ctrl_cosim.vvp: rtl/vinlog_ctrl.sv benches/cosim/vinlog_ctrl_cosim.sv
	@mkdir -p $(@D)
	iverilog -g2012 -s vinlog_ctrl_cosim -o $@ $^

ctrl-cosim: $(BUILD)/cosim/vinlog_ctrl_cosim.vvp

# plain ngspice run of the demonstration deck at 1.8 V
ctrl-cosim-demo: $(BUILD)/cosim/vinlog_ctrl_cosim.vvp
	@mkdir -p $(BUILD)/cosim/demo
	sed -e 's#\$$ROOT#$(CURDIR)#g' -e '1a .param vdd=1.8' benches/cosim/vinlog_ctrl_cosim_demo.sp \
	  > $(BUILD)/cosim/demo/demo.sp
	cd $(BUILD)/cosim/demo && ngspice -b demo.sp > demo.log 2>&1
	@grep -E '^[a-z_]+ = ' $(BUILD)/cosim/demo/demo.log
	@echo "time_reversals = $$(grep -c 'time reversal' $(BUILD)/cosim/demo/demo.log)"

# self-checking testbench on the RTL
$(BUILD)/ctrl/vinlog_ctrl_tb.vvp: rtl/vinlog_ctrl.sv $(CTRL_HARNESS) tb/vinlog_ctrl_tb.sv $(CTRL_INCLUDES)
	@mkdir -p $(@D)
	$(CTRL_IVERILOG) -s vinlog_ctrl_tb -o $@ $(CTRL_KIT_MODELS) $(filter-out %.svh,$^)

ctrl-tb: $(BUILD)/ctrl/vinlog_ctrl_tb.vvp
	vvp -n $< > $(BUILD)/ctrl/vinlog_ctrl_tb.log
	@grep -E '^[a-z_]+ = ' $(BUILD)/ctrl/vinlog_ctrl_tb.log
	@$(call ctrl_expect_zero,failures,$(BUILD)/ctrl/vinlog_ctrl_tb.log)

# for signoff: the figures of a run that finished, failures included
ctrl-tb-figures: $(BUILD)/ctrl/vinlog_ctrl_tb.vvp
	vvp -n $< > $(BUILD)/ctrl/vinlog_ctrl_tb.log
	@grep -E '^[a-z_]+ = ' $(BUILD)/ctrl/vinlog_ctrl_tb.log
	@$(call ctrl_expect_line,failures,$(BUILD)/ctrl/vinlog_ctrl_tb.log)
	@$(call ctrl_expect_line,cal_periods,$(BUILD)/ctrl/vinlog_ctrl_tb.log)

# synthesis to the typical library, clock gate kept
$(CTRL_NETLIST): rtl/vinlog_ctrl.sv syn/vinlog_ctrl_synth.tcl
	@mkdir -p $(@D)
	PDK_ROOT=$(PDK_ROOT) PDK=$(PDK) yosys -q -l $(BUILD)/ctrl/synth.log -c syn/vinlog_ctrl_synth.tcl -- $@
	@awk '/ cells$$/ {count = $$1} END {print "synth_cells = " count}' $@.stat

ctrl-syn: $(CTRL_NETLIST)

# reset test on the RTL and on the netlist
$(BUILD)/ctrl/reset_rtl.vvp: rtl/vinlog_ctrl.sv tb/vinlog_sensor_model.sv tb/vinlog_ctrl_reset_tb.sv $(CTRL_INCLUDES)
	@mkdir -p $(@D)
	$(CTRL_IVERILOG) -s vinlog_ctrl_reset_tb -o $@ $(CTRL_KIT_MODELS) $(filter-out %.svh,$^)

$(BUILD)/ctrl/reset_gate.vvp: $(CTRL_NETLIST) tb/vinlog_sensor_model.sv tb/vinlog_ctrl_reset_tb.sv $(CTRL_INCLUDES)
	$(CTRL_IVERILOG) -s vinlog_ctrl_reset_tb -o $@ $(CTRL_KIT_MODELS) $(filter-out %.svh,$^)

ctrl-reset: $(BUILD)/ctrl/reset_rtl.vvp $(BUILD)/ctrl/reset_gate.vvp
	vvp -n $(BUILD)/ctrl/reset_rtl.vvp > $(BUILD)/ctrl/reset_rtl.log
	vvp -n $(BUILD)/ctrl/reset_gate.vvp > $(BUILD)/ctrl/reset_gate.log
	@grep -E '^unknown_outputs = ' $(BUILD)/ctrl/reset_rtl.log $(BUILD)/ctrl/reset_gate.log | sed 's/^.*://'
	@$(call ctrl_expect_zero,unknown_outputs,$(BUILD)/ctrl/reset_rtl.log)
	@$(call ctrl_expect_zero,unknown_outputs,$(BUILD)/ctrl/reset_gate.log)

ctrl-reset-figures: $(BUILD)/ctrl/reset_rtl.vvp $(BUILD)/ctrl/reset_gate.vvp
	vvp -n $(BUILD)/ctrl/reset_rtl.vvp > $(BUILD)/ctrl/reset_rtl.log
	vvp -n $(BUILD)/ctrl/reset_gate.vvp > $(BUILD)/ctrl/reset_gate.log
	@$(call ctrl_expect_line,unknown_outputs,$(BUILD)/ctrl/reset_rtl.log)
	@$(call ctrl_expect_line,unknown_outputs,$(BUILD)/ctrl/reset_gate.log)
	@cat $(BUILD)/ctrl/reset_rtl.log $(BUILD)/ctrl/reset_gate.log | grep -E '^unknown_outputs = ' | sort -n -k3 | tail -1

# gate-level run, activity over whole sample periods, OpenSTA power
LOGIC_SENSOR_OHM ?= 10000
LOGIC_RANGE_INIT ?= 0
$(BUILD)/ctrl/power_tb.vvp: $(CTRL_NETLIST) $(CTRL_HARNESS) tb/vinlog_ctrl_power_tb.sv $(CTRL_INCLUDES)
	$(CTRL_IVERILOG) -s vinlog_ctrl_power_tb -o $@ $(CTRL_KIT_MODELS) $(filter-out %.svh,$^)

logic-power: $(BUILD)/ctrl/power_tb.vvp
	vvp -n $< +vcd=$(BUILD)/ctrl/power.vcd +periods=8 +sensor_ohm=$(LOGIC_SENSOR_OHM) \
	  +range_init=$(LOGIC_RANGE_INIT) > $(BUILD)/ctrl/power_tb.log
	@$(call ctrl_expect_zero,failures,$(BUILD)/ctrl/power_tb.log)
	@grep -E '^(sensor_ohm|range_init) = ' $(BUILD)/ctrl/power_tb.log
	python3 syn/logic_power.py --netlist $(CTRL_NETLIST) --liberty $(CTRL_LIBERTY) \
	  --top vinlog_ctrl --vcd $(BUILD)/ctrl/power.vcd --scope vinlog_ctrl_power_tb/dut \
	  --clock clk_seq:CLK_SEQ:13020.833 --clock clk_cnt:CLK_CNT:31.25 \
	  --input CLK_SEQ --input CLK_CNT --input RST_N --input DONE \
	  --input 'RANGE_INIT[2]' --input 'RANGE_INIT[1]' --input 'RANGE_INIT[0]' \
	  --part clock_gate=u_gate --part counter=u_core/u_count --rest sequencer

# stock OpenROAD flow, then timing at the slow and both fast corners with 5% derate
ctrl-flow:
	python3 syn/vinlog_ctrl_flow.py --work $(abspath $(BUILD))/ctrl/flow
