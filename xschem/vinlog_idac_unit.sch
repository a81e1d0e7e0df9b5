v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=VB}
C {iopin.sym} -300 -170 0 0 {name=p2 lab=VDD}
C {iopin.sym} -300 -140 0 0 {name=p3 lab=D}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=M1 L=20 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l4 lab=n1}
C {lab_pin.sym} -20 0 0 0 {name=l5 lab=VB}
C {lab_pin.sym} 20 -30 0 1 {name=l6 lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l7 lab=VDD}
T {20 um2 and Vov near 0.2 V for about 1% unit match} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 120 0 0 {name=M2 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 150 0 1 {name=l8 lab=D}
C {lab_pin.sym} -20 120 0 0 {name=l9 lab=VB}
C {lab_pin.sym} 20 90 0 1 {name=l10 lab=n1}
C {lab_pin.sym} 20 120 0 1 {name=l11 lab=VDD}
T {wide and weak so a shared gate leaves about 0.35 V on M1} 60 110 0 0 0.2 0.2 {}
