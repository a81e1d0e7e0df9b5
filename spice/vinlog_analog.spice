* vinlog analog top: every analog block with the kit cells that carry
* each controller line, and its complement, to the switches

.subckt vinlog_analog VDD VSS IBIAS VCAL SENSE_P SENSE_N VOUT CLK_SEQ RST_N RANGE_INIT2
+ RANGE_INIT1 RANGE_INIT0 RANGE3 RANGE2 RANGE1 RANGE0 VALID STEP CAL_DONE CLK_SEQ_C
+ RST_N_C RANGE_INIT2_C RANGE_INIT1_C RANGE_INIT0_C DONE_C IDAC_EN4_C IDAC_EN3_C
+ IDAC_EN2_C IDAC_EN1_C IDAC_EN0_C GBUF_PRE_C GBUF_EN_C LAT_EN_C LAT_AZ_C LAT_ST_C
+ LAT_SP_C LAT_SC0_C LAT_SC7_C LAT_SN0_C LAT_SN7_C DET_EN_C OTA_EN_C AMP_XV_C AMP_XO_C
+ AMP_SP_C AMP_SN_C AMP_CF2_C AMP_CF1_C AMP_CF0_C RANGE3_C RANGE2_C RANGE1_C RANGE0_C
+ VALID_C STEP_C CAL_DONE_C

* pin buffers
xin_clk_seq CLK_SEQ VSS VSS VDD VDD CLK_SEQ_C sky130_fd_sc_hd__buf_1
xin_rst_n RST_N VSS VSS VDD VDD RST_N_C sky130_fd_sc_hd__buf_1
xin_range_init2 RANGE_INIT2 VSS VSS VDD VDD RANGE_INIT2_C sky130_fd_sc_hd__buf_1
xin_range_init1 RANGE_INIT1 VSS VSS VDD VDD RANGE_INIT1_C sky130_fd_sc_hd__buf_1
xin_range_init0 RANGE_INIT0 VSS VSS VDD VDD RANGE_INIT0_C sky130_fd_sc_hd__buf_1
xout_range3 RANGE3_C VSS VSS VDD VDD RANGE3 sky130_fd_sc_hd__buf_4
xout_range2 RANGE2_C VSS VSS VDD VDD RANGE2 sky130_fd_sc_hd__buf_4
xout_range1 RANGE1_C VSS VSS VDD VDD RANGE1 sky130_fd_sc_hd__buf_4
xout_range0 RANGE0_C VSS VSS VDD VDD RANGE0 sky130_fd_sc_hd__buf_4
xout_valid VALID_C VSS VSS VDD VDD VALID sky130_fd_sc_hd__buf_4
xout_step STEP_C VSS VSS VDD VDD STEP sky130_fd_sc_hd__buf_4
xout_cal_done CAL_DONE_C VSS VSS VDD VDD CAL_DONE sky130_fd_sc_hd__buf_4
xdone done_a VSS VSS VDD VDD DONE_C sky130_fd_sc_hd__buf_1

