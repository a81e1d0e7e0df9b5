v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -1000 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -960 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -920 0 0 {name=p3 lab=ILAT}
C {iopin.sym} -400 -880 0 0 {name=p4 lab=SENSE_P}
C {iopin.sym} -400 -840 0 0 {name=p5 lab=SENSE_N}
C {iopin.sym} -400 -800 0 0 {name=p6 lab=VCAL}
C {ipin.sym} -400 -760 0 0 {name=p7 lab=LAT_EN}
C {ipin.sym} -400 -720 0 0 {name=p8 lab=LAT_EN_N}
C {ipin.sym} -400 -680 0 0 {name=p9 lab=LAT_AZ}
C {ipin.sym} -400 -640 0 0 {name=p10 lab=LAT_AZ_N}
C {ipin.sym} -400 -600 0 0 {name=p11 lab=LAT_ST}
C {ipin.sym} -400 -560 0 0 {name=p12 lab=LAT_ST_N}
C {ipin.sym} -400 -520 0 0 {name=p13 lab=LAT_SP}
C {ipin.sym} -400 -480 0 0 {name=p14 lab=LAT_SP_N}
C {ipin.sym} -400 -440 0 0 {name=p15 lab=LAT_SC0}
C {ipin.sym} -400 -400 0 0 {name=p16 lab=LAT_SC0_N}
C {ipin.sym} -400 -360 0 0 {name=p17 lab=LAT_SC7}
C {ipin.sym} -400 -320 0 0 {name=p18 lab=LAT_SC7_N}
C {ipin.sym} -400 -280 0 0 {name=p19 lab=LAT_SN0}
C {ipin.sym} -400 -240 0 0 {name=p20 lab=LAT_SN0_N}
C {ipin.sym} -400 -200 0 0 {name=p21 lab=LAT_SN7}
C {ipin.sym} -400 -160 0 0 {name=p22 lab=LAT_SN7_N}
C {opin.sym} -400 -120 0 0 {name=p23 lab=OUTL}
C {opin.sym} -400 -80 0 0 {name=p24 lab=OUTR}
T {bias and tail} 0 -1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -1000 0 0 {name=MBIAS L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -1030 0 0 {name=l25 sig_type=std_logic lab=ILAT}
C {lab_pin.sym} -20 -1000 0 0 {name=l26 sig_type=std_logic lab=ILAT}
C {lab_pin.sym} 20 -970 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -1000 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {ILAT diode, long L so the tail copies it} 40 -980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -1000 0 0 {name=MTAIL L=4 W=1 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -1030 0 0 {name=l29 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 380 -1000 0 0 {name=l30 sig_type=std_logic lab=ILAT}
C {lab_pin.sym} 420 -970 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 -1000 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {16 x ILAT: tau near 1.3 us, and the tail carries the swing of a 40 mV residue} 440 -980 0 0 0.2 0.2 {}
T {cross-coupled inverters} 0 -800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -700 0 0 {name=MPL L=2 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -670 0 0 {name=l33 sig_type=std_logic lab=OUTL}
C {lab_pin.sym} -20 -700 0 0 {name=l34 sig_type=std_logic lab=GATEL}
C {lab_pin.sym} 20 -730 0 0 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -700 0 0 {name=l36 sig_type=std_logic lab=VDD}
T {lvt for tail headroom at 1.62 V, wide so auto-zero settles in a tick} 40 -680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -500 0 0 {name=MNL L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -530 0 0 {name=l37 sig_type=std_logic lab=OUTL}
C {lab_pin.sym} -20 -500 0 0 {name=l38 sig_type=std_logic lab=GATEL}
C {lab_pin.sym} 20 -470 0 0 {name=l39 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 20 -500 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {lvt for tail headroom at 1.62 V} 40 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -700 0 0 {name=MPR L=2 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -670 0 0 {name=l41 sig_type=std_logic lab=OUTR}
C {lab_pin.sym} 380 -700 0 0 {name=l42 sig_type=std_logic lab=GATER}
C {lab_pin.sym} 420 -730 0 0 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 -700 0 0 {name=l44 sig_type=std_logic lab=VDD}
T {matches MPL} 440 -680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -500 0 0 {name=MNR L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -530 0 0 {name=l45 sig_type=std_logic lab=OUTR}
C {lab_pin.sym} 380 -500 0 0 {name=l46 sig_type=std_logic lab=GATER}
C {lab_pin.sym} 420 -470 0 0 {name=l47 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 420 -500 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {matches MNL} 440 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -700 0 0 {name=CCL model=cap_mim_m3_1 W=28.9 L=28.9 MF=6 spiceprefix=X}
C {lab_pin.sym} 800 -730 0 0 {name=l49 sig_type=std_logic lab=GATEL}
C {lab_pin.sym} 800 -670 0 0 {name=l50 sig_type=std_logic lab=OUTR}
T {with CCL2, 20.3 pF against the auto-zero switches' kT/C on GATEL} 840 -670 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -500 0 0 {name=CCR model=cap_mim_m3_1 W=28.9 L=28.9 MF=6 spiceprefix=X}
C {lab_pin.sym} 800 -530 0 0 {name=l51 sig_type=std_logic lab=GATER}
C {lab_pin.sym} 800 -470 0 0 {name=l52 sig_type=std_logic lab=OUTL}
T {with CCR2, matches CCL} 840 -470 0 0 0.2 0.2 {}
T {auto-zero switches} 0 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -250 0 0 {name=MAZNL L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -280 0 0 {name=l53 sig_type=std_logic lab=GATEL}
C {lab_pin.sym} -20 -250 0 0 {name=l54 sig_type=std_logic lab=LAT_AZ}
C {lab_pin.sym} 20 -220 0 0 {name=l55 sig_type=std_logic lab=OUTL}
C {lab_pin.sym} 20 -250 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {small, little charge on GATEL} 40 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -250 0 0 {name=MAZPL L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -220 0 0 {name=l57 sig_type=std_logic lab=GATEL}
C {lab_pin.sym} 380 -250 0 0 {name=l58 sig_type=std_logic lab=LAT_AZ_N}
C {lab_pin.sym} 420 -280 0 0 {name=l59 sig_type=std_logic lab=OUTL}
C {lab_pin.sym} 420 -250 0 0 {name=l60 sig_type=std_logic lab=VDD}
T {small, little charge on GATEL} 440 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -250 0 0 {name=MAZNR L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -280 0 0 {name=l61 sig_type=std_logic lab=GATER}
C {lab_pin.sym} 780 -250 0 0 {name=l62 sig_type=std_logic lab=LAT_AZ}
C {lab_pin.sym} 820 -220 0 0 {name=l63 sig_type=std_logic lab=OUTR}
C {lab_pin.sym} 820 -250 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {matches MAZNL} 840 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -250 0 0 {name=MAZPR L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -220 0 0 {name=l65 sig_type=std_logic lab=GATER}
C {lab_pin.sym} 1180 -250 0 0 {name=l66 sig_type=std_logic lab=LAT_AZ_N}
C {lab_pin.sym} 1220 -280 0 0 {name=l67 sig_type=std_logic lab=OUTR}
C {lab_pin.sym} 1220 -250 0 0 {name=l68 sig_type=std_logic lab=VDD}
T {matches MAZPL} 1240 -230 0 0 0.2 0.2 {}
T {idle clamps} 0 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MHOLDL L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l69 sig_type=std_logic lab=GATEL}
C {lab_pin.sym} -20 0 0 0 {name=l70 sig_type=std_logic lab=LAT_EN}
C {lab_pin.sym} 20 -30 0 0 {name=l71 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l72 sig_type=std_logic lab=VDD}
T {gates high while off, long so that it leaks little onto the floating gate when hot, wide so that the gate reaches VDD before the inverter conducts long into MRSTL through CCL} 40 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MHOLDR L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 30 0 0 {name=l73 sig_type=std_logic lab=GATER}
C {lab_pin.sym} 380 0 0 0 {name=l74 sig_type=std_logic lab=LAT_EN}
C {lab_pin.sym} 420 -30 0 0 {name=l75 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 0 0 0 {name=l76 sig_type=std_logic lab=VDD}
T {matches MHOLDL} 440 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MRSTL L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l77 sig_type=std_logic lab=OUTL}
C {lab_pin.sym} 780 0 0 0 {name=l78 sig_type=std_logic lab=LAT_EN_N}
C {lab_pin.sym} 820 30 0 0 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 0 0 0 {name=l80 sig_type=std_logic lab=VSS}
T {outputs low while off, so auto-zero comes up on the strong PMOS} 840 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MRSTR L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l81 sig_type=std_logic lab=OUTR}
C {lab_pin.sym} 1180 0 0 0 {name=l82 sig_type=std_logic lab=LAT_EN_N}
C {lab_pin.sym} 1220 30 0 0 {name=l83 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 0 0 0 {name=l84 sig_type=std_logic lab=VSS}
T {matches MRSTL} 1240 20 0 0 0.2 0.2 {}
T {attenuating capacitors} 1300 -1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 -1000 0 0 {name=CATTL model=cap_mim_m3_1 W=29.12 L=29.12 MF=7 spiceprefix=X}
C {lab_pin.sym} 1300 -1030 0 0 {name=l85 sig_type=std_logic lab=OUTL}
C {lab_pin.sym} 1300 -970 0 0 {name=l86 sig_type=std_logic lab=VSS}
T {with CATTL2 stacked over it, CTRIM and C_S: 27.5 x C_S extracted} 1340 -970 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 -1000 0 0 {name=CTRIM model=cap_mim_m3_1 W=24.32 L=24.32 MF=1 spiceprefix=X}
C {lab_pin.sym} 1700 -1030 0 0 {name=l87 sig_type=std_logic lab=OUTL}
C {lab_pin.sym} 1700 -970 0 0 {name=l88 sig_type=std_logic lab=VSS}
T {with CTRIM2, sets extracted OUTL to 27.5 x C_S} 1740 -970 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 -1000 0 0 {name=CATTR model=cap_mim_m3_1 W=29.12 L=29.12 MF=8 spiceprefix=X}
C {lab_pin.sym} 2100 -1030 0 0 {name=l89 sig_type=std_logic lab=OUTR}
C {lab_pin.sym} 2100 -970 0 0 {name=l90 sig_type=std_logic lab=VSS}
T {with CATTR2, balances extracted OUTL within 1%} 2140 -970 0 0 0.2 0.2 {}
T {C_S, 8 units of 125 fF} 1300 -800 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 -700 0 0 {name=CS0 model=cap_mim_m3_1 W=7.75 L=7.75 MF=1 spiceprefix=X}
C {lab_pin.sym} 1300 -730 0 0 {name=l91 sig_type=std_logic lab=TOP}
C {lab_pin.sym} 1300 -670 0 0 {name=l92 sig_type=std_logic lab=BOT0}
T {unit 0, 5 mV calibration} 1340 -670 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 -700 0 0 {name=CS1 model=cap_mim_m3_1 W=7.75 L=7.75 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 -730 0 0 {name=l93 sig_type=std_logic lab=TOP}
C {lab_pin.sym} 1500 -670 0 0 {name=l94 sig_type=std_logic lab=BOT7}
T {unit 1} 1540 -670 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 -700 0 0 {name=CS2 model=cap_mim_m3_1 W=7.75 L=7.75 MF=1 spiceprefix=X}
C {lab_pin.sym} 1700 -730 0 0 {name=l95 sig_type=std_logic lab=TOP}
C {lab_pin.sym} 1700 -670 0 0 {name=l96 sig_type=std_logic lab=BOT7}
T {unit 2} 1740 -670 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 -700 0 0 {name=CS3 model=cap_mim_m3_1 W=7.75 L=7.75 MF=1 spiceprefix=X}
C {lab_pin.sym} 1900 -730 0 0 {name=l97 sig_type=std_logic lab=TOP}
C {lab_pin.sym} 1900 -670 0 0 {name=l98 sig_type=std_logic lab=BOT7}
T {unit 3} 1940 -670 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 -700 0 0 {name=CS4 model=cap_mim_m3_1 W=7.75 L=7.75 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 -730 0 0 {name=l99 sig_type=std_logic lab=TOP}
C {lab_pin.sym} 2100 -670 0 0 {name=l100 sig_type=std_logic lab=BOT7}
T {unit 4} 2140 -670 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2300 -700 0 0 {name=CS5 model=cap_mim_m3_1 W=7.75 L=7.75 MF=1 spiceprefix=X}
C {lab_pin.sym} 2300 -730 0 0 {name=l101 sig_type=std_logic lab=TOP}
C {lab_pin.sym} 2300 -670 0 0 {name=l102 sig_type=std_logic lab=BOT7}
T {unit 5} 2340 -670 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 -700 0 0 {name=CS6 model=cap_mim_m3_1 W=7.75 L=7.75 MF=1 spiceprefix=X}
C {lab_pin.sym} 2500 -730 0 0 {name=l103 sig_type=std_logic lab=TOP}
C {lab_pin.sym} 2500 -670 0 0 {name=l104 sig_type=std_logic lab=BOT7}
T {unit 6} 2540 -670 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 -700 0 0 {name=CS7 model=cap_mim_m3_1 W=7.75 L=7.75 MF=1 spiceprefix=X}
C {lab_pin.sym} 2700 -730 0 0 {name=l105 sig_type=std_logic lab=TOP}
C {lab_pin.sym} 2700 -670 0 0 {name=l106 sig_type=std_logic lab=BOT7}
T {unit 7} 2740 -670 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 -450 0 0 {name=MSTN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 -480 0 0 {name=l107 sig_type=std_logic lab=TOP}
C {lab_pin.sym} 1280 -450 0 0 {name=l108 sig_type=std_logic lab=LAT_ST}
C {lab_pin.sym} 1320 -420 0 0 {name=l109 sig_type=std_logic lab=OUTL}
C {lab_pin.sym} 1320 -450 0 0 {name=l110 sig_type=std_logic lab=VSS}
T {small: injection onto OUTL stays below 0.1 mV} 1340 -430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 -450 0 0 {name=MSTP L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1720 -420 0 0 {name=l111 sig_type=std_logic lab=TOP}
C {lab_pin.sym} 1680 -450 0 0 {name=l112 sig_type=std_logic lab=LAT_ST_N}
C {lab_pin.sym} 1720 -480 0 0 {name=l113 sig_type=std_logic lab=OUTL}
C {lab_pin.sym} 1720 -450 0 0 {name=l114 sig_type=std_logic lab=VDD}
T {passes OUTL near 1.6 V at the fast corner} 1740 -430 0 0 0.2 0.2 {}
T {bottom-plate switches} 1300 -300 0 0 0.2 0.2 {}
T {lvt, so that 0.2 to 1.1 V passes at 1.62 V} 1700 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 -200 0 0 {name=MNSP0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 -230 0 0 {name=l115 sig_type=std_logic lab=BOT0}
C {lab_pin.sym} 1280 -200 0 0 {name=l116 sig_type=std_logic lab=LAT_SP}
C {lab_pin.sym} 1320 -170 0 0 {name=l117 sig_type=std_logic lab=SENSE_P}
C {lab_pin.sym} 1320 -200 0 0 {name=l118 sig_type=std_logic lab=VSS}
T {one unit} 1340 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 0 0 0 {name=MPSP0 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 30 0 0 {name=l119 sig_type=std_logic lab=BOT0}
C {lab_pin.sym} 1280 0 0 0 {name=l120 sig_type=std_logic lab=LAT_SP_N}
C {lab_pin.sym} 1320 -30 0 0 {name=l121 sig_type=std_logic lab=SENSE_P}
C {lab_pin.sym} 1320 0 0 0 {name=l122 sig_type=std_logic lab=VDD}
T {passes the upper half of the range} 1340 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 -200 0 0 {name=MNSC0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1720 -230 0 0 {name=l123 sig_type=std_logic lab=BOT0}
C {lab_pin.sym} 1680 -200 0 0 {name=l124 sig_type=std_logic lab=LAT_SC0}
C {lab_pin.sym} 1720 -170 0 0 {name=l125 sig_type=std_logic lab=VCAL}
C {lab_pin.sym} 1720 -200 0 0 {name=l126 sig_type=std_logic lab=VSS}
T {one unit} 1740 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 0 0 0 {name=MPSC0 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1720 30 0 0 {name=l127 sig_type=std_logic lab=BOT0}
C {lab_pin.sym} 1680 0 0 0 {name=l128 sig_type=std_logic lab=LAT_SC0_N}
C {lab_pin.sym} 1720 -30 0 0 {name=l129 sig_type=std_logic lab=VCAL}
C {lab_pin.sym} 1720 0 0 0 {name=l130 sig_type=std_logic lab=VDD}
T {passes the upper half of the range} 1740 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 -200 0 0 {name=MNSN0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 -230 0 0 {name=l131 sig_type=std_logic lab=BOT0}
C {lab_pin.sym} 2080 -200 0 0 {name=l132 sig_type=std_logic lab=LAT_SN0}
C {lab_pin.sym} 2120 -170 0 0 {name=l133 sig_type=std_logic lab=SENSE_N}
C {lab_pin.sym} 2120 -200 0 0 {name=l134 sig_type=std_logic lab=VSS}
T {one unit} 2140 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 0 0 0 {name=MPSN0 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 30 0 0 {name=l135 sig_type=std_logic lab=BOT0}
C {lab_pin.sym} 2080 0 0 0 {name=l136 sig_type=std_logic lab=LAT_SN0_N}
C {lab_pin.sym} 2120 -30 0 0 {name=l137 sig_type=std_logic lab=SENSE_N}
C {lab_pin.sym} 2120 0 0 0 {name=l138 sig_type=std_logic lab=VDD}
T {passes the upper half of the range} 2140 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2500 -200 0 0 {name=MNSP7 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2520 -230 0 0 {name=l139 sig_type=std_logic lab=BOT7}
C {lab_pin.sym} 2480 -200 0 0 {name=l140 sig_type=std_logic lab=LAT_SP}
C {lab_pin.sym} 2520 -170 0 0 {name=l141 sig_type=std_logic lab=SENSE_P}
C {lab_pin.sym} 2520 -200 0 0 {name=l142 sig_type=std_logic lab=VSS}
T {sized to its unit count} 2540 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2500 0 0 0 {name=MPSP7 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2520 30 0 0 {name=l143 sig_type=std_logic lab=BOT7}
C {lab_pin.sym} 2480 0 0 0 {name=l144 sig_type=std_logic lab=LAT_SP_N}
C {lab_pin.sym} 2520 -30 0 0 {name=l145 sig_type=std_logic lab=SENSE_P}
C {lab_pin.sym} 2520 0 0 0 {name=l146 sig_type=std_logic lab=VDD}
T {passes the upper half of the range} 2540 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2900 -200 0 0 {name=MNSC7 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2920 -230 0 0 {name=l147 sig_type=std_logic lab=BOT7}
C {lab_pin.sym} 2880 -200 0 0 {name=l148 sig_type=std_logic lab=LAT_SC7}
C {lab_pin.sym} 2920 -170 0 0 {name=l149 sig_type=std_logic lab=VCAL}
C {lab_pin.sym} 2920 -200 0 0 {name=l150 sig_type=std_logic lab=VSS}
T {sized to its unit count} 2940 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2900 0 0 0 {name=MPSC7 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2920 30 0 0 {name=l151 sig_type=std_logic lab=BOT7}
C {lab_pin.sym} 2880 0 0 0 {name=l152 sig_type=std_logic lab=LAT_SC7_N}
C {lab_pin.sym} 2920 -30 0 0 {name=l153 sig_type=std_logic lab=VCAL}
C {lab_pin.sym} 2920 0 0 0 {name=l154 sig_type=std_logic lab=VDD}
T {passes the upper half of the range} 2940 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3300 -200 0 0 {name=MNSN7 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3320 -230 0 0 {name=l155 sig_type=std_logic lab=BOT7}
C {lab_pin.sym} 3280 -200 0 0 {name=l156 sig_type=std_logic lab=LAT_SN7}
C {lab_pin.sym} 3320 -170 0 0 {name=l157 sig_type=std_logic lab=SENSE_N}
C {lab_pin.sym} 3320 -200 0 0 {name=l158 sig_type=std_logic lab=VSS}
T {sized to its unit count} 3340 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3300 0 0 0 {name=MPSN7 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3320 30 0 0 {name=l159 sig_type=std_logic lab=BOT7}
C {lab_pin.sym} 3280 0 0 0 {name=l160 sig_type=std_logic lab=LAT_SN7_N}
C {lab_pin.sym} 3320 -30 0 0 {name=l161 sig_type=std_logic lab=SENSE_N}
C {lab_pin.sym} 3320 0 0 0 {name=l162 sig_type=std_logic lab=VDD}
T {passes the upper half of the range} 3340 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_2.sym} 1500 -1000 0 0 {name=CATTL2 model=cap_mim_m3_2 W=29.12 L=29.12 MF=7 spiceprefix=X}
C {lab_pin.sym} 1500 -1030 0 0 {name=l400 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1500 -970 0 0 {name=l401 sig_type=std_logic lab=OUTL}
C {sky130_fd_pr/cap_mim_m3_2.sym} 1900 -1000 0 0 {name=CTRIM2 model=cap_mim_m3_2 W=24.32 L=24.32 MF=1 spiceprefix=X}
C {lab_pin.sym} 1900 -1030 0 0 {name=l402 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1900 -970 0 0 {name=l403 sig_type=std_logic lab=OUTL}
C {sky130_fd_pr/cap_mim_m3_2.sym} 2300 -1000 0 0 {name=CATTR2 model=cap_mim_m3_2 W=29.12 L=29.12 MF=8 spiceprefix=X}
C {lab_pin.sym} 2300 -1030 0 0 {name=l404 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2300 -970 0 0 {name=l405 sig_type=std_logic lab=OUTR}
C {sky130_fd_pr/cap_mim_m3_2.sym} 1000 -700 0 0 {name=CCL2 model=cap_mim_m3_2 W=28.9 L=28.9 MF=6 spiceprefix=X}
C {lab_pin.sym} 1000 -730 0 0 {name=l406 sig_type=std_logic lab=OUTR}
C {lab_pin.sym} 1000 -670 0 0 {name=l407 sig_type=std_logic lab=GATEL}
C {sky130_fd_pr/cap_mim_m3_2.sym} 1000 -500 0 0 {name=CCR2 model=cap_mim_m3_2 W=28.9 L=28.9 MF=6 spiceprefix=X}
C {lab_pin.sym} 1000 -530 0 0 {name=l408 sig_type=std_logic lab=OUTL}
C {lab_pin.sym} 1000 -470 0 0 {name=l409 sig_type=std_logic lab=GATER}
