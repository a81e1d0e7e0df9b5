vinlog decision: where the four decision residues land against their thresholds

* the bias cell, latch core and detector come first in every deck of the model,
* in this order, so that they take the same mismatch draws in each
.include $ROOT/benches/bench_lines.spice
.include $ROOT/benches/schedule.spice
.include $ROOT/spice/vinlog_scamp.spice
vsupply vdd 0 {vdd}
ibias ibp 0 100n
ribias ibp 0 10g
cpin ibp 0 2p
rpin ibp ib 100
xbias vdd 0 ib vb vcm pre gbuf gbuf_n lat_en lat_en_n det_en det_en_n ota ota_n ilat idet iota
+ vinlog_bias
* the IDAC's 256 unit gates on VB, as a capacitor because its 512 devices would
* triple the run time; the drop comes from the source above
cvb vb 0 55p
xcore vdd 0 ilat sense_p sense_n vcal lat_en lat_en_n lat_az lat_az_n lat_st lat_st_n
+ lat_sp lat_sp_n lat_sc0 lat_sc0_n lat_sc7 lat_sc7_n lat_sn0 lat_sn0_n lat_sn7 lat_sn7_n outl outr
+ vinlog_latch_core
xresolve vdd 0 idet det_en det_en_n outl outr done vinlog_resolve
xload done 0 0 vdd vdd done_n sky130_fd_sc_hd__buf_1
xamp vdd 0 iota vcm sense_p sense_n vout ota ota_n amp_xv amp_xv_n amp_xo amp_xo_n
+ amp_sp amp_sp_n amp_sn amp_sn_n amp_cf2 amp_cf1 amp_cf0 amp_cf2_n amp_cf1_n amp_cf0_n
+ vinlog_scamp
cvout vout 0 5p

.param f_up=216 f_gain1=538 f_gain2=709 f_down=994
.param edge=2n transfer=50n grid=0.1u
.param s2=2u s3={s2+5*tick} s4={s3+5*tick}
+ s5={s4+5*tick} s6={s5+7*tick} s7={s6+7*tick} s8={s7+7*tick}
.csparam tick={tick} s2={s2} s3={s3} s4={s4} s5={s5} s6={s6} s7={s7} s8={s8} half={vdd/2}
.option klu reltol=1e-5

