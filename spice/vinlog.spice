* vinlog: the analog top with its controller, which runs as vinlog_ctrl_core in
* d_cosim behind XSPICE bridges (spice/vinlog_ctrl_xspice.spice)

.subckt vinlog VDD VSS IBIAS VCAL SENSE_P SENSE_N VOUT CLK_SEQ CLK_CNT RST_N
+ RANGE_INIT2 RANGE_INIT1 RANGE_INIT0 RANGE3 RANGE2 RANGE1 RANGE0 VALID STEP CAL_DONE
xana VDD VSS IBIAS VCAL SENSE_P SENSE_N VOUT CLK_SEQ RST_N RANGE_INIT2 RANGE_INIT1 RANGE_INIT0
+ RANGE3 RANGE2 RANGE1 RANGE0 VALID STEP CAL_DONE
+ clk_seq_c rst_n_c range_init2_c range_init1_c range_init0_c done_c
+ idac_en4_c idac_en3_c idac_en2_c idac_en1_c idac_en0_c gbuf_pre_c gbuf_en_c
+ lat_en_c lat_az_c lat_st_c lat_sp_c lat_sc0_c lat_sc7_c lat_sn0_c lat_sn7_c det_en_c
+ ota_en_c amp_xv_c amp_xo_c amp_sp_c amp_sn_c amp_cf2_c amp_cf1_c amp_cf0_c
+ range3_c range2_c range1_c range0_c valid_c step_c cal_done_c vinlog_analog
xctrl VDD VSS clk_seq_c rst_n_c range_init2_c range_init1_c range_init0_c done_c
+ idac_en4_c idac_en3_c idac_en2_c idac_en1_c idac_en0_c gbuf_pre_c gbuf_en_c
+ lat_en_c lat_az_c lat_st_c lat_sp_c lat_sc0_c lat_sc7_c lat_sn0_c lat_sn7_c det_en_c
+ ota_en_c amp_xv_c amp_xo_c amp_sp_c amp_sn_c amp_cf2_c amp_cf1_c amp_cf0_c
+ range3_c range2_c range1_c range0_c valid_c step_c cal_done_c CLK_CNT vinlog_ctrl_x
.ends vinlog
