v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=VB}
C {iopin.sym} -300 -170 0 0 {name=p2 lab=VDD}
C {iopin.sym} -300 -140 0 0 {name=p3 lab=D}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=M1 L=20 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l4 lab=m1_s1}
C {lab_pin.sym} -20 0 0 0 {name=l5 lab=VB}
C {lab_pin.sym} 20 -30 0 1 {name=l6 lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l7 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -150 0 0 0 {name=M1_1 L=20 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -130 30 0 1 {name=l12 lab=m1_s2}
C {lab_pin.sym} -170 0 0 0 {name=l13 lab=VB}
C {lab_pin.sym} -130 -30 0 1 {name=l14 lab=m1_s1}
C {lab_pin.sym} -130 0 0 1 {name=l15 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -300 0 0 0 {name=M1_2 L=20 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -280 30 0 1 {name=l16 lab=m1_s3}
C {lab_pin.sym} -320 0 0 0 {name=l17 lab=VB}
C {lab_pin.sym} -280 -30 0 1 {name=l18 lab=m1_s2}
C {lab_pin.sym} -280 0 0 1 {name=l19 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -450 0 0 0 {name=M1_3 L=20 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -430 30 0 1 {name=l20 lab=n1}
C {lab_pin.sym} -470 0 0 0 {name=l21 lab=VB}
C {lab_pin.sym} -430 -30 0 1 {name=l22 lab=m1_s3}
C {lab_pin.sym} -430 0 0 1 {name=l23 lab=VDD}
T {four 2 x 20 um in series (W/L 1/40, 160 um2) so the current matches to about 0.35% (one 1 x 20 um device: 1.1%)} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 120 0 0 {name=M2 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 150 0 1 {name=l8 lab=D}
C {lab_pin.sym} -20 120 0 0 {name=l9 lab=VB}
C {lab_pin.sym} 20 90 0 1 {name=l10 lab=n1}
C {lab_pin.sym} 20 120 0 1 {name=l11 lab=VDD}
T {wide and weak so a shared gate leaves about 0.35 V on M1} 60 110 0 0 0.2 0.2 {}
