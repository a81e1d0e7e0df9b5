vinlog amplifier loops with its bias: amplify and hold at each gain and output level, and unity gain
.include $ROOT/benches/bench_lines.spice

* The loop is broken at the OTA's inverting input, between the summing node X
* of vinlog_sccap and INN of vinlog_ota. A zero-valued series source and a
* zero-valued shunt current source sit there, so X keeps the OTA's input load
* and INN keeps the network, and benches/amp_loop.py combines the two runs.
* The unity-gain loop is the one from A-1 to A, X on OUT through AMP_XO while
* Cs samples. The amplify loop runs with OUT at 0.4 and 1.2 V, and in the hold
* ticks the ADC's 10 pF hangs on OUT through 2 kOhm.

.param gsel=0 shift=0 adc=0 unity=0

* supplies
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

* sensor at a 0.55 V drop, with the latch's C_S that shares SENSE_P until A f;
* Kelvin return at ground
vsen sensrc 0 0.55
rsen sensrc sense_p 330k
csen sense_p 0 2p
clatch sense_p 0 1p
rsn sense_n 0 10

* control lines through kit cells; one tie cell holds the latch, detector and
* gate-line buffer lines low
vpen pen 0 {vdd}
vpxv pxv 0 0
vpxo pxo 0 {unity ? vdd : 0}
vpsp psp 0 {unity ? vdd : 0}
vpsn psn 0 {unity ? 0 : vdd}
vpc0 pc0 0 {unity ? 0 : vdd}
vpc1 pc1 0 {!unity && gsel>=1 ? vdd : 0}
vpc2 pc2 0 {!unity && gsel>=2 ? vdd : 0}
xden pen ota_en ota_en_n vddl 0 bench_line
xdxv pxv amp_xv amp_xv_n vddl 0 bench_line
xdxo pxo amp_xo amp_xo_n vddl 0 bench_line
xdsp psp amp_sp amp_sp_n vddl 0 bench_line
xdsn psn amp_sn amp_sn_n vddl 0 bench_line
xdc0 pc0 amp_cf0 amp_cf_n0 vddl 0 bench_line
xdc1 pc1 amp_cf1 amp_cf_n1 vddl 0 bench_line
xdc2 pc2 amp_cf2 amp_cf_n2 vddl 0 bench_line
xdoff off off_n vddl 0 bench_low

xcap vdda 0 sense_p sense_n vcm x out amp_xv amp_xv_n amp_xo amp_xo_n amp_sp amp_sp_n amp_sn amp_sn_n
+ amp_cf2 amp_cf1 amp_cf0 amp_cf_n2 amp_cf_n1 amp_cf_n0 vinlog_sccap
xota vdda 0 iota ota_en ota_en_n vcm inn out vinlog_ota

* pin and board, and the ADC while it samples
cload out 0 5p
radc out adc {adc ? 2k : 1e15}
cadc adc 0 10p

* probe
vprobe inn x dc 0 ac 0
iprobe 0 inn dc 0 ac 0

* X floats in the amplify loop; this path holds OUT at VCM plus shift for the
* operating point and is open above a few hertz
lhold x hold 1e12
vhold out hold {shift}

.option gmin=1e-15

.control
set num_threads=1

* VCM of this corner, from the unity-gain operating point
alterparam unity=1
reset
op
let vcm_v = v(vcm)
print vcm_v
set vcm_dc = $&vcm_v

foreach h 0 1
  if $h = 1
    set kind = hold
  else
    set kind = amplify
  end
  foreach g 0 1 2
    foreach v 0.4 1.2
      alterparam unity=0
      alterparam adc=$h
      alterparam gsel=$g
      let vshift = $v - $vcm_dc
      alterparam shift=$&vshift
      reset
      alter vprobe acmag=1
      alter iprobe acmag=0
      ac dec 20 10 1g
      wrdata loopv_{$kind}_{$g}_{$v} v(x) v(inn)
      alter vprobe acmag=0
      alter iprobe acmag=1
      ac dec 20 10 1g
      wrdata loopi_{$kind}_{$g}_{$v} i(vprobe) v(inn)
      destroy all
    end
  end
end
alterparam unity=1
alterparam adc=0
alterparam shift=0
reset
alter vprobe acmag=1
alter iprobe acmag=0
ac dec 20 10 1g
wrdata loopv_unity v(x) v(inn)
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 20 10 1g
wrdata loopi_unity i(vprobe) v(inn)
rusage
.endc
.end
