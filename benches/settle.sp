vinlog settle: sensor node at 10 MOhm with 2 pF, IDAC turn-on at 10 kOhm
.include $ROOT/spice/vinlog_scamp.spice
.include $ROOT/spice/vinlog_analog.spice
.include $ROOT/benches/schedule.spice

.param t0=40u
.param rsens=10meg
.param g1=0 g2=0 g3=0 g4=0 ton=600u
.csparam tick={tick}
.csparam t0={t0}

vdd vdd 0 {vdd}
ibias ibp 0 100n
ribias ibp 0 1g
cpin ibp 0 2p
rpin ibp ib 100
vcal vcalp 0 1.1
rcal vcalp vcal 100

* sensor with its 2 pF, Kelvin return at ground
rsens sp sn {rsens}
csens sp sn 2p
rret sn 0 1
rsense_n sn snk 10

xa vdd 0 ib vcal sp snk vout clk rst ri2 ri1 ri0 r3 r2 r1 r0 valid step cal
+ clk_c rst_c ri2_c ri1_c ri0_c done_c
+ en4 en3 en2 en1 en0 pre gbuf lat az st spl sc0 sc7 sn0 sn7 det ota xv xo asp asn cf2 cf1 cf0
+ r3c r2c r1c r0c validc stepc calc vinlog_analog
cvout vout 0 5p

* pins the bench leaves idle
vclk clk 0 0
vrst rst 0 0
vri2 ri2 0 0
vri1 ri1 0 0
vri0 ri0 0 0
vr3 r3c 0 0
vr2 r2c 0 0
vr1 r1c 0 0
vr0 r0c 0 0
vvalid validc 0 0
vstep stepc 0 0
vcd calc 0 0

* the controller's lines for one sample at c = 4 (L = 14, A = 23), group k on
* while its gk is 1; the excitation and Cs stay on to ton so that the settled
* value can be read
.param e=2n
vpre pre 0 pwl(0 0 {t0-tick} 0 {t0-tick+e} {vdd} {t0+ton} {vdd} {t0+ton+e} 0)
vgbuf gbuf 0 pwl(0 0 {t0} 0 {t0+e} {vdd} {t0+ton} {vdd} {t0+ton+e} 0)
ven0 en0 0 pwl(0 0 {t0} 0 {t0+e} {vdd} {t0+ton} {vdd} {t0+ton+e} 0)
ven1 en1 0 pwl(0 0 {t0} 0 {t0+e} {vdd*g1} {t0+ton} {vdd*g1} {t0+ton+e} 0)
ven2 en2 0 pwl(0 0 {t0} 0 {t0+e} {vdd*g2} {t0+ton} {vdd*g2} {t0+ton+e} 0)
ven3 en3 0 pwl(0 0 {t0} 0 {t0+e} {vdd*g3} {t0+ton} {vdd*g3} {t0+ton+e} 0)
ven4 en4 0 pwl(0 0 {t0} 0 {t0+e} {vdd*g4} {t0+ton} {vdd*g4} {t0+ton+e} 0)
vlat lat 0 pwl(0 0 {t0} 0 {t0+e} {vdd} {t0+16*tick} {vdd} {t0+16*tick+e} 0)
vaz az 0 pwl(0 0 {t0} 0 {t0+e} {vdd} {t0+15*tick} {vdd} {t0+15*tick+e} 0)
vst st 0 pwl(0 0 {t0} 0 {t0+e} {vdd} {t0+14*tick} {vdd} {t0+14*tick+e} 0
+ {t0+15*tick+50n} 0 {t0+15*tick+50n+e} {vdd} {t0+16*tick} {vdd} {t0+16*tick+e} 0)
vspl spl 0 pwl(0 0 {t0} 0 {t0+e} {vdd} {t0+14.5*tick} {vdd} {t0+14.5*tick+e} 0)
vsn0 sn0 0 pwl(0 0 {t0+15*tick+50n} 0 {t0+15*tick+50n+e} {vdd} {t0+16*tick} {vdd} {t0+16*tick+e} 0)
vsn7 sn7 0 pwl(0 0 {t0+15*tick+50n} 0 {t0+15*tick+50n+e} {vdd} {t0+16*tick} {vdd} {t0+16*tick+e} 0)
vsc0 sc0 0 0
vsc7 sc7 0 0
vdet det 0 pwl(0 0 {t0+15*tick} 0 {t0+15*tick+e} {vdd} {t0+16*tick} {vdd} {t0+16*tick+e} 0)
vota ota 0 pwl(0 0 {t0+22*tick} 0 {t0+22*tick+e} {vdd} {t0+ton} {vdd} {t0+ton+e} 0)
vxv xv 0 pwl(0 {vdd} {t0+22*tick} {vdd} {t0+22*tick+e} 0)
vxo xo 0 pwl(0 {vdd} {t0+23*tick} {vdd} {t0+23*tick+e} 0)
vasp asp 0 pwl(0 0 {t0} 0 {t0+e} {vdd} {t0+ton} {vdd} {t0+ton+e} 0)
vasn asn 0 0
vcf2 cf2 0 0
vcf1 cf1 0 0
vcf0 cf0 0 0

.option klu
.control
set num_threads=1
save v(sp) v(sn)

* sensor settling at c = 4
tran 0.5u 700u
wrdata settle_c4.txt v(sp)-v(sn)
echo "tick $&tick" > settle_schedule.txt
echo "t0 $&t0" >> settle_schedule.txt
echo "sample 23" >> settle_schedule.txt
echo "latch 14" >> settle_schedule.txt

* turn-on at 10 kOhm, c = 0 (L = A = 1)
reset
alterparam rsens=10k
alterparam g1=1
alterparam g2=1
alterparam g3=1
alterparam g4=1
alterparam ton=300u
reset
tran 0.2u 400u
wrdata settle_c0.txt v(sp)-v(sn)

rusage
.endc
.end
