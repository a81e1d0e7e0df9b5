vinlog model_agree: counts of calibration residues and a sample through the controller
.include $ROOT/benches/bench_lines.spice
.include $ROOT/spice/vinlog_scamp.spice
.include $ROOT/spice/vinlog_ctrl_xspice.spice
.include $ROOT/benches/schedule.spice
* outputs follow their clock edge by 100 ns, so that d_cosim can hand them over
* without cutting back an analog step that Icarus has already passed
.model vinlog_ctrl_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/vinlog_ctrl_cosim.vvp"] delay=100n

.param trst=5u
.param tstop={47*tick}
.csparam tick={tick}
.csparam tstop={tstop}
.csparam half={vdd/2}

vdd vdd 0 {vdd}

* bench bias sink, reference and clocks behind their source impedances
ibias ibp 0 100n
ribias ibp 0 10g
rib ibp ib 100
cib ib 0 2p
* VCAL through the start-up calibration. The first conversion's track tick
* starts 2.5 ticks in and a conversion starts every five ticks; each change falls
* in the hold tick of the conversion before the one that it serves. The 40 mV
* conversions after the first see 0.225, 0.580 and 0.976 V (8.18, 21.1 and
* 35.5 mV of residue)
.param ramp=1u
vcal vcalp 0 pwl(0 1.1 {15*tick} 1.1 {15*tick+ramp} 0.225 {20*tick} 0.225 {20*tick+ramp} 1.1
+ {25*tick} 1.1 {25*tick+ramp} 0.580 {30*tick} 0.580 {30*tick+ramp} 1.1
+ {35*tick} 1.1 {35*tick+ramp} 0.976 {40*tick} 0.976 {40*tick+ramp} 1.1)
rcal vcalp vcal 50
ccal vcal 0 2p
vclk clkp 0 pulse(0 {vdd} {tick/2} 2n 2n {tick/2-2n} {tick})
rclk clkp clk 50
vrst rstp 0 pwl(0 0 {trst} 0 {trst+2n} {vdd})
rrst rstp rst 50
vri2 ri2 0 0
vri1 ri1p 0 {vdd}
rri1 ri1p ri1 50
vri0 ri0 0 0

* CLK_CNT reaches no analog node, so it enters the controller as a digital clock;
* its phase against CLK_SEQ moves by two thirds of a count every sample period
vcnt cntctl 0 1
acnt cntctl clk_cnt cnt_osc
.model cnt_osc d_osc cntl_array=[0 2] freq_array=[32e6 32e6] duty_cycle=0.5 init_phase=0
+ rise_delay=1e-10 fall_delay=1e-10

* the first sample, at c = 2, sees a 0.388 V drop (14.1 mV) behind the sensor's
* impedance
vdrop dropp 0 0.388
rsens dropp sp 240k
csens sp 0 2p
rkel 0 sn 10

* the bias cell, latch core and detector come first, as in the model's decks, so
* that they take the same mismatch draws
xbias vdd 0 ib vb vcm gbuf_pre gbuf_en gbuf_en_n lat_en lat_en_n det_en det_en_n ota_en ota_en_n
+ ilat idet iota vinlog_bias
xcore vdd 0 ilat sp sn vcal lat_en lat_en_n lat_az lat_az_n lat_st lat_st_n lat_sp lat_sp_n
+ lat_sc0 lat_sc0_n lat_sc7 lat_sc7_n lat_sn0 lat_sn0_n lat_sn7 lat_sn7_n outl outr vinlog_latch_core
xresolve vdd 0 idet det_en det_en_n outl outr done vinlog_resolve
xamp vdd 0 iota vcm sp sn vout ota_en ota_en_n amp_xv amp_xv_n amp_xo amp_xo_n
+ amp_sp amp_sp_n amp_sn amp_sn_n amp_cf2 amp_cf1 amp_cf0 amp_cf2_n amp_cf1_n amp_cf0_n
+ vinlog_scamp
cvout vout 0 5p
* the IDAC's 256 unit gates on VB, as a capacitor because the IDAC's 512 devices
* would triple the run time; the drop comes from the source above
cvb vb 0 55p