* one conversion of four ticks (L = 2): a sample of the sensor drop, or a
* calibration with unit 0 (cal0) or every unit (cal7) on VCAL and the rest on
* SENSE_N (hold7); the transfer follows LAT_AZ by the two CLK_CNT edges of the
* controller's window. A sample also drives the gate-line buffer, the OTA and
* the amplifier's switches as one at c = 0 to 2 that steps: GBUF_PRE a tick
* ahead, the OTA on at A-1 and parked at M f. Each conversion's sources sit in
* series with those of the one before, so the instances add up to one waveform
* per line; AMP_XV and AMP_XO rest high, so theirs subtract.
.subckt conversion en_i en_o az_i az_o st_i st_o sp_i sp_o sc0_i sc0_o sc7_i sc7_o sn0_i sn0_o
+ sn7_i sn7_o det_i det_o drop_i drop_o pre_i pre_o gbuf_i gbuf_o ota_i ota_o xv_i xv_o
+ xo_i xo_o asp_i asp_o start=0 sample=0 drop=0 cal0=0 cal7=0 hold7=0
.param xfer={start+3*tick+transfer} on={sample*vdd}
ven en_o en_i pwl(0 0 {start} 0 {start+edge} {vdd} {start+4*tick} {vdd} {start+4*tick+edge} 0)
vaz az_o az_i pwl(0 0 {start} 0 {start+edge} {vdd} {start+3*tick} {vdd} {start+3*tick+edge} 0)
vst st_o st_i pwl(0 0 {start} 0 {start+edge} {vdd} {start+2*tick} {vdd} {start+2*tick+edge} 0
+ {xfer} 0 {xfer+edge} {vdd} {start+4*tick} {vdd} {start+4*tick+edge} 0)
vsp sp_o sp_i pwl(0 0 {start} 0 {start+edge} {on} {start+2.5*tick} {on} {start+2.5*tick+edge} 0)
vsc0 sc0_o sc0_i pwl(0 0 {start} 0 {start+edge} {cal0*vdd} {start+2.5*tick} {cal0*vdd}
+ {start+2.5*tick+edge} 0)
vsc7 sc7_o sc7_i pwl(0 0 {start} 0 {start+edge} {cal7*vdd} {start+2.5*tick} {cal7*vdd}
+ {start+2.5*tick+edge} 0)
vsn0 sn0_o sn0_i pwl(0 0 {xfer} 0 {xfer+edge} {vdd} {start+4*tick} {vdd} {start+4*tick+edge} 0)
vsn7 sn7_o sn7_i pwl(0 0 {start} 0 {start+edge} {hold7*vdd} {start+2.5*tick} {hold7*vdd}
+ {start+2.5*tick+edge} 0 {xfer} 0 {xfer+edge} {vdd} {start+4*tick} {vdd} {start+4*tick+edge} 0)
vdet det_o det_i pwl(0 0 {start+3*tick} 0 {start+3*tick+edge} {vdd} {start+4*tick} {vdd}
+ {start+4*tick+edge} 0)
vpre pre_o pre_i pwl(0 0 {start-sample*tick} 0 {start-sample*tick+edge} {on} {start+4*tick} {on}
+ {start+4*tick+edge} 0)
vgbuf gbuf_o gbuf_i pwl(0 0 {start} 0 {start+edge} {on} {start+4*tick} {on} {start+4*tick+edge} 0)
vota ota_o ota_i pwl(0 0 {start+tick} 0 {start+tick+edge} {on} {start+5.5*tick} {on}
+ {start+5.5*tick+edge} 0)
vxv xv_o xv_i pwl(0 0 {start+tick} 0 {start+tick+edge} {-on} {start+5.5*tick} {-on}
+ {start+5.5*tick+edge} 0)
vxo xo_o xo_i pwl(0 0 {start+2*tick} 0 {start+2*tick+edge} {-on} {start+5*tick} {-on}
+ {start+5*tick+edge} 0)
vasp asp_o asp_i pwl(0 0 {start} 0 {start+edge} {on} {start+2.5*tick} {on} {start+2.5*tick+edge} 0)
* corners every 0.1 us for 7 us after the transfer: ngspice stops at each, so the
* step stays short while the latch regenerates and is free elsewhere
vgrid grid 0 pwl(0 0 {xfer+0*grid} 0 {xfer+1*grid} 1 {xfer+2*grid} 0 {xfer+3*grid} 1
+ {xfer+4*grid} 0 {xfer+5*grid} 1 {xfer+6*grid} 0 {xfer+7*grid} 1 {xfer+8*grid} 0
+ {xfer+9*grid} 1 {xfer+10*grid} 0 {xfer+11*grid} 1 {xfer+12*grid} 0 {xfer+13*grid} 1
+ {xfer+14*grid} 0 {xfer+15*grid} 1 {xfer+16*grid} 0 {xfer+17*grid} 1 {xfer+18*grid} 0
+ {xfer+19*grid} 1 {xfer+20*grid} 0 {xfer+21*grid} 1 {xfer+22*grid} 0 {xfer+23*grid} 1
+ {xfer+24*grid} 0 {xfer+25*grid} 1 {xfer+26*grid} 0 {xfer+27*grid} 1 {xfer+28*grid} 0
+ {xfer+29*grid} 1 {xfer+30*grid} 0 {xfer+31*grid} 1 {xfer+32*grid} 0 {xfer+33*grid} 1
+ {xfer+34*grid} 0 {xfer+35*grid} 1 {xfer+36*grid} 0 {xfer+37*grid} 1 {xfer+38*grid} 0
+ {xfer+39*grid} 1 {xfer+40*grid} 0 {xfer+41*grid} 1 {xfer+42*grid} 0 {xfer+43*grid} 1
+ {xfer+44*grid} 0 {xfer+45*grid} 1 {xfer+46*grid} 0 {xfer+47*grid} 1 {xfer+48*grid} 0
+ {xfer+49*grid} 1 {xfer+50*grid} 0 {xfer+51*grid} 1 {xfer+52*grid} 0 {xfer+53*grid} 1
+ {xfer+54*grid} 0 {xfer+55*grid} 1 {xfer+56*grid} 0 {xfer+57*grid} 1 {xfer+58*grid} 0
+ {xfer+59*grid} 1 {xfer+60*grid} 0 {xfer+61*grid} 1 {xfer+62*grid} 0 {xfer+63*grid} 1
+ {xfer+64*grid} 0 {xfer+65*grid} 1 {xfer+66*grid} 0 {xfer+67*grid} 1 {xfer+68*grid} 0
+ {xfer+69*grid} 1 {xfer+70*grid} 0)
rgrid grid 0 1meg
vdrop drop_o drop_i pwl(0 0 {start} 0 {start+200n} {drop} {start+2.5*tick} {drop}
+ {start+2.5*tick+200n} 0)
.ends

