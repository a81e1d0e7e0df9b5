* bench drivers for control lines: a source edge through kit cells gives the
* line and its complement the edges and loads they have in vinlog_analog
.subckt bench_line IN X XN VDD VSS
xin IN VSS VSS VDD VDD a sky130_fd_sc_hd__buf_1
xp a VSS VSS VDD VDD X sky130_fd_sc_hd__buf_2
xn a VSS VSS VDD VDD XN sky130_fd_sc_hd__inv_2
.ends

.subckt bench_low X XN VDD VSS
xt VSS VSS VDD VDD hi lo sky130_fd_sc_hd__conb_1
xp lo VSS VSS VDD VDD X sky130_fd_sc_hd__buf_2
xn lo VSS VSS VDD VDD XN sky130_fd_sc_hd__inv_2
.ends
