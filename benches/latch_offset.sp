vinlog latch core offset after auto-zero, bisection of the input drop
.include $ROOT/benches/schedule.spice

.param edge=2n transfer=50n start=1u
.param common=0.2 drop=0 tail=1
.option reltol=1e-5

* one sample conversion as the product runs it after idle (L = 2), with SENSE_N
* at 0.2 V so that the drop can take either sign; the transfer follows LAT_AZ by
* the two CLK_CNT edges of the controller's window
.param window=4 xfer={start+3*tick+transfer} stop={start+window*tick}
.csparam xfer_time={xfer} end_time={start+4*tick} long_end={start+6*tick}
ven en_s 0 pwl(0 0 {start} 0 {start+edge} {vdd} {stop} {vdd} {stop+edge} 0)
venb enb_s 0 pwl(0 0 {start} 0 {start+edge} {tail*vdd} {stop} {tail*vdd} {stop+edge} 0)
vaz az_s 0 pwl(0 0 {start} 0 {start+edge} {vdd} {start+3*tick} {vdd} {start+3*tick+edge} 0)
vst st_s 0 pwl(0 0 {start} 0 {start+edge} {vdd} {start+2*tick} {vdd} {start+2*tick+edge} 0
+ {xfer} 0 {xfer+edge} {vdd} {stop} {vdd} {stop+edge} 0)
vsp sp_s 0 pwl(0 0 {start} 0 {start+edge} {vdd} {start+2.5*tick} {vdd} {start+2.5*tick+edge} 0)
vsn sn_s 0 pwl(0 0 {xfer} 0 {xfer+edge} {vdd} {stop} {vdd} {stop+edge} 0)
vdet det_s 0 pwl(0 0 {start+3*tick} 0 {start+3*tick+edge} {vdd} {stop} {vdd} {stop+edge} 0)
vsense_p sense_p_source 0 pwl(0 {common} {start} {common} {start+200n} {common+drop}
+ {start+2.5*tick} {common+drop} {start+2.5*tick+200n} {common})

.include $ROOT/benches/bench_lines.spice
vsupply vdd 0 {vdd}

* control lines through kit cells
ren en_s en_in 1k
renb enb_s enb_in 1k
raz az_s az_in 1k
rst st_s st_in 1k
rsp sp_s sp_in 1k
rsn sn_s sn_in 1k
rdet det_s det_in 1k
xen en_in lat_en lat_en_n vdd 0 bench_line
* the bias's LAT_EN, low only while the attenuation is measured
xenb enb_in lat_en_b lat_en_b_n vdd 0 bench_line
xaz az_in lat_az lat_az_n vdd 0 bench_line
xst st_in lat_st lat_st_n vdd 0 bench_line
xsp sp_in lat_sp lat_sp_n vdd 0 bench_line
xsn sn_in lat_sn lat_sn_n vdd 0 bench_line
xdet det_in det_en det_en_n vdd 0 bench_line
xsc lat_sc lat_sc_n vdd 0 bench_low
xpre pre pre_n vdd 0 bench_low
xgbuf gbuf gbuf_n vdd 0 bench_low
xota ota ota_n vdd 0 bench_low

* bench bias sink, calibration reference and sensor behind their impedances
ibias ibp 0 100n
ribias ibp 0 10g
cpin ibp 0 2p
rpin ibp ib 100
vcal_source vcal_source 0 1.1
rcal vcal_source vcal 50
ccal vcal 0 2p
rsense_p sense_p_source sense_p 10k
csense_p sense_p 0 2p
vsense_n sense_n_source 0 {common}
rsense_n sense_n_source sense_n 10

xbias vdd 0 ib vb vcm pre gbuf gbuf_n lat_en_b lat_en_b_n det_en det_en_n ota ota_n ilat idet iota
+ vinlog_bias
* the idle IDAC's 256 unit gates on VB
cvb vb 0 55p
xcore vdd 0 ilat sense_p sense_n vcal lat_en lat_en_n lat_az lat_az_n lat_st lat_st_n
+ lat_sp lat_sp_n lat_sc lat_sc_n lat_sc lat_sc_n lat_sn lat_sn_n lat_sn lat_sn_n outl outr
+ vinlog_latch_core
xresolve vdd 0 idet det_en det_en_n outl outr done vinlog_resolve
xload done 0 0 vdd vdd done_n sky130_fd_sc_hd__buf_1

.control
set num_threads=1
save v(outl) v(outr)

* ten halvings of +-137.5 mV of drop (+-5 mV of residue), 9.8 uV of residue
* at the end
let low = -0.1375
let high = 0.1375
let late = end_time - 100n
let late_long = long_end - 100n
let before = xfer_time - 20n
let after = xfer_time + 1u
let step = 1
repeat 10
  let middle = (low + high)/2
  alterparam drop = $&middle
  reset
  tran 0.1u $&end_time 0 1u
  unlet outl_late outr_late
  meas tran outl_late find v(outl) at=$&late
  meas tran outr_late find v(outr) at=$&late
  let split_mv = (outr_late - outl_late)*1000
* a drop within about a microvolt of the offset leaves the latch undecided at the
* end of its window, so that step alone regenerates for two ticks more
  if abs(split_mv) < 1
    alterparam window = 6
    reset
    tran 0.1u $&long_end 0 1u
    unlet outl_late outr_late
    meas tran outl_late find v(outl) at=$&late_long
    meas tran outr_late find v(outr) at=$&late_long
    let split_mv = (outr_late - outl_late)*1000
    alterparam window = 4
  end
  let drop_mv = middle*1000
  echo "bisection $&step drop_mv $&drop_mv split_mv $&split_mv"
  if split_mv > 0
    let high = middle
  else
    let low = middle
  end
  let step = step + 1
end

* attenuation: OUTL's step a microsecond after the transfer with the tail held off,
* so that nothing regenerates, for no drop and for 0.5 V
alterparam tail = 0
foreach level 0 0.5
  alterparam drop = $level
  reset
  tran 0.1u $&end_time 0 1u
  unlet outl_before outl_after
  meas tran outl_before find v(outl) at=$&before
  meas tran outl_after find v(outl) at=$&after
  let step_uv = (outl_after - outl_before)*1e6
  let drop_mv = $level*1000
  echo "attenuation drop_mv $&drop_mv step_uv $&step_uv"
end
rusage
.endc
.end
