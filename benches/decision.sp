vinlog latch core and resolve detector, conversion times against residue

.param tick=13.02u edge=2n transfer=40n
.param slot0=2u slot1={slot0+4*tick} slot2={slot1+4*tick} slot3={slot2+4*tick} slot4={slot3+4*tick}
+ slot5={slot4+4*tick}
.csparam tick={tick} slot0={slot0} slot1={slot1} slot2={slot2} slot3={slot3} slot4={slot4} slot5={slot5}
.option reltol=1e-5

* one conversion of the sample schedule with L = 1, or a calibration conversion
* with unit 0 (cal0) or units 1 to 7 (cal7) on VCAL and the rest on SENSE_N (hold7).
* Each pulse source sits in series with the one of the previous conversion, so the
* instances add up to one waveform per line.
.subckt conversion en_i en_o az_i az_o st_i st_o sp_i sp_o sc0_i sc0_o sc7_i sc7_o sn0_i sn0_o
+ sn7_i sn7_o det_i det_o drop_i drop_o start=0 sample=0 drop=0 cal0=0 cal7=0 hold7=0
ven en_o en_i pwl(0 0 {start} 0 {start+edge} {vdd} {start+3*tick} {vdd} {start+3*tick+edge} 0)
vaz az_o az_i pwl(0 0 {start} 0 {start+edge} {vdd} {start+2*tick} {vdd} {start+2*tick+edge} 0)
vst st_o st_i pwl(0 0 {start} 0 {start+edge} {vdd} {start+tick} {vdd} {start+tick+edge} 0
+ {start+2*tick+transfer} 0 {start+2*tick+transfer+edge} {vdd} {start+3*tick} {vdd} {start+3*tick+edge} 0)
vsp sp_o sp_i pwl(0 0 {start} 0 {start+edge} {sample*vdd} {start+1.5*tick} {sample*vdd}
+ {start+1.5*tick+edge} 0)
vsc0 sc0_o sc0_i pwl(0 0 {start} 0 {start+edge} {cal0*vdd} {start+1.5*tick} {cal0*vdd}
+ {start+1.5*tick+edge} 0)
vsc7 sc7_o sc7_i pwl(0 0 {start} 0 {start+edge} {cal7*vdd} {start+1.5*tick} {cal7*vdd}
+ {start+1.5*tick+edge} 0)
vsn0 sn0_o sn0_i pwl(0 0 {start+2*tick+transfer} 0 {start+2*tick+transfer+edge} {vdd}
+ {start+3*tick} {vdd} {start+3*tick+edge} 0)
vsn7 sn7_o sn7_i pwl(0 0 {start} 0 {start+edge} {hold7*vdd} {start+2*tick+transfer} {hold7*vdd}
+ {start+2*tick+transfer+edge} {vdd} {start+3*tick} {vdd} {start+3*tick+edge} 0)
vdet det_o det_i pwl(0 0 {start+2*tick} 0 {start+2*tick+edge} {vdd} {start+3*tick} {vdd}
+ {start+3*tick+edge} 0)
vdrop drop_o drop_i pwl(0 0 {start} 0 {start+200n} {drop} {start+1.5*tick} {drop}
+ {start+1.5*tick+200n} 0)
.ends

.subckt line_driver in vdd out out_n
xbuffer in 0 0 vdd vdd out sky130_fd_sc_hd__buf_1
xinverter in 0 0 vdd vdd out_n sky130_fd_sc_hd__inv_1
.ends

* supplies, split to measure each block
vsupply vdd 0 {vdd}
vlatch vdd vdd_latch 0
vresolve vdd vdd_resolve 0