* control lines
xb_idac_en4 IDAC_EN4_C VSS VSS VDD VDD IDAC_EN4 sky130_fd_sc_hd__buf_2
xi_idac_en4 IDAC_EN4_C VSS VSS VDD VDD IDAC_EN4_N sky130_fd_sc_hd__inv_2
xb_idac_en3 IDAC_EN3_C VSS VSS VDD VDD IDAC_EN3 sky130_fd_sc_hd__buf_2
xi_idac_en3 IDAC_EN3_C VSS VSS VDD VDD IDAC_EN3_N sky130_fd_sc_hd__inv_2
xb_idac_en2 IDAC_EN2_C VSS VSS VDD VDD IDAC_EN2 sky130_fd_sc_hd__buf_2
xi_idac_en2 IDAC_EN2_C VSS VSS VDD VDD IDAC_EN2_N sky130_fd_sc_hd__inv_2
xb_idac_en1 IDAC_EN1_C VSS VSS VDD VDD IDAC_EN1 sky130_fd_sc_hd__buf_2
xi_idac_en1 IDAC_EN1_C VSS VSS VDD VDD IDAC_EN1_N sky130_fd_sc_hd__inv_2
xb_idac_en0 IDAC_EN0_C VSS VSS VDD VDD IDAC_EN0 sky130_fd_sc_hd__buf_2
xi_idac_en0 IDAC_EN0_C VSS VSS VDD VDD IDAC_EN0_N sky130_fd_sc_hd__inv_2
xb_gbuf_pre GBUF_PRE_C VSS VSS VDD VDD GBUF_PRE sky130_fd_sc_hd__buf_2
xb_gbuf_en GBUF_EN_C VSS VSS VDD VDD GBUF_EN sky130_fd_sc_hd__buf_2
xi_gbuf_en GBUF_EN_C VSS VSS VDD VDD GBUF_EN_N sky130_fd_sc_hd__inv_2
xb_lat_en LAT_EN_C VSS VSS VDD VDD LAT_EN sky130_fd_sc_hd__buf_2
xi_lat_en LAT_EN_C VSS VSS VDD VDD LAT_EN_N sky130_fd_sc_hd__inv_2
xb_lat_az LAT_AZ_C VSS VSS VDD VDD LAT_AZ sky130_fd_sc_hd__buf_2
xi_lat_az LAT_AZ_C VSS VSS VDD VDD LAT_AZ_N sky130_fd_sc_hd__inv_2
xb_lat_st LAT_ST_C VSS VSS VDD VDD LAT_ST sky130_fd_sc_hd__buf_2
xi_lat_st LAT_ST_C VSS VSS VDD VDD LAT_ST_N sky130_fd_sc_hd__inv_2
xb_lat_sp LAT_SP_C VSS VSS VDD VDD LAT_SP sky130_fd_sc_hd__buf_2
xi_lat_sp LAT_SP_C VSS VSS VDD VDD LAT_SP_N sky130_fd_sc_hd__inv_2
xb_lat_sc0 LAT_SC0_C VSS VSS VDD VDD LAT_SC0 sky130_fd_sc_hd__buf_2
xi_lat_sc0 LAT_SC0_C VSS VSS VDD VDD LAT_SC0_N sky130_fd_sc_hd__inv_2
xb_lat_sc7 LAT_SC7_C VSS VSS VDD VDD LAT_SC7 sky130_fd_sc_hd__buf_2
xi_lat_sc7 LAT_SC7_C VSS VSS VDD VDD LAT_SC7_N sky130_fd_sc_hd__inv_2
xb_lat_sn0 LAT_SN0_C VSS VSS VDD VDD LAT_SN0 sky130_fd_sc_hd__buf_2
xi_lat_sn0 LAT_SN0_C VSS VSS VDD VDD LAT_SN0_N sky130_fd_sc_hd__inv_2
xb_lat_sn7 LAT_SN7_C VSS VSS VDD VDD LAT_SN7 sky130_fd_sc_hd__buf_2
xi_lat_sn7 LAT_SN7_C VSS VSS VDD VDD LAT_SN7_N sky130_fd_sc_hd__inv_2
xb_det_en DET_EN_C VSS VSS VDD VDD DET_EN sky130_fd_sc_hd__buf_2
xi_det_en DET_EN_C VSS VSS VDD VDD DET_EN_N sky130_fd_sc_hd__inv_2
xb_ota_en OTA_EN_C VSS VSS VDD VDD OTA_EN sky130_fd_sc_hd__buf_2
xi_ota_en OTA_EN_C VSS VSS VDD VDD OTA_EN_N sky130_fd_sc_hd__inv_2
xb_amp_xv AMP_XV_C VSS VSS VDD VDD AMP_XV sky130_fd_sc_hd__buf_2
xi_amp_xv AMP_XV_C VSS VSS VDD VDD AMP_XV_N sky130_fd_sc_hd__inv_2
xb_amp_xo AMP_XO_C VSS VSS VDD VDD AMP_XO sky130_fd_sc_hd__buf_2
xi_amp_xo AMP_XO_C VSS VSS VDD VDD AMP_XO_N sky130_fd_sc_hd__inv_2
xb_amp_sp AMP_SP_C VSS VSS VDD VDD AMP_SP sky130_fd_sc_hd__buf_2
xi_amp_sp AMP_SP_C VSS VSS VDD VDD AMP_SP_N sky130_fd_sc_hd__inv_2
xb_amp_sn AMP_SN_C VSS VSS VDD VDD AMP_SN sky130_fd_sc_hd__buf_2
xi_amp_sn AMP_SN_C VSS VSS VDD VDD AMP_SN_N sky130_fd_sc_hd__inv_2
xb_amp_cf2 AMP_CF2_C VSS VSS VDD VDD AMP_CF2 sky130_fd_sc_hd__buf_2
xi_amp_cf2 AMP_CF2_C VSS VSS VDD VDD AMP_CF2_N sky130_fd_sc_hd__inv_2
xb_amp_cf1 AMP_CF1_C VSS VSS VDD VDD AMP_CF1 sky130_fd_sc_hd__buf_2
xi_amp_cf1 AMP_CF1_C VSS VSS VDD VDD AMP_CF1_N sky130_fd_sc_hd__inv_2
xb_amp_cf0 AMP_CF0_C VSS VSS VDD VDD AMP_CF0 sky130_fd_sc_hd__buf_2
xi_amp_cf0 AMP_CF0_C VSS VSS VDD VDD AMP_CF0_N sky130_fd_sc_hd__inv_2

* wire estimates
cw_sense_p SENSE_P VSS 60f
cw_sense_n SENSE_N VSS 40f
cw_vout VOUT VSS 30f
cw_vcal VCAL VSS 30f
cw_done done_a VSS 5f

xbias VDD VSS IBIAS vb vcm GBUF_PRE GBUF_EN GBUF_EN_N LAT_EN LAT_EN_N DET_EN DET_EN_N
+ OTA_EN OTA_EN_N ilat idet iota vinlog_bias
xidac VDD VSS vb IDAC_EN0 IDAC_EN1 IDAC_EN2 IDAC_EN3 IDAC_EN4
+ IDAC_EN0_N IDAC_EN1_N IDAC_EN2_N IDAC_EN3_N IDAC_EN4_N SENSE_P vinlog_idac
xlatch VDD VSS ilat SENSE_P SENSE_N VCAL LAT_EN LAT_EN_N LAT_AZ LAT_AZ_N LAT_ST LAT_ST_N
+ LAT_SP LAT_SP_N LAT_SC0 LAT_SC0_N LAT_SC7 LAT_SC7_N LAT_SN0 LAT_SN0_N LAT_SN7 LAT_SN7_N
+ outl outr vinlog_latch_core
xresolve VDD VSS idet DET_EN DET_EN_N outl outr done_a vinlog_resolve
xamp VDD VSS iota vcm SENSE_P SENSE_N VOUT OTA_EN OTA_EN_N AMP_XV AMP_XV_N AMP_XO AMP_XO_N
+ AMP_SP AMP_SP_N AMP_SN AMP_SN_N AMP_CF2 AMP_CF1 AMP_CF0 AMP_CF2_N AMP_CF1_N AMP_CF0_N
+ vinlog_scamp
.ends vinlog_analog
