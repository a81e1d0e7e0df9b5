vinlog leakage: idle current into SENSE_P held at 1.1 V, every line low
.include $ROOT/spice/vinlog_scamp.spice
.include $ROOT/spice/vinlog_analog.spice

vdd vdd 0 {vdd}
ibias ibp 0 100n
ribias ibp 0 1g
cpin ibp 0 2p
rpin ibp ib 100
vcal vcalp 0 1.1
rcal vcalp vcal 100

* the meter holds SENSE_P, and SENSE_N returns to ground
vfix fix 0 1.1
vmeter fixm fix 0
rfixture sp fixm 1
rsense_n snk 0 10

xa vdd 0 ib vcal sp snk vout clk rst ri2 ri1 ri0 r3 r2 r1 r0 valid step cal
+ clk_c rst_c ri2_c ri1_c ri0_c done_c
+ lines0 lines1 lines2 lines3 lines4 lines5 lines6 lines7 lines8 lines9 lines10 lines11 lines12
+ lines13 lines14 lines15 lines16 lines17 lines18 lines19 lines20 lines21 lines22 lines23
+ r3c r2c r1c r0c validc stepc calc vinlog_analog
cvout vout 0 5p

* every pin and controller line idle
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
vl0 lines0 0 0
vl1 lines1 0 0
vl2 lines2 0 0
vl3 lines3 0 0
vl4 lines4 0 0
vl5 lines5 0 0
vl6 lines6 0 0
vl7 lines7 0 0
vl8 lines8 0 0
vl9 lines9 0 0
vl10 lines10 0 0
vl11 lines11 0 0
vl12 lines12 0 0
vl13 lines13 0 0
vl14 lines14 0 0
vl15 lines15 0 0
vl16 lines16 0 0
* AMP_XV and AMP_XO hold X and OUT on VCM while the OTA is off
vl17 lines17 0 {vdd}
vl18 lines18 0 {vdd}
vl19 lines19 0 0
vl20 lines20 0 0
vl21 lines21 0 0
vl22 lines22 0 0
vl23 lines23 0 0

.option klu
.control
set num_threads=1
save i(vmeter)

* a transient, because a failed operating point would pass silently into one
tran 1u 20u
meas tran ileak avg i(vmeter) from=10u to=20u
let ileak_na = ileak*1e9
print ileak_na
rusage
.endc
.end
