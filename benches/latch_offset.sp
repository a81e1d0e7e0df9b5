vinlog latch core offset after auto-zero, bisection of the input drop

.param tick=13.02u edge=2n transfer=40n start=1u
.param common=0.2 drop=0
.csparam tick={tick} start={start}
.option reltol=1e-5

* one sample conversion with L = 1, with SENSE_N at 0.2 V so that the drop can
* take either sign
ven en_s 0 pwl(0 0 {start} 0 {start+edge} {vdd} {start+3*tick} {vdd} {start+3*tick+edge} 0)
vaz az_s 0 pwl(0 0 {start} 0 {start+edge} {vdd} {start+2*tick} {vdd} {start+2*tick+edge} 0)
vst st_s 0 pwl(0 0 {start} 0 {start+edge} {vdd} {start+tick} {vdd} {start+tick+edge} 0
+ {start+2*tick+transfer} 0 {start+2*tick+transfer+edge} {vdd} {start+3*tick} {vdd} {start+3*tick+edge} 0)
vsp sp_s 0 pwl(0 0 {start} 0 {start+edge} {vdd} {start+1.5*tick} {vdd} {start+1.5*tick+edge} 0)
vsc sc_s 0 0
vsn sn_s 0 pwl(0 0 {start+2*tick+transfer} 0 {start+2*tick+transfer+edge} {vdd}
+ {start+3*tick} {vdd} {start+3*tick+edge} 0)
vdet det_s 0 pwl(0 0 {start+2*tick} 0 {start+2*tick+edge} {vdd} {start+3*tick} {vdd}
+ {start+3*tick+edge} 0)
vsense_p sense_p_source 0 pwl(0 {common} {start} {common} {start+200n} {common+drop}
+ {start+1.5*tick} {common+drop} {start+1.5*tick+200n} {common})

.subckt line_driver in vdd out out_n
xbuffer in 0 0 vdd vdd out sky130_fd_sc_hd__buf_1
xinverter in 0 0 vdd vdd out_n sky130_fd_sc_hd__inv_1
.ends

vsupply vdd 0 {vdd}

ren en_s en_in 1k
raz az_s az_in 1k
rst st_s st_in 1k
rsp sp_s sp_in 1k
rsc sc_s sc_in 1k
rsn sn_s sn_in 1k
rdet det_s det_in 1k
xen en_in vdd lat_en lat_en_n line_driver
xaz az_in vdd lat_az lat_az_n line_driver
xst st_in vdd lat_st lat_st_n line_driver
xsp sp_in vdd lat_sp lat_sp_n line_driver
xsc sc_in vdd lat_sc lat_sc_n line_driver
xsn sn_in vdd lat_sn lat_sn_n line_driver
xdet det_in vdd det_en det_en_n line_driver

rsense_p sense_p_source sense_p 10k
vsense_n sense_n_source 0 {common}
rsense_n sense_n_source sense_n 100
vcal_source vcal_source 0 1.1
rcal vcal_source vcal 1k

* ILAT and IDET stand in for the gated outputs of vinlog_bias: 100 nA while the
* enable is high, behind 10 GOhm
gilat vdd ilat en_s 0 {100n/vdd}
rilat vdd ilat 10g
gidet vdd idet det_s 0 {100n/vdd}
ridet vdd idet 10g

xcore vdd 0 ilat sense_p sense_n vcal lat_en lat_en_n lat_az lat_az_n lat_st lat_st_n
+ lat_sp lat_sp_n lat_sc lat_sc_n lat_sc lat_sc_n lat_sn lat_sn_n lat_sn lat_sn_n outl outr
+ vinlog_latch_core
xresolve vdd 0 idet det_en det_en_n outl outr done vinlog_resolve
xload done 0 0 vdd vdd done_n sky130_fd_sc_hd__inv_1

.control
set num_threads=1
save v(outl) v(outr)

* ten halvings of +-137.5 mV of drop (+-5 mV of residue), 9.8 uV of residue at the end
let low = -0.1375
let high = 0.1375
let late = start + 3*tick - 100n
let step = 1
repeat 10
  let middle = (low + high)/2
  alterparam drop = $&middle
  reset
  tran 0.1u 40u
  unlet outl_late
  unlet outr_late
  meas tran outl_late find v(outl) at=$&late
  meas tran outr_late find v(outr) at=$&late
  let split_mv = (outr_late - outl_late)*1000
  let drop_mv = middle*1000
  echo "bisection $&step drop_mv $&drop_mv split_mv $&split_mv"
  if split_mv > 0
    let high = middle
  else
    let low = middle
  end
  let step = step + 1
end
rusage
.endc
.end
