vinlog idac: settled excitation currents against the bench bias
.include $ROOT/benches/bench_lines.spice
.include $ROOT/benches/schedule.spice

vdd vdd 0 {vdd}
ibias ibp 0 100n
ribias ibp 0 10g
cpin ibp 0 2p
vib ibp ib2 0
rpin ib2 ib 100

xbias vdd 0 ib vb vcm pre gbuf gbuf_n lat lat_n det det_n ota ota_n ilat idet iota vinlog_bias
xidac vdd 0 vb en0 en1 en2 en3 en4 en0_n en1_n en2_n en3_n en4_n sp vinlog_idac

* sensor node held at 0.6 V by the bench meter
vsp sp 0 0.6

* c = 4, 3, 2, 1, 0 in turn, 25 us idle before each; group k is on while c <= 4 - k,
* the buffer runs at full current from a tick before
.param t0=30u tp=50u ton=25u
vg g 0 pulse(0 {vdd} {t0} 2n 2n {ton} {tp})
vpre pr 0 pulse(0 {vdd} {t0-tick} 2n 2n {ton+tick} {tp})
ve4 e4 0 pulse(0 {vdd} {t0} 2n 2n {ton+4*tp} {5*tp})
ve3 e3 0 pulse(0 {vdd} {t0+tp} 2n 2n {ton+3*tp} {5*tp})
ve2 e2 0 pulse(0 {vdd} {t0+2*tp} 2n 2n {ton+2*tp} {5*tp})
ve1 e1 0 pulse(0 {vdd} {t0+3*tp} 2n 2n {ton+tp} {5*tp})
ve0 e0 0 pulse(0 {vdd} {t0+4*tp} 2n 2n {ton} {5*tp})
xlg g gbuf gbuf_n vdd 0 bench_line
xlp pr pre pre_n vdd 0 bench_line
xl0 e4 en0 en0_n vdd 0 bench_line
xl1 e3 en1 en1_n vdd 0 bench_line
xl2 e2 en2 en2_n vdd 0 bench_line
xl3 e1 en3 en3_n vdd 0 bench_line
xl4 e0 en4 en4_n vdd 0 bench_line
xll lat lat_n vdd 0 bench_low
xld det det_n vdd 0 bench_low
xlo ota ota_n vdd 0 bench_low

.option klu
.control
set num_threads=1
save i(vsp) i(vib)
* the currents are read settled, late in each turn-on, so the step can be long
tran 1u 260u
let isp = i(vsp)
meas tran ibias avg i(vib) from=20u to=28u
let ib = -ibias

meas tran i0u1 avg isp from=46u to=54u
meas tran i0u4 avg isp from=96u to=104u
meas tran i1u6 avg isp from=146u to=154u
meas tran i6u4 avg isp from=196u to=204u
meas tran i25u6 avg isp from=246u to=254u
let err_0u1_pct = (i0u1/ib - 1)*100
let err_0u4_pct = (i0u4/(4*ib) - 1)*100
let err_1u6_pct = (i1u6/(16*ib) - 1)*100
let err_6u4_pct = (i6u4/(64*ib) - 1)*100
let err_25u6_pct = (i25u6/(256*ib) - 1)*100
print err_0u1_pct err_0u4_pct err_1u6_pct err_6u4_pct err_25u6_pct
rusage
.endc
.end
