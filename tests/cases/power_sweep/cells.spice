* The cells of bench power
* vinlog_latch_core, extracted by Magic
* vinlog_bias
* vinlog_idac
* vinlog_resolve
* vinlog_ota
* vinlog_sccap
* sky130_fd_sc_hd__buf_1
* sky130_fd_sc_hd__buf_2
* sky130_fd_sc_hd__buf_4
* sky130_fd_sc_hd__inv_2
