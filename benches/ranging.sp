vinlog ranging: reset, calibration and one sample of a sensor from its own current
.include $ROOT/spice/vinlog_scamp.spice
.include $ROOT/spice/vinlog_analog.spice
.include $ROOT/spice/vinlog_ctrl_xspice.spice
.include $ROOT/spice/vinlog.spice
.include $ROOT/benches/schedule.spice
* outputs follow their clock edge by 100 ns, so that d_cosim can hand them over
* without cutting back an analog step that Icarus has already passed (with 1 and
* 10 ns a cut-back step failed and Icarus stopped on a time reversal)
.model vinlog_ctrl_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/vinlog_ctrl_cosim.vvp"] delay=100n

.param rsensor=320k
* the current whose decision window (0.225 to 0.975 V) holds the drop, split at
* the geometric middle where two windows overlap
.param c={rsensor < 36.6k ? 0 : (rsensor < 146k ? 1 : (rsensor < 586k ? 2 : (rsensor < 2.34meg ? 3 : 4)))}
.param m={c == 3 ? 9 : (c == 4 ? 24 : 5)}
.param trst=5u
.param tstop={trst + 44*tick + (m + 9)*tick}
.csparam c={c}
.csparam rsensor={rsensor}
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
vri2 ri2p 0 {c >= 4 ? vdd : 0}
vri1 ri1p 0 {(c == 2 || c == 3) ? vdd : 0}
vri0 ri0p 0 {(c == 1 || c == 3) ? vdd : 0}
rri2 ri2p ri2 50
rri1 ri1p ri1 50
rri0 ri0p ri0 50

* CLK_CNT reaches no analog node, so it enters the controller as a digital clock
vcnt cntctl 0 1
acnt cntctl clk_cnt cnt_osc
.model cnt_osc d_osc cntl_array=[0 2] freq_array=[32e6 32e6] duty_cycle=0.5 init_phase=0
+ rise_delay=1e-10 fall_delay=1e-10

* sensor with 2 pF, Kelvin return
rsens sp sbot {rsensor}
csens sp sbot 2p
rret sbot 0 1
rkel sbot sn 10

xdut vdd 0 ib vcal sp sn vout clk clk_cnt rst ri2 ri1 ri0 r3 r2 r1 r0 valid step cal vinlog

* pin and board, then the ADC's 10 pF from 0 V through its switch while VALID is high
cload vout 0 5p
sadc vout adc valid 0 adcsw
sdis adc 0 0 valid dissw
cadc adc 0 10p
.model adcsw sw vt={vdd/2} vh=0 ron=2k roff=1e15
.model dissw sw vt={-vdd/2} vh=0 ron=1k roff=1e15
cr3 r3 0 5p
cr2 r2 0 5p
cr1 r1 0 5p
cr0 r0 0 5p
cvalid valid 0 5p
cstep step 0 5p
ccal_done cal 0 5p

.option klu reltol=1e-3 gmin=1e-15
.control
set num_threads=1
save v(sp) v(sn) v(vout) v(valid) v(cal) v(step) v(r3) v(r2) v(r1) v(r0) v(xdut.xana.amp_xo) v(xdut.xana.lat_st) v(vcal)
tran 1u $&tstop
meas tran tcal when v(cal)=$&half rise=1
meas tran ta when v(xdut.xana.amp_xo)=$&half fall=1 from=$&tcal
meas tran tvr when v(valid)=$&half rise=1 from=$&tcal
meas tran tvf when v(valid)=$&half fall=1 from=$&tvr
let drop = v(sp) - v(sn)
meas tran drop_v find drop at=$&ta

* drop as the latch samples, which at c = 4 is nine ticks ahead of Cs
meas tran tl when v(xdut.xana.lat_st)=$&half fall=1 from=$&tcal
meas tran drop_latch_v find drop at=$&tl
meas tran vcal_v find v(vcal) at=$&tcal

let tread = tvf - 0.2u
meas tran vout_v find v(vout) at=$&tread
meas tran b3 find v(r3) at=$&tread
meas tran b2 find v(r2) at=$&tread
meas tran b1 find v(r1) at=$&tread
meas tran b0 find v(r0) at=$&tread
let code = 8*(b3 gt $&half) + 4*(b2 gt $&half) + 2*(b1 gt $&half) + (b0 gt $&half)
let g = code - 3*$&c
let gain = (g eq 0)*2 + (g eq 1)*10/7 + (g eq 2)*1
let current = 25.6e-6/(4^$&c)
let r_ohm = vout_v/(gain*current)
let r_err_pct = (r_ohm/rsensor - 1)*100
print code g r_ohm r_err_pct
rusage
.endc
.end
