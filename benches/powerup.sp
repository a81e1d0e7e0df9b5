vinlog powerup: supply ramp from 0 V, reset held for the wait, calibration and one sample
.include $ROOT/spice/vinlog_scamp.spice
.include $ROOT/spice/vinlog_analog.spice
.include $ROOT/spice/vinlog_ctrl_xspice.spice
.include $ROOT/spice/vinlog.spice
.include $ROOT/benches/schedule.spice
* outputs follow their clock edge by 100 ns, so that d_cosim can hand them over
* without cutting back an analog step that Icarus has already passed
.model vinlog_ctrl_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/vinlog_ctrl_cosim.vvp"] delay=100n

* 242.34 kOhm at 1.6 uA gives a 14.1 mV residue through the attenuation of 27.5
.param rsensor=242.34k
.param c={rsensor < 36.6k ? 0 : (rsensor < 146k ? 1 : (rsensor < 586k ? 2 : (rsensor < 2.34meg ? 3 : 4)))}
.param m={c == 3 ? 9 : (c == 4 ? 24 : 5)}
.param tramp=1u
* RST_N held low for the wait after the ramp
.param twait=1m
.param trst={tramp + twait}
.param tstop={trst + 44*tick + (m + 9)*tick}
.csparam c={c}
.csparam rsensor={rsensor}
.csparam tramp={tramp}
.csparam twait={twait}
.csparam trst={trst}
.csparam tstop={tstop}
.csparam half={vdd/2}

* supply and reference ramp together from 0 V
vdd vdd 0 pwl(0 0 {tramp} {vdd})
vcal vcalp 0 pwl(0 0 {tramp} 1.1)
rcal vcalp vcal 1k
ccal vcal 0 2p

* bias sink, which draws nothing until the pin rises
bibias ibp 0 i=100e-9*(1 - exp(-max(v(ibp), 0)/0.025))
ribias ibp 0 10g
rib ibp ib 100
cib ib 0 2p

* clock and pins driven from the same rail, running from the start
vclk clku 0 pulse(0 1 {tick/2} 2n 2n {tick/2-2n} {tick})
bclk clkp 0 v=v(vdd)*v(clku)
rclk clkp clk 50
vrst rstp 0 pwl(0 0 {trst} 0 {trst+2n} {vdd})
rrst rstp rst 50
bri2 ri2p 0 v={c >= 4 ? 1 : 0}*v(vdd)
bri1 ri1p 0 v={(c == 2 || c == 3) ? 1 : 0}*v(vdd)
bri0 ri0p 0 v={(c == 1 || c == 3) ? 1 : 0}*v(vdd)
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

* pin and board, then the ADC's 10 pF from 0 V through its switch in the last
* 25 us of VALID, which is high for four ticks
cload vout 0 5p
avalid [%vd(valid 0)] [valid_d] valid_bridge
alate valid_d late_d late_delay
aacq [valid_d late_d] acq_d acq_and
aacq_v [acq_d] [acq] acq_bridge
racq acq 0 1meg
sadc vout adc acq 0 adcsw
sdis adc 0 0 acq dissw
cadc adc 0 10p
.model valid_bridge adc_bridge in_low={vdd/2} in_high={vdd/2}
.model late_delay d_buffer rise_delay={4*tick - 25u} fall_delay=1e-9
.model acq_and d_and rise_delay=1e-9 fall_delay=1e-9
.model acq_bridge dac_bridge out_low=0 out_high=1 t_rise=2n t_fall=2n
.model adcsw sw vt=0.5 vh=0 ron=2k roff=1e15
.model dissw sw vt=-0.5 vh=0 ron=1k roff=1e15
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
save v(sp) v(sn) v(vout) v(valid) v(cal) v(r3) v(r2) v(r1) v(r0) v(xdut.xana.amp_xo) v(xdut.xana.lat_st)
+ v(vcal) v(xdut.xana.vb)
* every node from 0 V, with no operating point
tran 1u $&tstop uic

* last time before release that the gate line lies 1 mV from its level at
* release; the line settles from one side, so one measure may find nothing
meas tran vb_rst find v(xdut.xana.vb) at=$&trst
let vb_high = vb_rst + 1m
let vb_low = vb_rst - 1m
let t_high = $&tramp
let t_low = $&tramp
meas tran t_high when v(xdut.xana.vb)=$&vb_high cross=last from=$&tramp to=$&trst
meas tran t_low when v(xdut.xana.vb)=$&vb_low cross=last from=$&tramp to=$&trst
let t_last = (t_high gt t_low)*t_high + (t_high le t_low)*t_low
let vb_settle_us = (t_last - $&tramp)*1e6
let wait_us = $&twait*1e6

meas tran tcal when v(cal)=$&half rise=1
meas tran ta when v(xdut.xana.amp_xo)=$&half fall=1 from=$&tcal
meas tran tvr when v(valid)=$&half rise=1 from=$&tcal
meas tran tvf when v(valid)=$&half fall=1 from=$&tvr
let drop = v(sp) - v(sn)
meas tran drop_v find drop at=$&ta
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
print wait_us vb_settle_us code g r_ohm r_err_pct
rusage
.endc
.end