* controller, its pin buffers and the line cells
xctrl vdd 0 clk_c rst_c 0 ri1_c 0 done_c
+ idac_en4_c idac_en3_c idac_en2_c idac_en1_c idac_en0_c gbuf_pre_c gbuf_en_c
+ lat_en_c lat_az_c lat_st_c lat_sp_c lat_sc0_c lat_sc7_c lat_sn0_c lat_sn7_c det_en_c
+ ota_en_c amp_xv_c amp_xo_c amp_sp_c amp_sn_c amp_cf2_c amp_cf1_c amp_cf0_c
+ range3_c range2_c range1_c range0_c valid_c step_c cal_done_c clk_cnt vinlog_ctrl_x
xin_clk clk 0 0 vdd vdd clk_c sky130_fd_sc_hd__buf_1
xin_rst rst 0 0 vdd vdd rst_c sky130_fd_sc_hd__buf_1
xin_ri1 ri1 0 0 vdd vdd ri1_c sky130_fd_sc_hd__buf_1
xdone done 0 0 vdd vdd done_c sky130_fd_sc_hd__buf_1
xout_cal cal_done_c 0 0 vdd vdd cal sky130_fd_sc_hd__buf_4
ccal_done cal 0 5p
xb_gbuf_pre gbuf_pre_c 0 0 vdd vdd gbuf_pre sky130_fd_sc_hd__buf_2
xb_gbuf_en gbuf_en_c 0 0 vdd vdd gbuf_en sky130_fd_sc_hd__buf_2
xi_gbuf_en gbuf_en_c 0 0 vdd vdd gbuf_en_n sky130_fd_sc_hd__inv_2
xb_lat_en lat_en_c 0 0 vdd vdd lat_en sky130_fd_sc_hd__buf_2
xi_lat_en lat_en_c 0 0 vdd vdd lat_en_n sky130_fd_sc_hd__inv_2
xb_lat_az lat_az_c 0 0 vdd vdd lat_az sky130_fd_sc_hd__buf_2
xi_lat_az lat_az_c 0 0 vdd vdd lat_az_n sky130_fd_sc_hd__inv_2
xb_lat_st lat_st_c 0 0 vdd vdd lat_st sky130_fd_sc_hd__buf_2
xi_lat_st lat_st_c 0 0 vdd vdd lat_st_n sky130_fd_sc_hd__inv_2
xb_lat_sp lat_sp_c 0 0 vdd vdd lat_sp sky130_fd_sc_hd__buf_2
xi_lat_sp lat_sp_c 0 0 vdd vdd lat_sp_n sky130_fd_sc_hd__inv_2
xb_lat_sc0 lat_sc0_c 0 0 vdd vdd lat_sc0 sky130_fd_sc_hd__buf_2
xi_lat_sc0 lat_sc0_c 0 0 vdd vdd lat_sc0_n sky130_fd_sc_hd__inv_2
xb_lat_sc7 lat_sc7_c 0 0 vdd vdd lat_sc7 sky130_fd_sc_hd__buf_2
xi_lat_sc7 lat_sc7_c 0 0 vdd vdd lat_sc7_n sky130_fd_sc_hd__inv_2
xb_lat_sn0 lat_sn0_c 0 0 vdd vdd lat_sn0 sky130_fd_sc_hd__buf_2
xi_lat_sn0 lat_sn0_c 0 0 vdd vdd lat_sn0_n sky130_fd_sc_hd__inv_2
xb_lat_sn7 lat_sn7_c 0 0 vdd vdd lat_sn7 sky130_fd_sc_hd__buf_2
xi_lat_sn7 lat_sn7_c 0 0 vdd vdd lat_sn7_n sky130_fd_sc_hd__inv_2
xb_det_en det_en_c 0 0 vdd vdd det_en sky130_fd_sc_hd__buf_2
xi_det_en det_en_c 0 0 vdd vdd det_en_n sky130_fd_sc_hd__inv_2
xb_ota_en ota_en_c 0 0 vdd vdd ota_en sky130_fd_sc_hd__buf_2
xi_ota_en ota_en_c 0 0 vdd vdd ota_en_n sky130_fd_sc_hd__inv_2
xb_amp_xv amp_xv_c 0 0 vdd vdd amp_xv sky130_fd_sc_hd__buf_2
xi_amp_xv amp_xv_c 0 0 vdd vdd amp_xv_n sky130_fd_sc_hd__inv_2
xb_amp_xo amp_xo_c 0 0 vdd vdd amp_xo sky130_fd_sc_hd__buf_2
xi_amp_xo amp_xo_c 0 0 vdd vdd amp_xo_n sky130_fd_sc_hd__inv_2
xb_amp_sp amp_sp_c 0 0 vdd vdd amp_sp sky130_fd_sc_hd__buf_2
xi_amp_sp amp_sp_c 0 0 vdd vdd amp_sp_n sky130_fd_sc_hd__inv_2
xb_amp_sn amp_sn_c 0 0 vdd vdd amp_sn sky130_fd_sc_hd__buf_2
xi_amp_sn amp_sn_c 0 0 vdd vdd amp_sn_n sky130_fd_sc_hd__inv_2
xb_amp_cf2 amp_cf2_c 0 0 vdd vdd amp_cf2 sky130_fd_sc_hd__buf_2
xi_amp_cf2 amp_cf2_c 0 0 vdd vdd amp_cf2_n sky130_fd_sc_hd__inv_2
xb_amp_cf1 amp_cf1_c 0 0 vdd vdd amp_cf1 sky130_fd_sc_hd__buf_2
xi_amp_cf1 amp_cf1_c 0 0 vdd vdd amp_cf1_n sky130_fd_sc_hd__inv_2
xb_amp_cf0 amp_cf0_c 0 0 vdd vdd amp_cf0 sky130_fd_sc_hd__buf_2
xi_amp_cf0 amp_cf0_c 0 0 vdd vdd amp_cf0_n sky130_fd_sc_hd__inv_2

.option klu reltol=1e-4 gmin=1e-15
.control
set num_threads=1
save v(vcal) v(sp) v(sn) v(lat_sn0) v(done)
tran 1u $&tstop

* each conversion's transfer, DONE, and VCAL and the drop while it tracks, in the
* order the controller reports them
let drop = v(sp) - v(sn)
let k = 1
repeat 9
  unlet t_xfer t_done t_track resolve_ns vcal_v drop_v
  meas tran t_xfer when v(lat_sn0)=$&half rise=$&k
  let from = t_xfer
  meas tran t_done when v(done)=$&half rise=1 from=$&from
  let t_track = t_xfer - 1.5*tick
  meas tran vcal_v find v(vcal) at=$&t_track
  meas tran drop_v find drop at=$&t_track
  let resolve_ns = (t_done - t_xfer)*1e9
  echo "conversion $&k resolve_ns $&resolve_ns vcal_v $&vcal_v drop_v $&drop_v"
  let k = k + 1
end
rusage
.endc
.end
