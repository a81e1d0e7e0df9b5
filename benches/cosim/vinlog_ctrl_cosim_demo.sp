vinlog_ctrl co-simulation with a stand-in for the resolve detector

.include $ROOT/spice/vinlog_ctrl_xspice.spice
.include $ROOT/benches/schedule.spice
.model vinlog_ctrl_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/vinlog_ctrl_cosim.vvp"]

vdd VDD 0 {vdd}
vss VSS 0 0

* CLK_SEQ and RST_N through 1 kOhm, 1 ns edges
vclk_seq clk_seq_source 0 pulse(0 {vdd} {tick/2} 1n 1n {tick/2-1n} {tick})
rclk_seq clk_seq_source CLK_SEQ 1k
cclk_seq CLK_SEQ 0 5f
vrst rst_source 0 pwl(0 0 20u 0 20.001u {vdd})
rrst rst_source RST_N 1k
crst RST_N 0 5f
rrange2 RANGE_INIT2 VSS 1k
rrange1 RANGE_INIT1 VSS 1k
rrange0 RANGE_INIT0 VSS 1k

* CLK_CNT at 32 MHz from a constant control input
vcontrol control 0 1
aclk_cnt control clk_cnt counting_clock
.model counting_clock d_osc cntl_array=[0 2] freq_array=[32e6 32e6] duty_cycle=0.5
+ init_phase=0 rise_delay=1e-10 fall_delay=1e-10

* DONE about 1.4 us after the transfer: LAT_SN0 charges an RC, cleared with DET_EN
rdelay LAT_SN0 delay 10k
cdelay delay 0 200p
bdone done_drive 0 v={vdd} / (1 + exp(-(v(delay) - {vdd/2}) * 40)) / (1 + exp(-(v(DET_EN) - {vdd/2}) * 40))
rdone done_drive DONE 1k
cdone DONE 0 5f

xctrl VDD VSS CLK_SEQ RST_N RANGE_INIT2 RANGE_INIT1 RANGE_INIT0 DONE
+ IDAC_EN4 IDAC_EN3 IDAC_EN2 IDAC_EN1 IDAC_EN0 GBUF_PRE GBUF_EN LAT_EN LAT_AZ LAT_ST
+ LAT_SP LAT_SC0 LAT_SC7 LAT_SN0 LAT_SN7 DET_EN OTA_EN AMP_XV AMP_XO AMP_SP AMP_SN
+ AMP_CF2 AMP_CF1 AMP_CF0 RANGE3 RANGE2 RANGE1 RANGE0 VALID STEP CAL_DONE clk_cnt
+ vinlog_ctrl_x

* loads of about one kit cell input each
cload1 LAT_ST 0 2f
cload2 LAT_SN0 0 2f
cload3 DET_EN 0 2f
cload4 CAL_DONE 0 2f
cload5 IDAC_EN4 0 2f

.control
set num_threads=1
save CAL_DONE DET_EN LAT_SN0 DONE VALID IDAC_EN4 GBUF_PRE
tran 0.1u 1.2m
meas tran cal_done_at when v(CAL_DONE)=0.9 rise=1
meas tran valid_at when v(VALID)=0.9 rise=1
meas tran pre_at when v(GBUF_PRE)=0.9 rise=1
meas tran window_at when v(DET_EN)=0.9 rise=9
meas tran transfer_at when v(LAT_SN0)=0.9 rise=9
let transfer_after_ns = (transfer_at - window_at) * 1e9
let cal_done_us = cal_done_at * 1e6
let valid_after_us = valid_at * 1e6 - cal_done_us
let pre_lead_us = cal_done_us - pre_at * 1e6
let points = length(time)
echo "cal_done_us = $&cal_done_us"
echo "valid_after_us = $&valid_after_us"
echo "pre_lead_us = $&pre_lead_us"
echo "transfer_after_ns = $&transfer_after_ns"
echo "time_points = $&points"
.endc
.end
