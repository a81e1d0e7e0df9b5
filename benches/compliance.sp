vinlog compliance: excitation current against the sensor node from 0.2 to 1.1 V, c = 0 and c = 1
.include $ROOT/benches/bench_lines.spice
.include $ROOT/benches/schedule.spice

* the buffer runs at full current from a tick before the IDAC turns on, as in
* the schedule, and the meter holds 0.2 V for 10 us after turn-on before its
* 50 mV steps
.param tpre=1u edge=100n
.param ton={tpre+tick} t1={ton+10u} tstep=2.5u
.param group4=1
.csparam t1={t1}
.csparam tstep={tstep}
.csparam tstop={t1+19*tstep}

vdd vdd 0 {vdd}
ibias ibp 0 100n
ribias ibp 0 10g
cpin ibp 0 2p
rpin ibp ib 100

xbias vdd 0 ib vb vcm pre gbuf gbuf_n lat lat_n det det_n ota ota_n ilat idet iota vinlog_bias
xidac vdd 0 vb en0 en1 en2 en3 en4 en0_n en1_n en2_n en3_n en4_n sp vinlog_idac

* bench meter on SENSE_P, with the sensor capacitance and the wire estimate
vmeter meter 0 pwl(0 0.2
+ {t1+1*tstep} 0.20 {t1+1*tstep+edge} 0.25
+ {t1+2*tstep} 0.25 {t1+2*tstep+edge} 0.30
+ {t1+3*tstep} 0.30 {t1+3*tstep+edge} 0.35
+ {t1+4*tstep} 0.35 {t1+4*tstep+edge} 0.40
+ {t1+5*tstep} 0.40 {t1+5*tstep+edge} 0.45
+ {t1+6*tstep} 0.45 {t1+6*tstep+edge} 0.50
+ {t1+7*tstep} 0.50 {t1+7*tstep+edge} 0.55
+ {t1+8*tstep} 0.55 {t1+8*tstep+edge} 0.60
+ {t1+9*tstep} 0.60 {t1+9*tstep+edge} 0.65
+ {t1+10*tstep} 0.65 {t1+10*tstep+edge} 0.70
+ {t1+11*tstep} 0.70 {t1+11*tstep+edge} 0.75
+ {t1+12*tstep} 0.75 {t1+12*tstep+edge} 0.80
+ {t1+13*tstep} 0.80 {t1+13*tstep+edge} 0.85
+ {t1+14*tstep} 0.85 {t1+14*tstep+edge} 0.90
+ {t1+15*tstep} 0.90 {t1+15*tstep+edge} 0.95
+ {t1+16*tstep} 0.95 {t1+16*tstep+edge} 1.00
+ {t1+17*tstep} 1.00 {t1+17*tstep+edge} 1.05
+ {t1+18*tstep} 1.05 {t1+18*tstep+edge} 1.10)
rmeter meter sp 100
csense sp 0 2p
cwire sp 0 60f

* groups 0 to 3 on in both runs, group 4 as well for c = 0
vpre pr 0 pwl(0 0 {tpre} 0 {tpre+2n} {vdd})
vg g 0 pwl(0 0 {ton} 0 {ton+2n} {vdd})
ve e 0 pwl(0 0 {ton} 0 {ton+2n} {vdd})
ve4 e4 0 pwl(0 0 {ton} 0 {ton+2n} {vdd*group4})
xlg g gbuf gbuf_n vdd 0 bench_line
xlp pr pre pre_n vdd 0 bench_line
xl0 e en0 en0_n vdd 0 bench_line
xl1 e en1 en1_n vdd 0 bench_line
xl2 e en2 en2_n vdd 0 bench_line
xl3 e en3 en3_n vdd 0 bench_line
xl4 e4 en4 en4_n vdd 0 bench_line
xll lat lat_n vdd 0 bench_low
xld det det_n vdd 0 bench_low
xlo ota ota_n vdd 0 bench_low

* gear, because trapezoidal integration rang on the meter's 100 ohm
.option klu method=gear
.control
set num_threads=1
save i(vmeter) v(sp)
tran 0.5u $&tstop 0 1u
wrdata compliance_c0.txt i(vmeter) v(sp)

reset
alterparam group4=0
reset
tran 0.5u $&tstop 0 1u
wrdata compliance_c1.txt i(vmeter) v(sp)

echo "t1 $&t1" > compliance_schedule.txt
echo "tstep $&tstep" >> compliance_schedule.txt
echo "steps 18" >> compliance_schedule.txt
echo "vstart 0.2" >> compliance_schedule.txt
echo "vstep 0.05" >> compliance_schedule.txt
rusage
.endc
.end