* conversions: 5 and 40 mV from VCAL, then drops of 27.5 x 5, 7.3, 14.1 and 40 mV
xcal5 0 a1 0 a2 0 a3 0 a4 0 a5 0 a6 0 a7 0 a8 0 a9 0 a10 conversion start={slot0} cal0=1 hold7=1
xcal40 a1 b1 a2 b2 a3 b3 a4 b4 a5 b5 a6 b6 a7 b7 a8 b8 a9 b9 a10 b10 conversion start={slot1} cal0=1 cal7=1
xs5 b1 c1 b2 c2 b3 c3 b4 c4 b5 c5 b6 c6 b7 c7 b8 c8 b9 c9 b10 c10 conversion start={slot2} sample=1
+ drop=0.1375
xs7 c1 d1 c2 d2 c3 d3 c4 d4 c5 d5 c6 d6 c7 d7 c8 d8 c9 d9 c10 d10 conversion start={slot3} sample=1
+ drop=0.20075
xs14 d1 e1 d2 e2 d3 e3 d4 e4 d5 e5 d6 e6 d7 e7 d8 e8 d9 e9 d10 e10 conversion start={slot4} sample=1
+ drop=0.38775
xs40 e1 en_s e2 az_s e3 st_s e4 sp_s e5 sc0_s e6 sc7_s e7 sn0_s e8 sn7_s e9 det_s e10 drop_s
+ conversion start={slot5} sample=1 drop=1.1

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
xen en_in vdd lat_en lat_en_n line_driver
xaz az_in vdd lat_az lat_az_n line_driver
xst st_in vdd lat_st lat_st_n line_driver
xsp sp_in vdd lat_sp lat_sp_n line_driver
xsc0 sc0_in vdd lat_sc0 lat_sc0_n line_driver
xsc7 sc7_in vdd lat_sc7 lat_sc7_n line_driver
xsn0 sn0_in vdd lat_sn0 lat_sn0_n line_driver
xsn7 sn7_in vdd lat_sn7 lat_sn7_n line_driver
xdet det_in vdd det_en det_en_n line_driver

* sensor, Kelvin return and calibration reference
rsense_p drop_s sense_p 10k
vsense_n sense_n_source 0 0
rsense_n sense_n_source sense_n 100
vcal_source vcal_source 0 1.1
rcal vcal_source vcal 1k

* ILAT and IDET stand in for the gated outputs of vinlog_bias: 100 nA while the
* enable is high, behind 10 GOhm
gilat vdd ilat en_s 0 {100n/vdd}
rilat vdd ilat 10g
gidet vdd idet det_s 0 {100n/vdd}
ridet vdd idet 10g

xcore vdd_latch 0 ilat sense_p sense_n vcal lat_en lat_en_n lat_az lat_az_n lat_st lat_st_n
+ lat_sp lat_sp_n lat_sc0 lat_sc0_n lat_sc7 lat_sc7_n lat_sn0 lat_sn0_n lat_sn7 lat_sn7_n outl outr
+ vinlog_latch_core
xresolve vdd_resolve 0 idet det_en det_en_n outl outr done vinlog_resolve

* controller input on DONE
xload done 0 0 vdd vdd done_n sky130_fd_sc_hd__inv_1

.control
set num_threads=1
save v(vdd) v(lat_st) v(done) i(vlatch) i(vresolve)
tran 0.1u 302u
let half = v(vdd)[0]/2

* transfer edge to DONE, searched from the middle of each conversion
let from = slot0 + 1.5*tick
meas tran t_cal5 trig v(lat_st) val=$&half rise=1 td=$&from targ v(done) val=$&half rise=1 td=$&from
let from = slot1 + 1.5*tick
meas tran t_cal40 trig v(lat_st) val=$&half rise=1 td=$&from targ v(done) val=$&half rise=1 td=$&from
let from = slot2 + 1.5*tick
meas tran t_5 trig v(lat_st) val=$&half rise=1 td=$&from targ v(done) val=$&half rise=1 td=$&from
let from = slot3 + 1.5*tick
meas tran t_7 trig v(lat_st) val=$&half rise=1 td=$&from targ v(done) val=$&half rise=1 td=$&from
let from = slot4 + 1.5*tick
meas tran t_14 trig v(lat_st) val=$&half rise=1 td=$&from targ v(done) val=$&half rise=1 td=$&from
let from = slot5 + 1.5*tick
meas tran t_40 trig v(lat_st) val=$&half rise=1 td=$&from targ v(done) val=$&half rise=1 td=$&from

* supply current of the latch core in the 14.1 mV conversion
let from = slot4
let to = slot4 + 2*tick
meas tran i_az avg i(vlatch) from=$&from to=$&to
let from = slot4 + 2*tick + 50n
let to = slot4 + 3*tick
meas tran i_regen avg i(vlatch) from=$&from to=$&to
meas tran i_detect avg i(vresolve) from=$&from to=$&to

let t_cal5_ns = t_cal5*1e9
let t_cal40_ns = t_cal40*1e9
let t_5mv_ns = t_5*1e9
let t_7mv_ns = t_7*1e9
let t_14mv_ns = t_14*1e9
let t_40mv_ns = t_40*1e9
let iaz_ua = i_az*1e6
let iregen_ua = i_regen*1e6
let idetect_ua = i_detect*1e6
print t_cal5_ns t_cal40_ns t_5mv_ns t_7mv_ns t_14mv_ns t_40mv_ns iaz_ua iregen_ua idetect_ua
.endc
.end
