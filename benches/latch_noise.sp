vinlog latch noise: the latch's gate and output noise as auto-zero opens

.include $ROOT/benches/bench_lines.spice
vsupply vdd 0 {vdd}
ibias ibp 0 100n
ribias ibp 0 10g
cpin ibp 0 2p
rpin ibp ib 100
xbias vdd 0 ib vb vcm pre gbuf gbuf_n lat_en lat_en_n det_en det_en_n ota ota_n ilat idet iota
+ vinlog_bias
cvb vb 0 55p
xcore vdd 0 ilat sense_p sense_n vcal lat_en lat_en_n lat_az lat_az_n lat_st lat_st_n
+ lat_sp lat_sp_n lat_sc0 lat_sc0_n lat_sc7 lat_sc7_n lat_sn0 lat_sn0_n lat_sn7 lat_sn7_n outl outr
+ vinlog_latch_core
xresolve vdd 0 idet det_en det_en_n outl outr done vinlog_resolve
xload done 0 0 vdd vdd done_n sky130_fd_sc_hd__buf_1

* the tick before the transfer: latch enabled and shorted, C_S released
vhigh high 0 {vdd}
xen high lat_en lat_en_n vdd 0 bench_line
xaz high lat_az lat_az_n vdd 0 bench_line
xst lat_st lat_st_n vdd 0 bench_low
xsp lat_sp lat_sp_n vdd 0 bench_low
xsc0 lat_sc0 lat_sc0_n vdd 0 bench_low
xsc7 lat_sc7 lat_sc7_n vdd 0 bench_low
xsn0 lat_sn0 lat_sn0_n vdd 0 bench_low
xsn7 lat_sn7 lat_sn7_n vdd 0 bench_low
xdet det_en det_en_n vdd 0 bench_low
xpre pre pre_n vdd 0 bench_low
xgbuf gbuf gbuf_n vdd 0 bench_low
xota ota ota_n vdd 0 bench_low

* a 0.6 V drop behind the 10 kOhm sensor, VCAL behind its source
vdrop drop 0 dc 0.6 ac 1
rsense_p drop sense_p 10k
csense_p sense_p 0 2p
rsense_n sense_n 0 10
vcal_source vcal_source 0 1.1
rcal vcal_source vcal 50
ccal vcal 0 2p


* When LAT_AZ falls, CCL and CCR keep the gates' noise against the far latch
* node, and the latch regenerates from GATER - GATEL. The output nodes' noise in
* this state stands for the noise added during regeneration. KLU breaks .noise,
* so the default solver runs here.
.control
set num_threads=1
noise v(xcore.gatel,xcore.gater) vdrop dec 20 1k 100g
setplot noise2
let gate_noise_uv = onoise_total*1e6
print gate_noise_uv
noise v(outl,outr) vdrop dec 20 1k 100g
setplot noise4
let node_noise_uv = onoise_total*1e6
print node_noise_uv
rusage
.endc
.end