* a 5 mV, a 40 mV and a 5 mV calibration with an idle tick between them, as the
* controller alternates them at start-up, so that one 5 mV conversion follows
* only idle, as the first start-up one and every background one do, and the
* other follows a 40 mV conversion and its idle tick. Then the drops of the four
* thresholds (fractions f_* of 1024 of the log span from 5 to 40 mV of residue,
* 40 mV being VCAL through every unit), each after idle
vxv_rest c11 0 {vdd}
vxo_rest c13 0 {vdd}
xcal5 0 c1 0 c2 0 c3 0 c4 0 c5 0 c6 0 c7 0 c8 0 c9 0 c10 0 d11 0 d12 0 d13 c11 d14 c13 d15 0 d16
+ conversion start={s2} cal0=1 hold7=1
xcal40 c1 d1 c2 d2 c3 d3 c4 d4 c5 d5 c6 d6 c7 d7 c8 d8 c9 d9 c10 d10 d11 e11 d12 e12 d13 e13 d14 e14
+ d15 e15 d16 e16 conversion start={s3} cal0=1 cal7=1
xcal5b d1 k1 d2 k2 d3 k3 d4 k4 d5 k5 d6 k6 d7 k7 d8 k8 d9 k9 d10 k10 e11 k11 e12 k12 e13 k13 e14 k14
+ e15 k15 e16 k16 conversion start={s4} cal0=1 hold7=1
xup k1 e1 k2 e2 k3 e3 k4 e4 k5 e5 k6 e6 k7 e7 k8 e8 k9 e9 k10 e10 k11 f11 k12 f12 k13 f13 k14 f14
+ k15 f15 k16 f16 conversion start={s5} sample=1 drop={1.1*exp(log(8)*f_up/1024)/8}
xgain1 e1 f1 e2 f2 e3 f3 e4 f4 e5 f5 e6 f6 e7 f7 e8 f8 e9 f9 e10 f10 f11 g11 f12 g12 f13 g13 f14 g14
+ f15 g15 f16 g16 conversion start={s6} sample=1 drop={1.1*exp(log(8)*f_gain1/1024)/8}
xgain2 f1 g1 f2 g2 f3 g3 f4 g4 f5 g5 f6 g6 f7 g7 f8 g8 f9 g9 f10 g10 g11 h11 g12 h12 g13 h13 g14 h14
+ g15 h15 g16 h16 conversion start={s7} sample=1 drop={1.1*exp(log(8)*f_gain2/1024)/8}
xdown g1 en_s g2 az_s g3 st_s g4 sp_s g5 sc0_s g6 sc7_s g7 sn0_s g8 sn7_s g9 det_s g10 drop_s
+ h11 pre_s h12 gbuf_s h13 ota_s h14 xv_s h15 xo_s h16 asp_s
+ conversion start={s8} sample=1 drop={1.1*exp(log(8)*f_down/1024)/8}

