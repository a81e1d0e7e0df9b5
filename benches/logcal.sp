vinlog logcal: start-up calibration, then a 14.1 mV residue in three sample periods
.include $ROOT/spice/vinlog_ctrl_xspice.spice
.include $ROOT/spice/vinlog_scamp.spice
.include $ROOT/benches/schedule.spice
* outputs follow their clock edge by 100 ns, so that d_cosim can hand them over
* without cutting back an analog step that Icarus has already passed
.model vinlog_ctrl_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/vinlog_ctrl_cosim.vvp"] delay=100n

* the run ends 5 us after the controller reports the third sample, so the
* background conversions read are those of the first two periods
.param trst=5u
.param tstop={trst + 44*tick + 2*64*tick + 2.5*tick}
.csparam tick={tick}
.csparam tstop={tstop}
.csparam half={vdd/2}

vdd vdd 0 {vdd}

* bench bias sink, reference and clocks behind their source impedances
ibias ibp 0 100n
ribias ibp 0 10g
rib ibp ib 100
cib ib 0 2p
vcal vcalp 0 1.1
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

* a sensor drop at c = 2 behind the sensor's impedance, Kelvin return; the drop
* gives 14.1 mV of residue through the attenuation that latch_offset measures
* with the tail held off on the extracted core (27.52 at tt, 27.09 at slow,
* 28.15 at fast), chosen by temperature
bdrop dropp 0 v={14.1m*(temper < 0 ? 27.09 : (temper > 50 ? 28.15 : 27.52))}
rsens dropp sp 240k
csens sp 0 2p
rkel 0 sn 10

* controller, its pin buffers and the line cells of the latch, detector and bias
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

xbias vdd 0 ib vb vcm gbuf_pre gbuf_en gbuf_en_n lat_en lat_en_n det_en det_en_n ota_en ota_en_n
+ ilat idet iota vinlog_bias
* the IDAC's 256 unit gates on VB, as a capacitor because the IDAC's 512 devices
* would triple the run time; the drop comes from the source above
cvb vb 0 55p
xcore vdd 0 ilat sp sn vcal lat_en lat_en_n lat_az lat_az_n lat_st lat_st_n lat_sp lat_sp_n
+ lat_sc0 lat_sc0_n lat_sc7 lat_sc7_n lat_sn0 lat_sn0_n lat_sn7 lat_sn7_n outl outr vinlog_latch_core
xresolve vdd 0 idet det_en det_en_n outl outr done vinlog_resolve
xamp vdd 0 iota vcm sp sn vout ota_en ota_en_n amp_xv amp_xv_n amp_xo amp_xo_n
+ amp_sp amp_sp_n amp_sn amp_sn_n amp_cf2 amp_cf1 amp_cf0 amp_cf2_n amp_cf1_n amp_cf0_n
+ vinlog_scamp
cvout vout 0 5p

* at the default gmin every crossing finds an operating point; at 1e-15 the one
* at ss, 1.98 V and -40 C did not once the amplifier was in the deck
.option klu reltol=1e-4
.control
set num_threads=1
save v(sp) v(sn) v(vcal) v(cal) v(lat_st) v(lat_sn0) v(done)
tran 1u $&tstop
meas tran tcal when v(cal)=$&half rise=1

* drop as the first sample's C_S lets go
meas tran tl when v(lat_st)=$&half fall=1 from=$&tcal
let drop = v(sp) - v(sn)
meas tran drop_v find drop at=$&tl
meas tran vcal_v find v(vcal) at=$&tcal

* each conversion's transfer and DONE, in the order the controller reports them
let k = 1
repeat 15
  unlet t_xfer t_done resolve_ns
  meas tran t_xfer when v(lat_sn0)=$&half rise=$&k
  let from = t_xfer
  meas tran t_done when v(done)=$&half rise=1 from=$&from
  let resolve_ns = (t_done - t_xfer)*1e9
  echo "conversion $&k resolve_ns $&resolve_ns"
  let k = k + 1
end
rusage
.endc
.end
