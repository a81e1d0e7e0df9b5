yosys -import

set root [file normalize [file dirname [info script]]/..]
set liberty $::env(PDK_ROOT)/$::env(PDK)/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out [lindex $argv 0]

# multi-power-domain and probe cells are kept out, as in the stock sky130hd flow
set avoid {-dont_use sky130_fd_sc_hd__lpflow_* -dont_use sky130_fd_sc_hd__probe*}

read_liberty -lib $liberty
read_verilog -sv $root/rtl/vinlog_ctrl.sv
hierarchy -check -top vinlog_ctrl

# hierarchy is kept so that the power report can split the clock gate, the
# sequencer and the gated counter
synth -top vinlog_ctrl
dfflibmap -liberty $liberty {*}$avoid
abc -liberty $liberty {*}$avoid
opt_clean
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
setundef -zero
opt_clean -purge
check -assert -noinit
tee -o $out.stat stat -liberty $liberty
write_verilog -noattr -noexpr -nohex -nodec $out
