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
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MNA0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l18 lab=g0}
C {lab_pin.sym} -20 200 0 0 {name=l19 lab=EN0}
C {lab_pin.sym} 20 230 0 1 {name=l20 lab=m0}
C {lab_pin.sym} 20 200 0 1 {name=l21 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 150 200 0 0 {name=MPA0 L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 170 230 0 1 {name=l22 lab=m0}
C {lab_pin.sym} 130 200 0 0 {name=l23 lab=EN0_N}
C {lab_pin.sym} 170 170 0 1 {name=l24 lab=g0}
C {lab_pin.sym} 170 200 0 1 {name=l25 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 320 0 0 {name=MNB0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 290 0 1 {name=l26 lab=m0}
C {lab_pin.sym} -20 320 0 0 {name=l27 lab=EN0}
C {lab_pin.sym} 20 350 0 1 {name=l28 lab=OUT}
C {lab_pin.sym} 20 320 0 1 {name=l29 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 150 320 0 0 {name=MPB0 L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 170 350 0 1 {name=l30 lab=OUT}
C {lab_pin.sym} 130 320 0 0 {name=l31 lab=EN0_N}
C {lab_pin.sym} 170 290 0 1 {name=l32 lab=m0}
C {lab_pin.sym} 170 320 0 1 {name=l33 lab=VDD}
T {two gates in series keep idle leakage off SENSE_P} 210 310 0 0 0.2 0.2 {}
C {vinlog_idac_unit.sym} 400 0 0 0 {name=XU1[2:0]}
C {lab_pin.sym} 360 -20 0 0 {name=l34 lab=VB}
C {lab_pin.sym} 440 -20 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 440 20 0 1 {name=l36 lab=g1}
T {3 units, 0.3 uA} 460 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=MNA1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l37 lab=g1}
C {lab_pin.sym} 380 200 0 0 {name=l38 lab=EN1}
C {lab_pin.sym} 420 230 0 1 {name=l39 lab=m1}
C {lab_pin.sym} 420 200 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 550 200 0 0 {name=MPA1 L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 570 230 0 1 {name=l41 lab=m1}
C {lab_pin.sym} 530 200 0 0 {name=l42 lab=EN1_N}
C {lab_pin.sym} 570 170 0 1 {name=l43 lab=g1}
C {lab_pin.sym} 570 200 0 1 {name=l44 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 320 0 0 {name=MNB1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 290 0 1 {name=l45 lab=m1}
C {lab_pin.sym} 380 320 0 0 {name=l46 lab=EN1}
C {lab_pin.sym} 420 350 0 1 {name=l47 lab=OUT}
C {lab_pin.sym} 420 320 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 550 320 0 0 {name=MPB1 L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 570 350 0 1 {name=l49 lab=OUT}
C {lab_pin.sym} 530 320 0 0 {name=l50 lab=EN1_N}
C {lab_pin.sym} 570 290 0 1 {name=l51 lab=m1}
C {lab_pin.sym} 570 320 0 1 {name=l52 lab=VDD}
C {vinlog_idac_unit.sym} 800 0 0 0 {name=XU2[11:0]}
C {lab_pin.sym} 760 -20 0 0 {name=l53 lab=VB}
C {lab_pin.sym} 840 -20 0 1 {name=l54 lab=VDD}
C {lab_pin.sym} 840 20 0 1 {name=l55 lab=g2}
T {12 units, 1.2 uA} 860 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=MNA2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=l56 lab=g2}
C {lab_pin.sym} 780 200 0 0 {name=l57 lab=EN2}
C {lab_pin.sym} 820 230 0 1 {name=l58 lab=m2}
C {lab_pin.sym} 820 200 0 1 {name=l59 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 950 200 0 0 {name=MPA2 L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 970 230 0 1 {name=l60 lab=m2}
C {lab_pin.sym} 930 200 0 0 {name=l61 lab=EN2_N}
C {lab_pin.sym} 970 170 0 1 {name=l62 lab=g2}
C {lab_pin.sym} 970 200 0 1 {name=l63 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 320 0 0 {name=MNB2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 290 0 1 {name=l64 lab=m2}
C {lab_pin.sym} 780 320 0 0 {name=l65 lab=EN2}
C {lab_pin.sym} 820 350 0 1 {name=l66 lab=OUT}
C {lab_pin.sym} 820 320 0 1 {name=l67 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 950 320 0 0 {name=MPB2 L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 970 350 0 1 {name=l68 lab=OUT}
C {lab_pin.sym} 930 320 0 0 {name=l69 lab=EN2_N}
C {lab_pin.sym} 970 290 0 1 {name=l70 lab=m2}
C {lab_pin.sym} 970 320 0 1 {name=l71 lab=VDD}
C {vinlog_idac_unit.sym} 1200 0 0 0 {name=XU3[47:0]}
C {lab_pin.sym} 1160 -20 0 0 {name=l72 lab=VB}
C {lab_pin.sym} 1240 -20 0 1 {name=l73 lab=VDD}
C {lab_pin.sym} 1240 20 0 1 {name=l74 lab=g3}
T {48 units, 4.8 uA} 1260 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=MNA3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l75 lab=g3}
C {lab_pin.sym} 1180 200 0 0 {name=l76 lab=EN3}
C {lab_pin.sym} 1220 230 0 1 {name=l77 lab=m3}
C {lab_pin.sym} 1220 200 0 1 {name=l78 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1350 200 0 0 {name=MPA3 L=0.35 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1370 230 0 1 {name=l79 lab=m3}
C {lab_pin.sym} 1330 200 0 0 {name=l80 lab=EN3_N}
C {lab_pin.sym} 1370 170 0 1 {name=l81 lab=g3}
C {lab_pin.sym} 1370 200 0 1 {name=l82 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 320 0 0 {name=MNB3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 290 0 1 {name=l83 lab=m3}
C {lab_pin.sym} 1180 320 0 0 {name=l84 lab=EN3}
C {lab_pin.sym} 1220 350 0 1 {name=l85 lab=OUT}
C {lab_pin.sym} 1220 320 0 1 {name=l86 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1350 320 0 0 {name=MPB3 L=0.35 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1370 350 0 1 {name=l87 lab=OUT}
C {lab_pin.sym} 1330 320 0 0 {name=l88 lab=EN3_N}
C {lab_pin.sym} 1370 290 0 1 {name=l89 lab=m3}
C {lab_pin.sym} 1370 320 0 1 {name=l90 lab=VDD}
C {vinlog_idac_unit.sym} 1600 0 0 0 {name=XU4[191:0]}
C {lab_pin.sym} 1560 -20 0 0 {name=l91 lab=VB}
C {lab_pin.sym} 1640 -20 0 1 {name=l92 lab=VDD}
C {lab_pin.sym} 1640 20 0 1 {name=l93 lab=g4}
T {192 units, 19.2 uA} 1660 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 200 0 0 {name=MNA4 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 170 0 1 {name=l94 lab=g4}
C {lab_pin.sym} 1580 200 0 0 {name=l95 lab=EN4}
C {lab_pin.sym} 1620 230 0 1 {name=l96 lab=m4}
C {lab_pin.sym} 1620 200 0 1 {name=l97 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1750 200 0 0 {name=MPA4 L=0.35 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1770 230 0 1 {name=l98 lab=m4}
C {lab_pin.sym} 1730 200 0 0 {name=l99 lab=EN4_N}
C {lab_pin.sym} 1770 170 0 1 {name=l100 lab=g4}
C {lab_pin.sym} 1770 200 0 1 {name=l101 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 320 0 0 {name=MNB4 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 290 0 1 {name=l102 lab=m4}
C {lab_pin.sym} 1580 320 0 0 {name=l103 lab=EN4}
C {lab_pin.sym} 1620 350 0 1 {name=l104 lab=OUT}
C {lab_pin.sym} 1620 320 0 1 {name=l105 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1750 320 0 0 {name=MPB4 L=0.35 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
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
