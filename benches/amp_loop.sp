vinlog amplifier loop gain in the amplify configuration, each gain
* The loop is broken at the OTA's inverting input, between the summing node X
* of vinlog_sccap and INN of vinlog_ota. A zero-valued series source and a
* zero-valued shunt current source sit there, so X keeps the OTA's input load
* and INN keeps the network, and benches/amp_loop.py combines the two runs.

.param gsel=0 vout=1.1

* supplies
vamp vdda 0 {vdd}
vlog vddl 0 {vdd}

* stand-ins for the IOTA and VCM outputs of vinlog_bias until it is included
iota vdda iota 200n
rota vdda iota 10g
vcm cmsrc 0 0.6
rcm cmsrc vcm 100k

* sensor, Kelvin return at ground
rsen sense_p 0 330k
csen sense_p 0 2p
rsn sense_n 0 10

* control lines of the amplify phase through kit cells
.subckt linedrv in line line_n vdd
rin in a 1k
xbuf a 0 0 vdd vdd line sky130_fd_sc_hd__buf_2
xinv a 0 0 vdd vdd line_n sky130_fd_sc_hd__inv_2
.ends
vhigh high 0 {vdd}
vlow low 0 0
vpc1 pc1 0 {gsel>=1 ? vdd : 0}
vpc2 pc2 0 {gsel>=2 ? vdd : 0}
xden high ota_en ota_en_n vddl linedrv
xdxv low amp_xv amp_xv_n vddl linedrv
xdxo low amp_xo amp_xo_n vddl linedrv
xdsp low amp_sp amp_sp_n vddl linedrv
xdsn high amp_sn amp_sn_n vddl linedrv
xdc0 high amp_cf0 amp_cf_n0 vddl linedrv
xdc1 pc1 amp_cf1 amp_cf_n1 vddl linedrv
xdc2 pc2 amp_cf2 amp_cf_n2 vddl linedrv

xcap vdda 0 sense_p sense_n vcm x out amp_xv amp_xv_n amp_xo amp_xo_n amp_sp amp_sp_n amp_sn amp_sn_n
+ amp_cf2 amp_cf1 amp_cf0 amp_cf_n2 amp_cf_n1 amp_cf_n0 vinlog_sccap
xota vdda 0 iota ota_en ota_en_n vcm inn out vinlog_ota
cload out 0 5p

* probe
vprobe inn x dc 0 ac 0
iprobe 0 inn dc 0 ac 0

* X floats in the real circuit; this path holds OUT at vout for the operating
* point and is open above a few hertz
lhold x hold 1e12
vhold out hold {vout-0.6}

.option gmin=1e-15

.control
set num_threads=1
foreach g 0 1 2
  alterparam gsel=$g
  reset
  alter vprobe acmag=1
  alter iprobe acmag=0
  ac dec 20 10 1g
  wrdata loopv_$g v(x) v(inn)
  alter vprobe acmag=0
  alter iprobe acmag=1
  ac dec 20 10 1g
  wrdata loopi_$g i(vprobe) v(inn)
  destroy all
end
rusage
.endc
.end
