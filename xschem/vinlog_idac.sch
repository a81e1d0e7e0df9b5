v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -370 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 -340 0 0 {name=p3 lab=VB}
C {ipin.sym} -600 -310 0 0 {name=p4 lab=EN0}
C {ipin.sym} -600 -280 0 0 {name=p5 lab=EN1}
C {ipin.sym} -600 -250 0 0 {name=p6 lab=EN2}
C {ipin.sym} -600 -220 0 0 {name=p7 lab=EN3}
C {ipin.sym} -600 -190 0 0 {name=p8 lab=EN4}
C {ipin.sym} -600 -160 0 0 {name=p9 lab=EN0_N}
C {ipin.sym} -600 -130 0 0 {name=p10 lab=EN1_N}
C {ipin.sym} -600 -100 0 0 {name=p11 lab=EN2_N}
C {ipin.sym} -600 -70 0 0 {name=p12 lab=EN3_N}
C {ipin.sym} -600 -40 0 0 {name=p13 lab=EN4_N}
C {iopin.sym} -600 -10 0 0 {name=p14 lab=OUT}
C {vinlog_idac_unit.sym} 0 0 0 0 {name=XU0}
C {lab_pin.sym} -40 -20 0 0 {name=l15 lab=VB}
C {lab_pin.sym} 40 -20 0 1 {name=l16 lab=VDD}
C {lab_pin.sym} 40 20 0 1 {name=l17 lab=g0}
T {1 unit, 0.1 uA} 60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 150 200 0 0 {name=MPA0 L=0.75 W=1.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 170 230 0 1 {name=l22 lab=m0}
C {lab_pin.sym} 130 200 0 0 {name=l23 lab=EN0_N}
C {lab_pin.sym} 170 170 0 1 {name=l24 lab=g0}
C {lab_pin.sym} 170 200 0 1 {name=l25 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 320 0 0 {name=MNC0 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 290 0 1 {name=l200 lab=m0}
C {lab_pin.sym} -20 320 0 0 {name=l201 lab=EN0_N}
C {lab_pin.sym} 20 350 0 1 {name=l202 lab=VSS}
C {lab_pin.sym} 20 320 0 1 {name=l203 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 150 320 0 0 {name=MPB0 L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 170 350 0 1 {name=l30 lab=OUT}
C {lab_pin.sym} 130 320 0 0 {name=l31 lab=EN0_N}
C {lab_pin.sym} 170 290 0 1 {name=l32 lab=m0}
C {lab_pin.sym} 170 320 0 1 {name=l33 lab=VDD}
T {low Vt to conduct at 1.62 V and -40 C, 0.75 um long to limit the idle leak into the clamp when hot} 210 180 0 0 0.2 0.2 {}
T {held off by at least 0.5 V of reverse Vgs while m0 is clamped} 210 310 0 0 0.2 0.2 {}
T {holds m0 at VSS while idle, long to draw little from the group while on} -320 330 0 0 0.2 0.2 {}
C {vinlog_idac_unit.sym} 400 0 0 0 {name=XU1[2:0]}
C {lab_pin.sym} 360 -20 0 0 {name=l34 lab=VB}
C {lab_pin.sym} 440 -20 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 440 20 0 1 {name=l36 lab=g1}
T {3 units, 0.3 uA} 460 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 550 200 0 0 {name=MPA1 L=0.75 W=1.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 570 230 0 1 {name=l41 lab=m1}
C {lab_pin.sym} 530 200 0 0 {name=l42 lab=EN1_N}
C {lab_pin.sym} 570 170 0 1 {name=l43 lab=g1}
C {lab_pin.sym} 570 200 0 1 {name=l44 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 320 0 0 {name=MNC1 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 290 0 1 {name=l204 lab=m1}
C {lab_pin.sym} 380 320 0 0 {name=l205 lab=EN1_N}
C {lab_pin.sym} 420 350 0 1 {name=l206 lab=VSS}
C {lab_pin.sym} 420 320 0 1 {name=l207 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 550 320 0 0 {name=MPB1 L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 570 350 0 1 {name=l49 lab=OUT}
C {lab_pin.sym} 530 320 0 0 {name=l50 lab=EN1_N}
C {lab_pin.sym} 570 290 0 1 {name=l51 lab=m1}
C {lab_pin.sym} 570 320 0 1 {name=l52 lab=VDD}
C {vinlog_idac_unit.sym} 800 0 0 0 {name=XU2[11:0]}
C {lab_pin.sym} 760 -20 0 0 {name=l53 lab=VB}
C {lab_pin.sym} 840 -20 0 1 {name=l54 lab=VDD}
C {lab_pin.sym} 840 20 0 1 {name=l55 lab=g2}
T {12 units, 1.2 uA} 860 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 950 200 0 0 {name=MPA2 L=0.75 W=1.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 970 230 0 1 {name=l60 lab=m2}
C {lab_pin.sym} 930 200 0 0 {name=l61 lab=EN2_N}
C {lab_pin.sym} 970 170 0 1 {name=l62 lab=g2}
C {lab_pin.sym} 970 200 0 1 {name=l63 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 320 0 0 {name=MNC2 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 290 0 1 {name=l208 lab=m2}
C {lab_pin.sym} 780 320 0 0 {name=l209 lab=EN2_N}
C {lab_pin.sym} 820 350 0 1 {name=l210 lab=VSS}
C {lab_pin.sym} 820 320 0 1 {name=l211 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 950 320 0 0 {name=MPB2 L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 970 350 0 1 {name=l68 lab=OUT}
C {lab_pin.sym} 930 320 0 0 {name=l69 lab=EN2_N}
C {lab_pin.sym} 970 290 0 1 {name=l70 lab=m2}
C {lab_pin.sym} 970 320 0 1 {name=l71 lab=VDD}
C {vinlog_idac_unit.sym} 1200 0 0 0 {name=XU3[47:0]}
C {lab_pin.sym} 1160 -20 0 0 {name=l72 lab=VB}
C {lab_pin.sym} 1240 -20 0 1 {name=l73 lab=VDD}
C {lab_pin.sym} 1240 20 0 1 {name=l74 lab=g3}
T {48 units, 4.8 uA} 1260 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1350 200 0 0 {name=MPA3 L=0.75 W=6.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1370 230 0 1 {name=l79 lab=m3}
C {lab_pin.sym} 1330 200 0 0 {name=l80 lab=EN3_N}
C {lab_pin.sym} 1370 170 0 1 {name=l81 lab=g3}
C {lab_pin.sym} 1370 200 0 1 {name=l82 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 320 0 0 {name=MNC3 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 290 0 1 {name=l212 lab=m3}
C {lab_pin.sym} 1180 320 0 0 {name=l213 lab=EN3_N}
C {lab_pin.sym} 1220 350 0 1 {name=l214 lab=VSS}
C {lab_pin.sym} 1220 320 0 1 {name=l215 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1350 320 0 0 {name=MPB3 L=0.35 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1370 350 0 1 {name=l87 lab=OUT}
C {lab_pin.sym} 1330 320 0 0 {name=l88 lab=EN3_N}
C {lab_pin.sym} 1370 290 0 1 {name=l89 lab=m3}
C {lab_pin.sym} 1370 320 0 1 {name=l90 lab=VDD}
C {vinlog_idac_unit.sym} 1600 0 0 0 {name=XU4[191:0]}
C {lab_pin.sym} 1560 -20 0 0 {name=l91 lab=VB}
C {lab_pin.sym} 1640 -20 0 1 {name=l92 lab=VDD}
C {lab_pin.sym} 1640 20 0 1 {name=l93 lab=g4}
T {192 units, 19.2 uA} 1660 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1750 200 0 0 {name=MPA4 L=0.75 W=26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1770 230 0 1 {name=l98 lab=m4}
C {lab_pin.sym} 1730 200 0 0 {name=l99 lab=EN4_N}
C {lab_pin.sym} 1770 170 0 1 {name=l100 lab=g4}
C {lab_pin.sym} 1770 200 0 1 {name=l101 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 320 0 0 {name=MNC4 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 290 0 1 {name=l216 lab=m4}
C {lab_pin.sym} 1580 320 0 0 {name=l217 lab=EN4_N}
C {lab_pin.sym} 1620 350 0 1 {name=l218 lab=VSS}
C {lab_pin.sym} 1620 320 0 1 {name=l219 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1750 320 0 0 {name=MPB4 L=0.35 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1770 350 0 1 {name=l106 lab=OUT}
C {lab_pin.sym} 1730 320 0 0 {name=l107 lab=EN4_N}
C {lab_pin.sym} 1770 290 0 1 {name=l108 lab=m4}
C {lab_pin.sym} 1770 320 0 1 {name=l109 lab=VDD}
C {capa.sym} 0 500 0 0 {name=CWVB m=1 value=1.5p footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 470 0 0 {name=l110 lab=VB}
C {lab_pin.sym} 0 530 0 0 {name=l111 lab=VSS}
T {wire estimate, gate line over 256 units} 40 490 0 0 0.2 0.2 {}
C {capa.sym} 300 500 0 0 {name=CWOUT m=1 value=30f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 300 470 0 0 {name=l112 lab=OUT}
C {lab_pin.sym} 300 530 0 0 {name=l113 lab=VSS}
T {wire estimate, output bus} 340 490 0 0 0.2 0.2 {}
C {capa.sym} 600 500 0 0 {name=CWG4 m=1 value=50f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 600 470 0 0 {name=l114 lab=g4}
C {lab_pin.sym} 600 530 0 0 {name=l115 lab=VDD}
T {wire estimate, group 4 drains} 640 490 0 0 0.2 0.2 {}
T {switch widths scale with the group current} 1400 380 0 0 0.2 0.2 {}
T {group switches and clamps} -320 180 0 0 0.3 0.3 {}
