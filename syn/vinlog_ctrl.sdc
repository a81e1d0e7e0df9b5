create_clock -name clk_seq -period 13020.833 [get_ports CLK_SEQ]
create_clock -name clk_cnt -period 31.25 [get_ports CLK_CNT]

# every crossing is synchronised or read while still: the clock gate latches its
# enable, the count and the stop flag are read after the gate has closed, and the
# gated registers leave their clear half a tick before the window opens
set_clock_groups -asynchronous -group {clk_seq} -group {clk_cnt}

# RST_N is synchronised, RANGE_INIT is static and DONE is synchronised in the
# gated domain
set_false_path -from [get_ports {RST_N RANGE_INIT[*] DONE}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.005 [all_outputs]
set_input_transition 0.2 [get_ports {CLK_SEQ CLK_CNT}]
set_output_delay -clock clk_seq 100 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
