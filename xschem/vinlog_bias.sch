v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -900 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} -900 -570 0 0 {name=p2 lab=VSS}
C {iopin.sym} -900 -540 0 0 {name=p3 lab=IBIAS}
C {opin.sym} -900 -510 0 0 {name=p4 lab=VB}
C {opin.sym} -900 -480 0 0 {name=p5 lab=VCM}
C {ipin.sym} -900 -450 0 0 {name=p6 lab=GBUF_PRE}
C {ipin.sym} -900 -420 0 0 {name=p7 lab=GBUF_EN}
C {ipin.sym} -900 -390 0 0 {name=p8 lab=GBUF_EN_N}
C {ipin.sym} -900 -360 0 0 {name=p9 lab=LAT_EN}
C {ipin.sym} -900 -330 0 0 {name=p10 lab=LAT_EN_N}
C {ipin.sym} -900 -300 0 0 {name=p11 lab=DET_EN}
C {ipin.sym} -900 -270 0 0 {name=p12 lab=DET_EN_N}
C {ipin.sym} -900 -240 0 0 {name=p13 lab=OTA_EN}
C {ipin.sym} -900 -210 0 0 {name=p14 lab=OTA_EN_N}
C {opin.sym} -900 -180 0 0 {name=p15 lab=ILAT}
C {opin.sym} -900 -150 0 0 {name=p16 lab=IDET}
C {opin.sym} -900 -120 0 0 {name=p17 lab=IOTA}
T {IBIAS reference, 100 nA} -200 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -200 -600 0 0 {name=MR1 L=20 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -180 -570 0 1 {name=l18 lab=r1}
C {lab_pin.sym} -220 -600 0 0 {name=l19 lab=IBIAS}
C {lab_pin.sym} -180 -630 0 1 {name=l20 lab=VDD}
C {lab_pin.sym} -180 -600 0 1 {name=l21 lab=VDD}
T {exactly a unit; series-stacked references ran 4 to 16% high} -140 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -200 -480 0 0 {name=MRC L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -180 -450 0 1 {name=l22 lab=IBIAS}
C {lab_pin.sym} -220 -480 0 0 {name=l23 lab=IBIAS}
C {lab_pin.sym} -180 -510 0 1 {name=l24 lab=r1}
C {lab_pin.sym} -180 -480 0 1 {name=l25 lab=VDD}
T {as the unit cascode, so the reference sits at the units Vsd} -140 -490 0 0 0.2 0.2 {}
T {VCM diode, 100 nA} 500 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -600 0 0 {name=MV1 L=20 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 -570 0 1 {name=l26 lab=v1}
C {lab_pin.sym} 480 -600 0 0 {name=l27 lab=IBIAS}
C {lab_pin.sym} 520 -630 0 1 {name=l28 lab=VDD}
C {lab_pin.sym} 520 -600 0 1 {name=l29 lab=VDD}
T {unit copy} 560 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -480 0 0 {name=MV2 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 -450 0 1 {name=l30 lab=VCM}
C {lab_pin.sym} 480 -480 0 0 {name=l31 lab=IBIAS}
C {lab_pin.sym} 520 -510 0 1 {name=l32 lab=v1}
C {lab_pin.sym} 520 -480 0 1 {name=l33 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 500 -360 0 0 {name=MVD L=5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -390 0 1 {name=l34 lab=VCM}
C {lab_pin.sym} 480 -360 0 0 {name=l35 lab=VCM}
C {lab_pin.sym} 520 -330 0 1 {name=l36 lab=VSS}
C {lab_pin.sym} 520 -360 0 1 {name=l37 lab=VSS}
T {Vgs about 0.6 V at 100 nA, 0.54 to 0.66 V over corners} 560 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 -220 0 0 {name=CVCM model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {lab_pin.sym} 500 -250 0 0 {name=l38 lab=VCM}
C {lab_pin.sym} 500 -190 0 0 {name=l39 lab=VSS}
T {2 pF holds VCM against switch charge} 540 -230 0 0 0.2 0.2 {}
T {gated copy reference} 900 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -600 0 0 {name=MP1 L=20 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 -570 0 1 {name=l40 lab=p1}
C {lab_pin.sym} 880 -600 0 0 {name=l41 lab=PB}
C {lab_pin.sym} 920 -630 0 1 {name=l42 lab=VDD}
C {lab_pin.sym} 920 -600 0 1 {name=l43 lab=VDD}
T {kept apart from IBIAS so copy switching leaves the IDAC line alone} 960 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -480 0 0 {name=MP2 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 -450 0 1 {name=l44 lab=PB}
C {lab_pin.sym} 880 -480 0 0 {name=l45 lab=PB}
C {lab_pin.sym} 920 -510 0 1 {name=l46 lab=p1}
C {lab_pin.sym} 920 -480 0 1 {name=l47 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 -360 0 0 {name=MPS L=5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -390 0 1 {name=l48 lab=PB}
C {lab_pin.sym} 880 -360 0 0 {name=l49 lab=tail}
C {lab_pin.sym} 920 -330 0 1 {name=l50 lab=VSS}
C {lab_pin.sym} 920 -360 0 1 {name=l51 lab=VSS}
T {mirrors the buffer tail diode, 100 nA: on the VCM diode, amplifier leakage into VCM when hot moved ILAT 0.3%} 960 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -220 0 0 {name=CPB model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 -250 0 0 {name=l52 lab=PB}
C {lab_pin.sym} 900 -190 0 0 {name=l53 lab=VSS}
T {1 pF against copy turn-on charge} 940 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 -600 0 0 {name=MILATA0 L=20 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 -570 0 1 {name=l54 lab=ilata0}
C {lab_pin.sym} 1280 -600 0 0 {name=l55 lab=PB}
C {lab_pin.sym} 1320 -630 0 1 {name=l56 lab=VDD}
C {lab_pin.sym} 1320 -600 0 1 {name=l57 lab=VDD}
T {ILAT copy} 1360 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 -480 0 0 {name=MILATB0 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 -450 0 1 {name=l58 lab=ilatc}
C {lab_pin.sym} 1280 -480 0 0 {name=l59 lab=PB}
C {lab_pin.sym} 1320 -510 0 1 {name=l60 lab=ilata0}
C {lab_pin.sym} 1320 -480 0 1 {name=l61 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -360 0 0 {name=MILATSP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -330 0 1 {name=l62 lab=ILAT}
C {lab_pin.sym} 1280 -360 0 0 {name=l63 lab=LAT_EN_N}
C {lab_pin.sym} 1320 -390 0 1 {name=l64 lab=ilatc}
C {lab_pin.sym} 1320 -360 0 1 {name=l65 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1450 -360 0 0 {name=MILATSN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1470 -390 0 1 {name=l66 lab=ilatc}
C {lab_pin.sym} 1430 -360 0 0 {name=l67 lab=LAT_EN}
C {lab_pin.sym} 1470 -330 0 1 {name=l68 lab=ILAT}
C {lab_pin.sym} 1470 -360 0 1 {name=l69 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1450 -240 0 0 {name=MILATPD L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1470 -270 0 1 {name=l70 lab=ILAT}
C {lab_pin.sym} 1430 -240 0 0 {name=l71 lab=LAT_EN_N}
C {lab_pin.sym} 1470 -210 0 1 {name=l72 lab=VSS}
C {lab_pin.sym} 1470 -240 0 1 {name=l73 lab=VSS}
T {holds the block bias off} 1510 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 -600 0 0 {name=MIDETA0 L=20 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1720 -570 0 1 {name=l74 lab=ideta0}
C {lab_pin.sym} 1680 -600 0 0 {name=l75 lab=PB}
C {lab_pin.sym} 1720 -630 0 1 {name=l76 lab=VDD}
C {lab_pin.sym} 1720 -600 0 1 {name=l77 lab=VDD}
T {IDET copy} 1760 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 -480 0 0 {name=MIDETB0 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1720 -450 0 1 {name=l78 lab=idetc}
C {lab_pin.sym} 1680 -480 0 0 {name=l79 lab=PB}
C {lab_pin.sym} 1720 -510 0 1 {name=l80 lab=ideta0}
C {lab_pin.sym} 1720 -480 0 1 {name=l81 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -360 0 0 {name=MIDETSP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 -330 0 1 {name=l82 lab=IDET}
C {lab_pin.sym} 1680 -360 0 0 {name=l83 lab=DET_EN_N}
C {lab_pin.sym} 1720 -390 0 1 {name=l84 lab=idetc}
C {lab_pin.sym} 1720 -360 0 1 {name=l85 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1850 -360 0 0 {name=MIDETSN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1870 -390 0 1 {name=l86 lab=idetc}
C {lab_pin.sym} 1830 -360 0 0 {name=l87 lab=DET_EN}
C {lab_pin.sym} 1870 -330 0 1 {name=l88 lab=IDET}
C {lab_pin.sym} 1870 -360 0 1 {name=l89 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1850 -240 0 0 {name=MIDETPD L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1870 -270 0 1 {name=l90 lab=IDET}
C {lab_pin.sym} 1830 -240 0 0 {name=l91 lab=DET_EN_N}
C {lab_pin.sym} 1870 -210 0 1 {name=l92 lab=VSS}
C {lab_pin.sym} 1870 -240 0 1 {name=l93 lab=VSS}
T {holds the block bias off} 1910 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 -600 0 0 {name=MIOTAA0 L=20 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 -570 0 1 {name=l94 lab=iotaa0}
C {lab_pin.sym} 2080 -600 0 0 {name=l95 lab=PB}
C {lab_pin.sym} 2120 -630 0 1 {name=l96 lab=VDD}
C {lab_pin.sym} 2120 -600 0 1 {name=l97 lab=VDD}
T {IOTA copy, one unit of 100 nA} 2160 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 -480 0 0 {name=MIOTAB0 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 -450 0 1 {name=l98 lab=iotac}
C {lab_pin.sym} 2080 -480 0 0 {name=l99 lab=PB}
C {lab_pin.sym} 2120 -510 0 1 {name=l100 lab=iotaa0}
C {lab_pin.sym} 2120 -480 0 1 {name=l101 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2250 -360 0 0 {name=MIOTASP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2270 -330 0 1 {name=l110 lab=IOTA}
C {lab_pin.sym} 2230 -360 0 0 {name=l111 lab=OTA_EN_N}
C {lab_pin.sym} 2270 -390 0 1 {name=l112 lab=iotac}
C {lab_pin.sym} 2270 -360 0 1 {name=l113 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -360 0 0 {name=MIOTASN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -390 0 1 {name=l114 lab=iotac}
C {lab_pin.sym} 2380 -360 0 0 {name=l115 lab=OTA_EN}
C {lab_pin.sym} 2420 -330 0 1 {name=l116 lab=IOTA}
C {lab_pin.sym} 2420 -360 0 1 {name=l117 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -240 0 0 {name=MIOTAPD L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -270 0 1 {name=l118 lab=IOTA}
C {lab_pin.sym} 2380 -240 0 0 {name=l119 lab=OTA_EN_N}
C {lab_pin.sym} 2420 -210 0 1 {name=l120 lab=VSS}
C {lab_pin.sym} 2420 -240 0 1 {name=l121 lab=VSS}
T {holds the block bias off} 2460 -250 0 0 0.2 0.2 {}
T {auto-zeroed gate-line buffer} -200 150 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -200 250 0 0 {name=MBL1 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -180 280 0 1 {name=l122 lab=bn}
C {lab_pin.sym} -220 250 0 0 {name=l123 lab=bn}
C {lab_pin.sym} -180 220 0 1 {name=l124 lab=VDD}
C {lab_pin.sym} -180 250 0 1 {name=l125 lab=VDD}
T {mirror load, narrow so the idle diode keeps out of triode when hot (at W = 32 the offset moved 19 mV at GBUF_PRE)} -140 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 250 0 0 {name=MBL2 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 280 0 1 {name=l126 lab=bout}
C {lab_pin.sym} -20 250 0 0 {name=l127 lab=bn}
C {lab_pin.sym} 20 220 0 1 {name=l128 lab=VDD}
C {lab_pin.sym} 20 250 0 1 {name=l129 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -200 370 0 0 {name=MBI1 L=1 W=32 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -180 340 0 1 {name=l130 lab=bn}
C {lab_pin.sym} -220 370 0 0 {name=l131 lab=IBIAS}
C {lab_pin.sym} -180 400 0 1 {name=l132 lab=bt}
C {lab_pin.sym} -180 370 0 1 {name=l133 lab=VSS}
T {weak inversion at both tail currents, so the stored offset holds after boost} -140 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 370 0 0 {name=MBI2 L=1 W=32 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 340 0 1 {name=l134 lab=bout}
C {lab_pin.sym} -20 370 0 0 {name=l135 lab=azn}
C {lab_pin.sym} 20 400 0 1 {name=l136 lab=bt}
C {lab_pin.sym} 20 370 0 1 {name=l137 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -200 500 0 0 {name=MBT L=5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 470 0 1 {name=l138 lab=bt}
C {lab_pin.sym} -220 500 0 0 {name=l139 lab=tail}
C {lab_pin.sym} -180 530 0 1 {name=l140 lab=VSS}
C {lab_pin.sym} -180 500 0 1 {name=l141 lab=VSS}
T {idle tail 100 nA, always on to hold azn at its stored level (gated, GBUF_PRE kicked IBIAS by 48 mV)} -140 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=MBB L=1.25 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l142 lab=bb}
C {lab_pin.sym} -20 500 0 0 {name=l143 lab=tail}
C {lab_pin.sym} 20 530 0 1 {name=l144 lab=VSS}
C {lab_pin.sym} 20 500 0 1 {name=l145 lab=VSS}
T {boost tail about 3 uA} 60 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 620 0 0 {name=MBS L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 590 0 1 {name=l146 lab=bt}
C {lab_pin.sym} -20 620 0 0 {name=l147 lab=GBUF_PRE}
C {lab_pin.sym} 20 650 0 1 {name=l148 lab=bb}
C {lab_pin.sym} 20 620 0 1 {name=l149 lab=VSS}
T {boost from a tick before the IDAC, so the offset is stored at the drive current} 60 610 0 0 0.2 0.2 {}
T {idle switches, offset on CAZ} 400 150 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 250 0 0 {name=MS1N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 220 0 1 {name=l150 lab=IBIAS}
C {lab_pin.sym} 380 250 0 0 {name=l151 lab=GBUF_EN_N}
C {lab_pin.sym} 420 280 0 1 {name=l152 lab=VB}
C {lab_pin.sym} 420 250 0 1 {name=l153 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 550 250 0 0 {name=MS1P L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 570 280 0 1 {name=l154 lab=VB}
C {lab_pin.sym} 530 250 0 0 {name=l155 lab=GBUF_EN}
C {lab_pin.sym} 570 220 0 1 {name=l156 lab=IBIAS}
C {lab_pin.sym} 570 250 0 1 {name=l157 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 370 0 0 {name=MS2N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 340 0 1 {name=l158 lab=bout}
C {lab_pin.sym} 380 370 0 0 {name=l159 lab=GBUF_EN_N}
C {lab_pin.sym} 420 400 0 1 {name=l160 lab=azn}
C {lab_pin.sym} 420 370 0 1 {name=l161 lab=VSS}
T {minimum size, its charge lands on CAZ} 460 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 550 370 0 0 {name=MS2P L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 570 400 0 1 {name=l162 lab=azn}
C {lab_pin.sym} 530 370 0 0 {name=l163 lab=GBUF_EN}
C {lab_pin.sym} 570 340 0 1 {name=l164 lab=bout}
C {lab_pin.sym} 570 370 0 1 {name=l165 lab=VDD}
T {excitation switches} 800 150 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 250 0 0 {name=MS3N L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 220 0 1 {name=l166 lab=bout}
C {lab_pin.sym} 780 250 0 0 {name=l167 lab=GBUF_EN}
C {lab_pin.sym} 820 280 0 1 {name=l168 lab=VB}
C {lab_pin.sym} 820 250 0 1 {name=l169 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 950 250 0 0 {name=MS3P L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 970 280 0 1 {name=l170 lab=VB}
C {lab_pin.sym} 930 250 0 0 {name=l171 lab=GBUF_EN_N}
C {lab_pin.sym} 970 220 0 1 {name=l172 lab=bout}
C {lab_pin.sym} 970 250 0 1 {name=l173 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 450 0 0 {name=CAZ model=cap_mim_m3_1 W=45 L=45 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 420 0 0 {name=l174 lab=azn}
C {lab_pin.sym} 800 480 0 0 {name=l175 lab=VB}
T {4 pF, so switch charge and leakage move VB by little} 840 440 0 0 0.2 0.2 {}
C {capa.sym} 1200 300 0 0 {name=CWIB m=1 value=50f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1200 270 0 0 {name=l176 lab=IBIAS}
C {lab_pin.sym} 1200 330 0 0 {name=l177 lab=VSS}
T {wire estimate} 1240 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 -300 0 0 {name=CREF model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} -200 -330 0 0 {name=l178 lab=IBIAS}
C {lab_pin.sym} -200 -270 0 0 {name=l179 lab=VSS}
T {1 pF keeps the reference quiet while copies switch} -160 -310 0 0 0.2 0.2 {}
C {capa.sym} 1400 300 0 0 {name=CWVCM m=1 value=100f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1400 270 0 0 {name=l180 lab=VCM}
C {lab_pin.sym} 1400 330 0 0 {name=l181 lab=VSS}
T {wire estimate, VCM to the amplifier} 1440 290 0 0 0.2 0.2 {}
T {buffer tail and copy bias, 100 nA} -700 150 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -700 250 0 0 {name=MT1 L=20 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -680 280 0 1 {name=l182 lab=tail1}
C {lab_pin.sym} -720 250 0 0 {name=l183 lab=IBIAS}
C {lab_pin.sym} -680 220 0 1 {name=l184 lab=VDD}
C {lab_pin.sym} -680 250 0 1 {name=l185 lab=VDD}
T {unit copy} -640 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -700 370 0 0 {name=MT2 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -680 400 0 1 {name=l186 lab=tail}
C {lab_pin.sym} -720 370 0 0 {name=l187 lab=IBIAS}
C {lab_pin.sym} -680 340 0 1 {name=l188 lab=tail1}
C {lab_pin.sym} -680 370 0 1 {name=l189 lab=VDD}
T {cascode as MV2} -640 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -700 500 0 0 {name=MTD L=5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -680 470 0 1 {name=l190 lab=tail}
C {lab_pin.sym} -720 500 0 0 {name=l191 lab=tail}
C {lab_pin.sym} -680 530 0 1 {name=l192 lab=VSS}
C {lab_pin.sym} -680 500 0 1 {name=l193 lab=VSS}
T {as MBT, on a diode of its own because VCM dips 34 mV at turn-on} -640 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -700 650 0 0 {name=CTAIL model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} -700 620 0 0 {name=l194 lab=tail}
C {lab_pin.sym} -700 680 0 0 {name=l195 lab=VSS}
T {1 pF against the boost switch charge} -660 640 0 0 0.2 0.2 {}
T {wider: low resistance from the buffer to VB} 800 190 0 0 0.2 0.2 {}