* control lines through kit cells
ren en_s en_in 1k
raz az_s az_in 1k
rst st_s st_in 1k
rsp sp_s sp_in 1k
rsc0 sc0_s sc0_in 1k
rsc7 sc7_s sc7_in 1k
rsn0 sn0_s sn0_in 1k
rsn7 sn7_s sn7_in 1k
rdet det_s det_in 1k
rpre pre_s pre_in 1k
rgbuf gbuf_s gbuf_in 1k
rota ota_s ota_in 1k
rxv xv_s xv_in 1k
rxo xo_s xo_in 1k
rasp asp_s asp_in 1k
xen en_in lat_en lat_en_n vdd 0 bench_line
xaz az_in lat_az lat_az_n vdd 0 bench_line
xst st_in lat_st lat_st_n vdd 0 bench_line
xsp sp_in lat_sp lat_sp_n vdd 0 bench_line
xsc0 sc0_in lat_sc0 lat_sc0_n vdd 0 bench_line
xsc7 sc7_in lat_sc7 lat_sc7_n vdd 0 bench_line
xsn0 sn0_in lat_sn0 lat_sn0_n vdd 0 bench_line
xsn7 sn7_in lat_sn7 lat_sn7_n vdd 0 bench_line
xdet det_in det_en det_en_n vdd 0 bench_line
xpre pre_in pre pre_unused vdd 0 bench_line
xgbuf gbuf_in gbuf gbuf_n vdd 0 bench_line
xota ota_in ota ota_n vdd 0 bench_line
xxv xv_in amp_xv amp_xv_n vdd 0 bench_line
xxo xo_in amp_xo amp_xo_n vdd 0 bench_line
xasp asp_in amp_sp amp_sp_n vdd 0 bench_line
xasn amp_sn amp_sn_n vdd 0 bench_low
xcf2 amp_cf2 amp_cf2_n vdd 0 bench_low
xcf1 amp_cf1 amp_cf1_n vdd 0 bench_low
xcf0 amp_cf0 amp_cf0_n vdd 0 bench_low

* calibration reference and sensor behind their impedances
vcal_source vcal_source 0 1.1
rcal vcal_source vcal 50
ccal vcal 0 2p
rsense_p drop_s sense_p 10k
csense_p sense_p 0 2p
vsense_n sense_n_source 0 0
rsense_n sense_n_source sense_n 10


.control
set num_threads=1
save v(lat_st) v(done) v(vdd)
let stop = s8 + 4*tick + 1u
* with 1 us steps and no corners while the latch regenerates, the 5 mV time moved
* by 100 ns
tran 1u $&stop

* transfer edge to DONE, searched from the middle of each conversion
let from = s2 + 2.5*tick
meas tran t_cal5 trig v(lat_st) val=$&half rise=1 td=$&from targ v(done) val=$&half rise=1 td=$&from
let from = s3 + 2.5*tick
meas tran t_cal40 trig v(lat_st) val=$&half rise=1 td=$&from targ v(done) val=$&half rise=1 td=$&from
let from = s4 + 2.5*tick
meas tran t_cal5_after40 trig v(lat_st) val=$&half rise=1 td=$&from targ v(done) val=$&half rise=1 td=$&from
let from = s5 + 2.5*tick
meas tran t_up trig v(lat_st) val=$&half rise=1 td=$&from targ v(done) val=$&half rise=1 td=$&from
let from = s6 + 2.5*tick
meas tran t_gain1 trig v(lat_st) val=$&half rise=1 td=$&from targ v(done) val=$&half rise=1 td=$&from
let from = s7 + 2.5*tick
meas tran t_gain2 trig v(lat_st) val=$&half rise=1 td=$&from targ v(done) val=$&half rise=1 td=$&from
let from = s8 + 2.5*tick
meas tran t_down trig v(lat_st) val=$&half rise=1 td=$&from targ v(done) val=$&half rise=1 td=$&from
let t_cal5_ns = t_cal5*1e9
let t_cal40_ns = t_cal40*1e9
let t_cal5_after40_ns = t_cal5_after40*1e9
let t_up_ns = t_up*1e9
let t_gain1_ns = t_gain1*1e9
let t_gain2_ns = t_gain2*1e9
let t_down_ns = t_down*1e9
print t_cal5_ns t_cal40_ns t_cal5_after40_ns t_up_ns t_gain1_ns t_gain2_ns t_down_ns
meas tran supply_v find v(vdd) at=1u
rusage
.endc
.end
