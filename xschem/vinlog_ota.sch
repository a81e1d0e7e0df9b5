v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1200 -900 0 0 {name=p1 lab=VDD}
C {iopin.sym} -1200 -870 0 0 {name=p2 lab=VSS}
C {iopin.sym} -1200 -840 0 0 {name=p3 lab=IOTA}
C {ipin.sym} -1200 -810 0 0 {name=p4 lab=OTA_EN}
C {ipin.sym} -1200 -780 0 0 {name=p5 lab=OTA_EN_N}
C {ipin.sym} -1200 -750 0 0 {name=p6 lab=INP}
C {ipin.sym} -1200 -720 0 0 {name=p7 lab=INN}
C {opin.sym} -1200 -690 0 0 {name=p8 lab=OUT}
T {bias from IOTA} -800 -1000 0 0 0.3 0.3 {}
T {branches of 35 to 50 nA} -800 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -800 -700 0 0 {name=MB1 L=2 W=1 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -780 -730 0 1 {name=l1 lab=IOTA}
C {lab_pin.sym} -820 -700 0 0 {name=l2 lab=IOTA}
C {lab_pin.sym} -780 -670 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} -780 -700 0 1 {name=l4 lab=VSS}
T {IOTA diode, two units so each branch is one unit} -740 -710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -800 -550 0 0 {name=MB2 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -780 -580 0 1 {name=l5 lab=VBP1}
C {lab_pin.sym} -820 -550 0 0 {name=l6 lab=IOTA}
C {lab_pin.sym} -780 -520 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} -780 -550 0 1 {name=l8 lab=VSS}
T {one unit into the tail reference} -740 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -800 -850 0 0 {name=MB3 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -780 -880 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} -820 -850 0 0 {name=l10 lab=VBP1}
C {lab_pin.sym} -780 -820 0 1 {name=l11 lab=VBP1}
C {lab_pin.sym} -780 -850 0 1 {name=l12 lab=VDD}
T {tail reference, one tail unit} -740 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -800 -400 0 0 {name=MB4 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -780 -430 0 1 {name=l13 lab=VBP2}
C {lab_pin.sym} -820 -400 0 0 {name=l14 lab=IOTA}
C {lab_pin.sym} -780 -370 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} -780 -400 0 1 {name=l16 lab=VSS}
T {one unit for the PMOS cascode line} -740 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -800 -250 0 0 {name=MB5 L=16 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -780 -280 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} -820 -250 0 0 {name=l18 lab=VBP2}
C {lab_pin.sym} -780 -220 0 1 {name=l19 lab=VBP2}
C {lab_pin.sym} -780 -250 0 1 {name=l20 lab=VDD}
T {weak diode, 0.1 to 0.23 V across MM1 and MM2 over the corners} -740 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -800 -100 0 0 {name=MB6 L=1.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -780 -130 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} -820 -100 0 0 {name=l22 lab=VBP1}
C {lab_pin.sym} -780 -70 0 1 {name=l23 lab=VBN2}
C {lab_pin.sym} -780 -100 0 1 {name=l24 lab=VDD}
T {L = 1.5, about 35 nA for the NMOS cascode line; a full unit puts the OTA over 3 uA when fast} -740 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -800 50 0 0 {name=MB7 L=16 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -780 20 0 1 {name=l25 lab=VBN2}
C {lab_pin.sym} -820 50 0 0 {name=l26 lab=VBN2}
C {lab_pin.sym} -780 80 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} -780 50 0 1 {name=l28 lab=VSS}
T {weak diode, fold nodes at 0.15 to 0.17 V} -740 40 0 0 0.2 0.2 {}
T {enable switches} -800 200 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} -800 300 0 0 {name=ME1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -780 270 0 1 {name=l29 lab=IOTA}
C {lab_pin.sym} -820 300 0 0 {name=l30 lab=OTA_EN_N}
C {lab_pin.sym} -780 330 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} -780 300 0 1 {name=l32 lab=VSS}
T {minimum, holds the NMOS lines off} -740 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -800 450 0 0 {name=ME2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -780 420 0 1 {name=l33 lab=VBN2}
C {lab_pin.sym} -820 450 0 0 {name=l34 lab=OTA_EN_N}
C {lab_pin.sym} -780 480 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} -780 450 0 1 {name=l36 lab=VSS}
T {minimum} -740 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -800 600 0 0 {name=ME3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -780 570 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} -820 600 0 0 {name=l38 lab=OTA_EN}
C {lab_pin.sym} -780 630 0 1 {name=l39 lab=VBP1}
C {lab_pin.sym} -780 600 0 1 {name=l40 lab=VDD}
T {minimum, holds the tail off} -740 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -800 750 0 0 {name=ME4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -780 720 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} -820 750 0 0 {name=l42 lab=OTA_EN}
C {lab_pin.sym} -780 780 0 1 {name=l43 lab=VBP2}
C {lab_pin.sym} -780 750 0 1 {name=l44 lab=VDD}
T {minimum} -740 740 0 0 0.2 0.2 {}
T {recycling folded cascode} 0 -1000 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -850 0 0 {name=MT L=1 W=1 nf=1 mult=31 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -880 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} -20 -850 0 0 {name=l50 lab=VBP1}
C {lab_pin.sym} 20 -820 0 1 {name=l51 lab=TAIL}
C {lab_pin.sym} 20 -850 0 1 {name=l52 lab=VDD}
T {31 units, about 1.7 uA; short so VBP1 settles early in the tick} 60 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -700 0 0 {name=MI1A L=1 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -730 0 1 {name=l53 lab=TAIL}
C {lab_pin.sym} -20 -700 0 0 {name=l54 lab=INP}
C {lab_pin.sym} 20 -670 0 1 {name=l55 lab=D1}
C {lab_pin.sym} 20 -700 0 1 {name=l56 lab=TAIL}
T {lvt, body on TAIL: fits above 0.6 V at 1.62 V and -40 C; one 10 um unit into the recycling diode keeps the load on X small} 60 -710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -550 0 0 {name=MI1B L=1 W=10 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -580 0 1 {name=l57 lab=TAIL}
C {lab_pin.sym} -20 -550 0 0 {name=l58 lab=INP}
C {lab_pin.sym} 20 -520 0 1 {name=l59 lab=F1}
C {lab_pin.sym} 20 -550 0 1 {name=l60 lab=TAIL}
T {three input units into the fold; a 1:3 split gives more gm per supply current than an even one} 60 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -400 0 0 {name=MI2A L=1 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l61 lab=TAIL}
C {lab_pin.sym} -20 -400 0 0 {name=l62 lab=INN}
C {lab_pin.sym} 20 -370 0 1 {name=l63 lab=D2}
C {lab_pin.sym} 20 -400 0 1 {name=l64 lab=TAIL}
T {as MI1A} 60 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -250 0 0 {name=MI2B L=1 W=10 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -280 0 1 {name=l65 lab=TAIL}
C {lab_pin.sym} -20 -250 0 0 {name=l66 lab=INN}
C {lab_pin.sym} 20 -220 0 1 {name=l67 lab=F2}
C {lab_pin.sym} 20 -250 0 1 {name=l68 lab=TAIL}
T {as MI1B} 60 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=MR1 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l69 lab=D1}
C {lab_pin.sym} -20 -100 0 0 {name=l70 lab=D1}
C {lab_pin.sym} 20 -70 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 20 -100 0 1 {name=l72 lab=VSS}
T {recycling mirror 1:5, leaves 10 to 16% of the tail in each fold; the output slews at 2.5 to 4.7 uA} 60 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 50 0 0 {name=MR2 L=1 W=2 nf=1 mult=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 20 0 1 {name=l73 lab=F2}
C {lab_pin.sym} -20 50 0 0 {name=l74 lab=D1}
C {lab_pin.sym} 20 80 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 20 50 0 1 {name=l76 lab=VSS}
T {five units} 60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MR3 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l77 lab=D2}
C {lab_pin.sym} -20 200 0 0 {name=l78 lab=D2}
C {lab_pin.sym} 20 230 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 20 200 0 1 {name=l80 lab=VSS}
T {as MR1} 60 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 350 0 0 {name=MR4 L=1 W=2 nf=1 mult=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 320 0 1 {name=l81 lab=F1}
C {lab_pin.sym} -20 350 0 0 {name=l82 lab=D2}
C {lab_pin.sym} 20 380 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 20 350 0 1 {name=l84 lab=VSS}
T {as MR2} 60 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -100 0 0 {name=MC1 L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -130 0 1 {name=l85 lab=MIR}
C {lab_pin.sym} 780 -100 0 0 {name=l86 lab=VBN2}
C {lab_pin.sym} 820 -70 0 1 {name=l87 lab=F1}
C {lab_pin.sym} 820 -100 0 1 {name=l88 lab=VSS}
T {lvt and wide, so F1 and F2 stay up while slewing} 860 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 50 0 0 {name=MC2 L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 20 0 1 {name=l89 lab=OUT}
C {lab_pin.sym} 780 50 0 0 {name=l90 lab=VBN2}
C {lab_pin.sym} 820 80 0 1 {name=l91 lab=F2}
C {lab_pin.sym} 820 50 0 1 {name=l92 lab=VSS}
T {as MC1} 860 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -850 0 0 {name=MM1 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -880 0 1 {name=l93 lab=VDD}
C {lab_pin.sym} 780 -850 0 0 {name=l94 lab=MIR}
C {lab_pin.sym} 820 -820 0 1 {name=l95 lab=P1}
C {lab_pin.sym} 820 -850 0 1 {name=l96 lab=VDD}
T {low-voltage cascode mirror, 0.15 to 0.3 uA a side} 860 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -700 0 0 {name=MM2 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -730 0 1 {name=l97 lab=VDD}
C {lab_pin.sym} 780 -700 0 0 {name=l98 lab=MIR}
C {lab_pin.sym} 820 -670 0 1 {name=l99 lab=P2}
C {lab_pin.sym} 820 -700 0 1 {name=l100 lab=VDD}
T {as MM1} 860 -710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -550 0 0 {name=MC3 L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -580 0 1 {name=l101 lab=P1}
C {lab_pin.sym} 780 -550 0 0 {name=l102 lab=VBP2}
C {lab_pin.sym} 820 -520 0 1 {name=l103 lab=MIR}
C {lab_pin.sym} 820 -550 0 1 {name=l104 lab=VDD}
T {wide; the gain holds for OUT from 0.15 to 1.5 V at 1.62 V} 860 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -400 0 0 {name=MC4 L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -430 0 1 {name=l105 lab=P2}
C {lab_pin.sym} 780 -400 0 0 {name=l106 lab=VBP2}
C {lab_pin.sym} 820 -370 0 1 {name=l107 lab=OUT}
C {lab_pin.sym} 820 -400 0 1 {name=l108 lab=VDD}
T {as MC3} 860 -410 0 0 0.2 0.2 {}
C {capa.sym} 800 300 0 0 {name=CW1 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 800 270 0 1 {name=l109 lab=OUT}
C {lab_pin.sym} 800 330 0 1 {name=l110 lab=VSS}
T {wire estimate, OUT} 840 290 0 0 0.2 0.2 {}
C {capa.sym} 800 450 0 0 {name=CW2 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 800 420 0 1 {name=l111 lab=INN}
C {lab_pin.sym} 800 480 0 1 {name=l112 lab=VSS}
T {wire estimate, INN} 840 440 0 0 0.2 0.2 {}
