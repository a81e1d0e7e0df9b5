vinlog amplifier with its bias, one sample at each gain and output level, with the ADC kick
.include $ROOT/spice/vinlog_scamp.spice
.include $ROOT/benches/bench_lines.spice
.include $ROOT/benches/schedule.spice

* schedule of a sample at c = 2 (L = 2, A = 2, M = 5), tick 0 starts at t0; while
* the OTA is off, AMP_XV and AMP_XO hold X and OUT on VCM
.param t0=2u edge=1n
.param a=2 m=5 gsel=0 level=0
.param ta={t0+a*tick} tm={t0+m*tick} tv={tm+4*tick} te={tm+8*tick}
.param ton={t0+(a-1)*tick} tsp={ta+tick/2} toff={te+tick/2}
.csparam tick={tick}
.csparam t0={t0}
.csparam a={a}
.csparam m={m}

* drops for 0.4 and 1.2 V out; 1.1 V is the largest drop in range, so gain 1.0
* reaches 1.1 V
.param gain={gsel==0 ? 2 : (gsel==1 ? 10/7 : 1)}
.param drop={level==0 ? 0.4/gain : (gsel==2 ? 1.1 : 1.2/gain)}

* supplies; vamp feeds the amplifier and its bias alone
vamp vdda 0 {vdd}
vlog vddl 0 {vdd}

* bias current drawn out of IBIAS behind the pin
ibias ibp 0 100n
ribias ibp 0 10g
cpin ibp 0 2p
rpin ibp ib 100

xbias vdda 0 ib vb vcm off off off_n off off_n off off_n ota_en ota_en_n ilat idet iota vinlog_bias

* idle IDAC on the gate line, 48 pF at every corner
cidac vb 0 48p

* sensor drop behind its resistance, Kelvin return at ground
vsen sensrc 0 pwl(0 0 {t0} 0 {t0+100n} {drop} {tsp} {drop} {tsp+100n} 0)
rsen sensrc sense_p 330k
csen sense_p 0 2p
rsn sense_n 0 10

* control lines through kit cells; one tie cell holds the latch, detector and
* gate-line buffer lines low
vpen pen 0 pwl(0 0 {ton} 0 {ton+edge} {vdd} {toff} {vdd} {toff+edge} 0)
vpxv pxv 0 pwl(0 {vdd} {ton} {vdd} {ton+edge} 0 {toff} 0 {toff+edge} {vdd})
vpxo pxo 0 pwl(0 {vdd} {ta} {vdd} {ta+edge} 0 {te} 0 {te+edge} {vdd})
vpsp psp 0 pwl(0 0 {t0} 0 {t0+edge} {vdd} {tsp} {vdd} {tsp+edge} 0)
vpsn psn 0 pwl(0 0 {tm} 0 {tm+edge} {vdd} {te} {vdd} {te+edge} 0)
vpc0 pc0 0 pwl(0 0 {tm} 0 {tm+edge} {vdd} {te} {vdd} {te+edge} 0)
vpc1 pc1 0 pwl(0 0 {tm} 0 {tm+edge} {gsel>=1 ? vdd : 0} {te} {gsel>=1 ? vdd : 0} {te+edge} 0)
vpc2 pc2 0 pwl(0 0 {tm} 0 {tm+edge} {gsel>=2 ? vdd : 0} {te} {gsel>=2 ? vdd : 0} {te+edge} 0)
xden pen ota_en ota_en_n vddl 0 bench_line
xdxv pxv amp_xv amp_xv_n vddl 0 bench_line
xdxo pxo amp_xo amp_xo_n vddl 0 bench_line
xdsp psp amp_sp amp_sp_n vddl 0 bench_line
xdsn psn amp_sn amp_sn_n vddl 0 bench_line
xdc0 pc0 amp_cf0 amp_cf_n0 vddl 0 bench_line
xdc1 pc1 amp_cf1 amp_cf_n1 vddl 0 bench_line
xdc2 pc2 amp_cf2 amp_cf_n2 vddl 0 bench_line
xdoff off off_n vddl 0 bench_low

xamp vdda 0 iota vcm sense_p sense_n out ota_en ota_en_n amp_xv amp_xv_n amp_xo amp_xo_n
+ amp_sp amp_sp_n amp_sn amp_sn_n amp_cf2 amp_cf1 amp_cf0 amp_cf_n2 amp_cf_n1 amp_cf_n0 vinlog_scamp

* pin and board, then the ADC's 10 pF from 0 V through its sampling switch at VALID
cload out 0 5p
vvalid valid 0 pwl(0 0 {tv} 0 {tv+edge} 1 {te} 1 {te+edge} 0)
sadc out adc valid 0 adcsw
sdis adc 0 0 valid dissw
cadc adc 0 10p
.model adcsw sw vt=0.5 vh=0 ron=2k roff=1e15
.model dissw sw vt=-0.5 vh=0 ron=1k roff=1e15

* the default gmin of 1e-12 across each junction would leak about 1 pA into
* the floating summing node, far more than its diffusions do
.option reltol=1e-4 gmin=1e-15

.control
set num_threads=1
echo "tick $&tick" > amp_schedule
echo "t0 $&t0" >> amp_schedule
echo "a $&a" >> amp_schedule
echo "m $&m" >> amp_schedule
let sampled = t0 + a*tick
set sample_time = $&sampled
save v(out) v(xamp.x) v(sense_p) v(sense_n) i(vamp) v(vcm)
foreach l 0 1
  foreach g 0 1 2
    alterparam gsel=$g
    alterparam level=$l
    reset
    tran 0.1u 185u
    meas tran vcm_v find v(vcm) at=$sample_time
    wrdata amp_wave_$g$l v(out) v(xamp.x) v(sense_p) v(sense_n) i(vamp)
    destroy all
  end
end
rusage
.endc
.end
