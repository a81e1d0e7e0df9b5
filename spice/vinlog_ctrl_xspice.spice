* The deck defines the d_cosim model vinlog_ctrl_cosim. Icarus cannot step back,
* so keep the transient's maximum step at 1 us or less (at 2 us the shim reported
* time reversal at CLK_SEQ edges). The clock gate is built from XSPICE primitives
* so that CLK_CNT costs no time point while the window is closed.

.subckt vinlog_ctrl_x VDD VSS CLK_SEQ RST_N RANGE_INIT2 RANGE_INIT1 RANGE_INIT0 DONE
+ IDAC_EN4 IDAC_EN3 IDAC_EN2 IDAC_EN1 IDAC_EN0 GBUF_PRE GBUF_EN LAT_EN LAT_AZ LAT_ST
+ LAT_SP LAT_SC0 LAT_SC7 LAT_SN0 LAT_SN7 DET_EN OTA_EN AMP_XV AMP_XO AMP_SP AMP_SN
+ AMP_CF2 AMP_CF1 AMP_CF0 RANGE3 RANGE2 RANGE1 RANGE0 VALID STEP CAL_DONE CLK_CNT

* inputs
ainputs [%vd(CLK_SEQ VSS) %vd(RST_N VSS) %vd(RANGE_INIT2 VSS) %vd(RANGE_INIT1 VSS)
+ %vd(RANGE_INIT0 VSS) %vd(DONE VSS)]
+ [clk_seq_d rst_n_d range_init2_d range_init1_d range_init0_d done_d] to_digital
.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2}

* clock gate, as sky130_fd_sc_hd__dlclkp_1: latch open while CLK_CNT is low
aclk_n CLK_CNT clk_cnt_n gate_inverter
agate_latch cnt_gate clk_cnt_n null null gate_q null gate_latch
agate_and [CLK_CNT gate_q] gclk gate_and
.model gate_inverter d_inverter rise_delay=1e-10 fall_delay=1e-10
.model gate_latch d_dlatch data_delay=1e-10 enable_delay=1e-10 rise_delay=1e-10 fall_delay=1e-10
.model gate_and d_and rise_delay=1e-10 fall_delay=1e-10

* each rising gated edge is made an analog time point, because Icarus cannot step back
* when the solver retries a step across edges that it has already consumed
agate_high gate_high gate_pullup
agate_toggle gate_high gclk null null gate_toggle null gate_divider
agate_mark [gate_toggle] [gate_mark] to_analog
rgate_mark gate_mark 0 1meg
.model gate_pullup d_pullup
.model gate_divider d_tff clk_delay=1e-10 set_delay=1e-10 reset_delay=1e-10 rise_delay=1e-10 fall_delay=1e-10

* controller, vector bits most significant first
acore [clk_seq_d gclk rst_n_d range_init2_d range_init1_d range_init0_d done_d]
+ [idac_en4_d idac_en3_d idac_en2_d idac_en1_d idac_en0_d gbuf_pre_d gbuf_en_d lat_en_d
+ lat_az_d lat_st_d lat_sp_d lat_sc0_d lat_sc7_d lat_sn0_d lat_sn7_d det_en_d ota_en_d
+ amp_xv_d amp_xo_d amp_sp_d amp_sn_d amp_cf2_d amp_cf1_d amp_cf0_d range3_d range2_d
+ range1_d range0_d valid_d step_d cal_done_d cnt_gate] vinlog_ctrl_cosim

* outputs
aoutputs [idac_en4_d idac_en3_d idac_en2_d idac_en1_d idac_en0_d gbuf_pre_d gbuf_en_d
+ lat_en_d lat_az_d lat_st_d lat_sp_d lat_sc0_d lat_sc7_d lat_sn0_d lat_sn7_d det_en_d
+ ota_en_d amp_xv_d amp_xo_d amp_sp_d amp_sn_d amp_cf2_d amp_cf1_d amp_cf0_d range3_d
+ range2_d range1_d range0_d valid_d step_d cal_done_d]
+ [IDAC_EN4 IDAC_EN3 IDAC_EN2 IDAC_EN1 IDAC_EN0 GBUF_PRE GBUF_EN LAT_EN LAT_AZ LAT_ST
+ LAT_SP LAT_SC0 LAT_SC7 LAT_SN0 LAT_SN7 DET_EN OTA_EN AMP_XV AMP_XO AMP_SP AMP_SN
+ AMP_CF2 AMP_CF1 AMP_CF0 RANGE3 RANGE2 RANGE1 RANGE0 VALID STEP CAL_DONE] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1e-9 t_fall=1e-9

.ends vinlog_ctrl_x
