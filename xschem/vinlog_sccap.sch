v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1400 -1000 0 0 {name=p1 lab=VDD}
C {iopin.sym} -1400 -970 0 0 {name=p2 lab=VSS}
C {ipin.sym} -1400 -940 0 0 {name=p3 lab=SENSE_P}
C {ipin.sym} -1400 -910 0 0 {name=p4 lab=SENSE_N}
C {ipin.sym} -1400 -880 0 0 {name=p5 lab=VCM}
C {iopin.sym} -1400 -850 0 0 {name=p6 lab=X}
C {iopin.sym} -1400 -820 0 0 {name=p7 lab=OUT}
C {ipin.sym} -1400 -790 0 0 {name=p8 lab=AMP_XV}
C {ipin.sym} -1400 -760 0 0 {name=p9 lab=AMP_XV_N}
C {ipin.sym} -1400 -730 0 0 {name=p10 lab=AMP_XO}
C {ipin.sym} -1400 -700 0 0 {name=p11 lab=AMP_XO_N}
C {ipin.sym} -1400 -670 0 0 {name=p12 lab=AMP_SP}
C {ipin.sym} -1400 -640 0 0 {name=p13 lab=AMP_SP_N}
C {ipin.sym} -1400 -610 0 0 {name=p14 lab=AMP_SN}
C {ipin.sym} -1400 -580 0 0 {name=p15 lab=AMP_SN_N}
C {ipin.sym} -1400 -550 0 0 {name=p16 lab=AMP_CF[2]}
C {ipin.sym} -1400 -520 0 0 {name=p17 lab=AMP_CF[1]}
C {ipin.sym} -1400 -490 0 0 {name=p18 lab=AMP_CF[0]}
C {ipin.sym} -1400 -460 0 0 {name=p19 lab=AMP_CF_N[2]}
C {ipin.sym} -1400 -430 0 0 {name=p20 lab=AMP_CF_N[1]}
C {ipin.sym} -1400 -400 0 0 {name=p21 lab=AMP_CF_N[0]}
T {sampling capacitor Cs} -1000 -1100 0 0 0.3 0.3 {}
T {W = L = 4.82 um gives 50 fF a unit; separate instances so each unit draws its own mismatch} -1000 -1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1000 -950 0 0 {name=CS0 model=cap_mim_m3_1 W=4.82 L=4.82 MF=1 spiceprefix=X}
C {lab_pin.sym} -1000 -980 0 1 {name=l1 lab=X}
C {lab_pin.sym} -1000 -920 0 1 {name=l2 lab=BS}
C {sky130_fd_pr/cap_mim_m3_1.sym} -880 -950 0 0 {name=CS1 model=cap_mim_m3_1 W=4.82 L=4.82 MF=1 spiceprefix=X}
C {lab_pin.sym} -880 -980 0 1 {name=l3 lab=X}
C {lab_pin.sym} -880 -920 0 1 {name=l4 lab=BS}
C {sky130_fd_pr/cap_mim_m3_1.sym} -760 -950 0 0 {name=CS2 model=cap_mim_m3_1 W=4.82 L=4.82 MF=1 spiceprefix=X}
C {lab_pin.sym} -760 -980 0 1 {name=l5 lab=X}
C {lab_pin.sym} -760 -920 0 1 {name=l6 lab=BS}
C {sky130_fd_pr/cap_mim_m3_1.sym} -640 -950 0 0 {name=CS3 model=cap_mim_m3_1 W=4.82 L=4.82 MF=1 spiceprefix=X}
C {lab_pin.sym} -640 -980 0 1 {name=l7 lab=X}
C {lab_pin.sym} -640 -920 0 1 {name=l8 lab=BS}
C {sky130_fd_pr/cap_mim_m3_1.sym} -520 -950 0 0 {name=CS4 model=cap_mim_m3_1 W=4.82 L=4.82 MF=1 spiceprefix=X}
C {lab_pin.sym} -520 -980 0 1 {name=l9 lab=X}
C {lab_pin.sym} -520 -920 0 1 {name=l10 lab=BS}
C {sky130_fd_pr/cap_mim_m3_1.sym} -400 -950 0 0 {name=CS5 model=cap_mim_m3_1 W=4.82 L=4.82 MF=1 spiceprefix=X}
C {lab_pin.sym} -400 -980 0 1 {name=l11 lab=X}
C {lab_pin.sym} -400 -920 0 1 {name=l12 lab=BS}
C {sky130_fd_pr/cap_mim_m3_1.sym} -280 -950 0 0 {name=CS6 model=cap_mim_m3_1 W=4.82 L=4.82 MF=1 spiceprefix=X}
C {lab_pin.sym} -280 -980 0 1 {name=l13 lab=X}
C {lab_pin.sym} -280 -920 0 1 {name=l14 lab=BS}
C {sky130_fd_pr/cap_mim_m3_1.sym} -160 -950 0 0 {name=CS7 model=cap_mim_m3_1 W=4.82 L=4.82 MF=1 spiceprefix=X}
C {lab_pin.sym} -160 -980 0 1 {name=l15 lab=X}
C {lab_pin.sym} -160 -920 0 1 {name=l16 lab=BS}
C {sky130_fd_pr/cap_mim_m3_1.sym} -40 -950 0 0 {name=CS8 model=cap_mim_m3_1 W=4.82 L=4.82 MF=1 spiceprefix=X}
C {lab_pin.sym} -40 -980 0 1 {name=l17 lab=X}
C {lab_pin.sym} -40 -920 0 1 {name=l18 lab=BS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 80 -950 0 0 {name=CS9 model=cap_mim_m3_1 W=4.82 L=4.82 MF=1 spiceprefix=X}
C {lab_pin.sym} 80 -980 0 1 {name=l19 lab=X}
C {lab_pin.sym} 80 -920 0 1 {name=l20 lab=BS}
T {feedback capacitors Cf} -1000 -820 0 0 0.3 0.3 {}
T {5 + 2 + 3 units, group k follows AMP_CF[k]} -1000 -780 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1000 -700 0 0 {name=CF0 model=cap_mim_m3_1 W=4.82 L=4.82 MF=1 spiceprefix=X}
C {lab_pin.sym} -1000 -730 0 1 {name=l21 lab=X}
C {lab_pin.sym} -1000 -670 0 1 {name=l22 lab=BF0}
C {sky130_fd_pr/cap_mim_m3_1.sym} -880 -700 0 0 {name=CF1 model=cap_mim_m3_1 W=4.82 L=4.82 MF=1 spiceprefix=X}
C {lab_pin.sym} -880 -730 0 1 {name=l23 lab=X}
C {lab_pin.sym} -880 -670 0 1 {name=l24 lab=BF0}
C {sky130_fd_pr/cap_mim_m3_1.sym} -760 -700 0 0 {name=CF2 model=cap_mim_m3_1 W=4.82 L=4.82 MF=1 spiceprefix=X}
C {lab_pin.sym} -760 -730 0 1 {name=l25 lab=X}
C {lab_pin.sym} -760 -670 0 1 {name=l26 lab=BF0}
C {sky130_fd_pr/cap_mim_m3_1.sym} -640 -700 0 0 {name=CF3 model=cap_mim_m3_1 W=4.82 L=4.82 MF=1 spiceprefix=X}
C {lab_pin.sym} -640 -730 0 1 {name=l27 lab=X}
C {lab_pin.sym} -640 -670 0 1 {name=l28 lab=BF0}
C {sky130_fd_pr/cap_mim_m3_1.sym} -520 -700 0 0 {name=CF4 model=cap_mim_m3_1 W=4.82 L=4.82 MF=1 spiceprefix=X}
C {lab_pin.sym} -520 -730 0 1 {name=l29 lab=X}
C {lab_pin.sym} -520 -670 0 1 {name=l30 lab=BF0}
C {sky130_fd_pr/cap_mim_m3_1.sym} -400 -700 0 0 {name=CF5 model=cap_mim_m3_1 W=4.82 L=4.82 MF=1 spiceprefix=X}
C {lab_pin.sym} -400 -730 0 1 {name=l31 lab=X}
C {lab_pin.sym} -400 -670 0 1 {name=l32 lab=BF1}
C {sky130_fd_pr/cap_mim_m3_1.sym} -280 -700 0 0 {name=CF6 model=cap_mim_m3_1 W=4.82 L=4.82 MF=1 spiceprefix=X}
C {lab_pin.sym} -280 -730 0 1 {name=l33 lab=X}
C {lab_pin.sym} -280 -670 0 1 {name=l34 lab=BF1}
C {sky130_fd_pr/cap_mim_m3_1.sym} -160 -700 0 0 {name=CF7 model=cap_mim_m3_1 W=4.82 L=4.82 MF=1 spiceprefix=X}
C {lab_pin.sym} -160 -730 0 1 {name=l35 lab=X}
C {lab_pin.sym} -160 -670 0 1 {name=l36 lab=BF2}
C {sky130_fd_pr/cap_mim_m3_1.sym} -40 -700 0 0 {name=CF8 model=cap_mim_m3_1 W=4.82 L=4.82 MF=1 spiceprefix=X}
C {lab_pin.sym} -40 -730 0 1 {name=l37 lab=X}
C {lab_pin.sym} -40 -670 0 1 {name=l38 lab=BF2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 80 -700 0 0 {name=CF9 model=cap_mim_m3_1 W=4.82 L=4.82 MF=1 spiceprefix=X}
C {lab_pin.sym} 80 -730 0 1 {name=l39 lab=X}
C {lab_pin.sym} 80 -670 0 1 {name=l40 lab=BF2}
T {Cs input plate} -1000 -550 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1000 -450 0 0 {name=MSP1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -980 -480 0 1 {name=l41 lab=BS}
C {lab_pin.sym} -1020 -450 0 0 {name=l42 lab=AMP_SP}
C {lab_pin.sym} -980 -420 0 1 {name=l43 lab=SENSE_P}
C {lab_pin.sym} -980 -450 0 1 {name=l44 lab=VSS}
T {lvt gate: 71 kOhm worst case across 0 to 1.2 V at 1.62 V and -40 C} -940 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1000 -300 0 0 {name=MSP2 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -980 -330 0 1 {name=l45 lab=SENSE_P}
C {lab_pin.sym} -1020 -300 0 0 {name=l46 lab=AMP_SP_N}
C {lab_pin.sym} -980 -270 0 1 {name=l47 lab=BS}
C {lab_pin.sym} -980 -300 0 1 {name=l48 lab=VDD}
T {regular devices reach 3 MOhm at 0.8 V there} -940 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1000 -150 0 0 {name=MSN1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -980 -180 0 1 {name=l49 lab=BS}
C {lab_pin.sym} -1020 -150 0 0 {name=l50 lab=AMP_SN}
C {lab_pin.sym} -980 -120 0 1 {name=l51 lab=SENSE_N}
C {lab_pin.sym} -980 -150 0 1 {name=l52 lab=VSS}
T {in the loop with Cs, a few kOhm} -940 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -1000 0 0 0 {name=MSN2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -980 -30 0 1 {name=l53 lab=SENSE_N}
C {lab_pin.sym} -1020 0 0 0 {name=l54 lab=AMP_SN_N}
C {lab_pin.sym} -980 30 0 1 {name=l55 lab=BS}
C {lab_pin.sym} -980 0 0 1 {name=l56 lab=VDD}
T {minimum, for a return lifted off ground} -940 -10 0 0 0.2 0.2 {}
T {summing node} -300 -550 0 0 0.3 0.3 {}
T {T switch to OUT: while open, XM sits on VCM, so no voltage lies across MXO1 and MXO2 and the lvt MXO1 does not leak into X} -300 -215 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 -450 0 0 {name=MXV1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 -480 0 1 {name=l57 lab=X}
C {lab_pin.sym} -320 -450 0 0 {name=l58 lab=AMP_XV}
C {lab_pin.sym} -280 -420 0 1 {name=l59 lab=VCM}
C {lab_pin.sym} -280 -450 0 1 {name=l60 lab=VSS}
T {minimum, only ever near VCM; lvt would leak into X} -240 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 -300 0 0 {name=MXV2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 -330 0 1 {name=l61 lab=VCM}
C {lab_pin.sym} -320 -300 0 0 {name=l62 lab=AMP_XV_N}
C {lab_pin.sym} -280 -270 0 1 {name=l63 lab=X}
C {lab_pin.sym} -280 -300 0 1 {name=l64 lab=VDD}
T {pairs the charge of MXV1} -240 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -300 -150 0 0 {name=MXO1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -280 -180 0 1 {name=l65 lab=X}
C {lab_pin.sym} -320 -150 0 0 {name=l66 lab=AMP_XO}
C {lab_pin.sym} -280 -120 0 1 {name=l67 lab=XM}
C {lab_pin.sym} -280 -150 0 1 {name=l68 lab=VSS}
T {lvt, minimum; a regular device barely conducts at VCM = 0.66 V, 1.62 V and -40 C} -240 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 0 0 0 {name=MXO2 L=0.15 W=1.26 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 -30 0 1 {name=l69 lab=XM}
C {lab_pin.sym} -320 0 0 0 {name=l70 lab=AMP_XO_N}
C {lab_pin.sym} -280 30 0 1 {name=l71 lab=X}
C {lab_pin.sym} -280 0 0 1 {name=l72 lab=VDD}
T {three widths in two fingers: its overlap charge, which grows with VDD, cancels the channel charge of MXO1 when AMP_XO falls; the shared drain keeps the junction on X small} -240 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -300 150 0 0 {name=MXO3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -280 120 0 1 {name=l73 lab=XM}
C {lab_pin.sym} -320 150 0 0 {name=l74 lab=AMP_XO}
C {lab_pin.sym} -280 180 0 1 {name=l75 lab=OUT}
C {lab_pin.sym} -280 150 0 1 {name=l76 lab=VSS}
T {lvt, as MXO1} -240 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 300 0 0 {name=MXO4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 270 0 1 {name=l77 lab=OUT}
C {lab_pin.sym} -320 300 0 0 {name=l78 lab=AMP_XO_N}
C {lab_pin.sym} -280 330 0 1 {name=l79 lab=XM}
C {lab_pin.sym} -280 300 0 1 {name=l80 lab=VDD}
T {minimum} -240 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 450 0 0 {name=MXO5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 420 0 1 {name=l81 lab=XM}
C {lab_pin.sym} -320 450 0 0 {name=l82 lab=AMP_XO_N}
C {lab_pin.sym} -280 480 0 1 {name=l83 lab=VCM}
C {lab_pin.sym} -280 450 0 1 {name=l84 lab=VSS}
T {minimum, XM to VCM while AMP_XO is low} -240 440 0 0 0.2 0.2 {}
T {Cf output plate switches} 400 -550 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -450 0 0 {name=MF0A L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -480 0 1 {name=l85 lab=BF0}
C {lab_pin.sym} 380 -450 0 0 {name=l86 lab=AMP_CF[0]}
C {lab_pin.sym} 420 -420 0 1 {name=l87 lab=OUT}
C {lab_pin.sym} 420 -450 0 1 {name=l88 lab=VSS}
T {lvt, OUT spans 0.4 to 1.2 V; 1 um keeps the switch pole of five units far above the loop} 460 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -300 0 0 {name=MF0B L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -330 0 1 {name=l89 lab=OUT}
C {lab_pin.sym} 380 -300 0 0 {name=l90 lab=AMP_CF_N[0]}
C {lab_pin.sym} 420 -270 0 1 {name=l91 lab=BF0}
C {lab_pin.sym} 420 -300 0 1 {name=l92 lab=VDD}
T {as the NMOS} 460 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -150 0 0 {name=MF0C L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -180 0 1 {name=l93 lab=BF0}
C {lab_pin.sym} 380 -150 0 0 {name=l94 lab=AMP_CF_N[0]}
C {lab_pin.sym} 420 -120 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 420 -150 0 1 {name=l96 lab=VSS}
T {plate to VSS, passes 0 V only} 460 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 -450 0 0 {name=MF1A L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 -480 0 1 {name=l97 lab=BF1}
C {lab_pin.sym} 880 -450 0 0 {name=l98 lab=AMP_CF[1]}
C {lab_pin.sym} 920 -420 0 1 {name=l99 lab=OUT}
C {lab_pin.sym} 920 -450 0 1 {name=l100 lab=VSS}
T {lvt, minimum for two or three units} 960 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -300 0 0 {name=MF1B L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 -330 0 1 {name=l101 lab=OUT}
C {lab_pin.sym} 880 -300 0 0 {name=l102 lab=AMP_CF_N[1]}
C {lab_pin.sym} 920 -270 0 1 {name=l103 lab=BF1}
C {lab_pin.sym} 920 -300 0 1 {name=l104 lab=VDD}
T {as the NMOS} 960 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -150 0 0 {name=MF1C L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -180 0 1 {name=l105 lab=BF1}
C {lab_pin.sym} 880 -150 0 0 {name=l106 lab=AMP_CF_N[1]}
C {lab_pin.sym} 920 -120 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 920 -150 0 1 {name=l108 lab=VSS}
T {plate to VSS, passes 0 V only} 960 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 -450 0 0 {name=MF2A L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 -480 0 1 {name=l109 lab=BF2}
C {lab_pin.sym} 1380 -450 0 0 {name=l110 lab=AMP_CF[2]}
C {lab_pin.sym} 1420 -420 0 1 {name=l111 lab=OUT}
C {lab_pin.sym} 1420 -450 0 1 {name=l112 lab=VSS}
T {lvt, minimum for two or three units} 1460 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -300 0 0 {name=MF2B L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 -330 0 1 {name=l113 lab=OUT}
C {lab_pin.sym} 1380 -300 0 0 {name=l114 lab=AMP_CF_N[2]}
C {lab_pin.sym} 1420 -270 0 1 {name=l115 lab=BF2}
C {lab_pin.sym} 1420 -300 0 1 {name=l116 lab=VDD}
T {as the NMOS} 1460 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -150 0 0 {name=MF2C L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -180 0 1 {name=l117 lab=BF2}
C {lab_pin.sym} 1380 -150 0 0 {name=l118 lab=AMP_CF_N[2]}
C {lab_pin.sym} 1420 -120 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 1420 -150 0 1 {name=l120 lab=VSS}
T {plate to VSS, passes 0 V only} 1460 -160 0 0 0.2 0.2 {}
C {capa.sym} 400 150 0 0 {name=CW1 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 400 120 0 1 {name=l121 lab=X}
C {lab_pin.sym} 400 180 0 1 {name=l122 lab=VSS}
T {wire estimate, X over 20 units} 440 140 0 0 0.2 0.2 {}
C {capa.sym} 600 150 0 0 {name=CW2 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 600 120 0 1 {name=l123 lab=BS}
C {lab_pin.sym} 600 180 0 1 {name=l124 lab=VSS}
T {wire estimate, Cs input plate} 640 140 0 0 0.2 0.2 {}
C {capa.sym} 800 150 0 0 {name=CW3 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 800 120 0 1 {name=l125 lab=BF0}
C {lab_pin.sym} 800 180 0 1 {name=l126 lab=VSS}
T {wire estimates, Cf plates} 840 140 0 0 0.2 0.2 {}
C {capa.sym} 1000 150 0 0 {name=CW4 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1000 120 0 1 {name=l127 lab=BF1}
C {lab_pin.sym} 1000 180 0 1 {name=l128 lab=VSS}
C {capa.sym} 1200 150 0 0 {name=CW5 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1200 120 0 1 {name=l129 lab=BF2}
C {lab_pin.sym} 1200 180 0 1 {name=l130 lab=VSS}
