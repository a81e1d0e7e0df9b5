v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -560 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -520 0 0 {name=p3 lab=IDET}
C {ipin.sym} -400 -480 0 0 {name=p4 lab=DET_EN}
C {ipin.sym} -400 -440 0 0 {name=p5 lab=DET_EN_N}
C {ipin.sym} -400 -400 0 0 {name=p6 lab=INL}
C {ipin.sym} -400 -360 0 0 {name=p7 lab=INR}
C {opin.sym} -400 -320 0 0 {name=p8 lab=DONE}
T {skewed differential pair} 0 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -600 0 0 {name=MBIAS L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -630 0 0 {name=l9 sig_type=std_logic lab=IDET}
C {lab_pin.sym} -20 -600 0 0 {name=l10 sig_type=std_logic lab=IDET}
C {lab_pin.sym} 20 -570 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -600 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {IDET diode} 40 -580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -600 0 0 {name=MTAIL L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -630 0 0 {name=l13 sig_type=std_logic lab=PAIR}
C {lab_pin.sym} 380 -600 0 0 {name=l14 sig_type=std_logic lab=IDET}
C {lab_pin.sym} 420 -570 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 -600 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {100 nA, off with IDET} 440 -580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -350 0 0 {name=MINR L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -380 0 0 {name=l17 sig_type=std_logic lab=MIRROR}
C {lab_pin.sym} -20 -350 0 0 {name=l18 sig_type=std_logic lab=INR}
C {lab_pin.sym} 20 -320 0 0 {name=l19 sig_type=std_logic lab=PAIR}
C {lab_pin.sym} 20 -350 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {equal to MINL, so the enable kicks both latch nodes alike} 40 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -350 0 0 {name=MINL L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -380 0 0 {name=l21 sig_type=std_logic lab=TRIP}
C {lab_pin.sym} 380 -350 0 0 {name=l22 sig_type=std_logic lab=INL}
C {lab_pin.sym} 420 -320 0 0 {name=l23 sig_type=std_logic lab=PAIR}
C {lab_pin.sym} 420 -350 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {long, moderate inversion widens the threshold} 440 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -600 0 0 {name=MLOAD L=2 W=5.04 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -570 0 0 {name=l25 sig_type=std_logic lab=MIRROR}
C {lab_pin.sym} 780 -600 0 0 {name=l26 sig_type=std_logic lab=MIRROR}
C {lab_pin.sym} 820 -630 0 0 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 -600 0 0 {name=l28 sig_type=std_logic lab=VDD}
T {mirror 12:1 sets the threshold, INR about 100 mV above INL} 840 -580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -600 0 0 {name=MOUT L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -570 0 0 {name=l29 sig_type=std_logic lab=TRIP}
C {lab_pin.sym} 1180 -600 0 0 {name=l30 sig_type=std_logic lab=MIRROR}
C {lab_pin.sym} 1220 -630 0 0 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 -600 0 0 {name=l32 sig_type=std_logic lab=VDD}
T {one twelfth of MLOAD} 1240 -580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -350 0 0 {name=MCLR L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -380 0 0 {name=l33 sig_type=std_logic lab=TRIP}
C {lab_pin.sym} 780 -350 0 0 {name=l34 sig_type=std_logic lab=DET_EN_N}
C {lab_pin.sym} 820 -320 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 -350 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {holds TRIP low while off} 840 -330 0 0 0.2 0.2 {}
T {starved gain stage} 0 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -50 0 0 {name=MGAIN L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -20 0 0 {name=l37 sig_type=std_logic lab=TRIP_N}
C {lab_pin.sym} -20 -50 0 0 {name=l38 sig_type=std_logic lab=TRIP}
C {lab_pin.sym} 20 -80 0 0 {name=l39 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -50 0 0 {name=l40 sig_type=std_logic lab=VDD}
T {lvt: still on with TRIP near 1.1 V at the fast corner} 40 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -50 0 0 {name=MSINK L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -80 0 0 {name=l41 sig_type=std_logic lab=TRIP_N}
C {lab_pin.sym} 380 -50 0 0 {name=l42 sig_type=std_logic lab=IDET}
C {lab_pin.sym} 420 -20 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 -50 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {100 nA, so TRIP_N swings rail to rail} 440 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -50 0 0 {name=MSET L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -20 0 0 {name=l45 sig_type=std_logic lab=TRIP_N}
C {lab_pin.sym} 780 -50 0 0 {name=l46 sig_type=std_logic lab=DET_EN}
C {lab_pin.sym} 820 -80 0 0 {name=l47 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 -50 0 0 {name=l48 sig_type=std_logic lab=VDD}
T {holds TRIP_N high while off} 840 -30 0 0 0.2 0.2 {}
T {output logic} 0 150 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 100 250 0 0 {name=x1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 60 250 0 0 {name=l49 sig_type=std_logic lab=TRIP_N}
C {lab_pin.sym} 140 250 0 0 {name=l50 sig_type=std_logic lab=RESOLVED}
T {full levels from here on} 60 290 0 0 0.2 0.2 {}
C {sky130_stdcells/and2_1.sym} 400 250 0 0 {name=x2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 340 230 0 0 {name=l51 sig_type=std_logic lab=RESOLVED}
C {lab_pin.sym} 340 270 0 0 {name=l52 sig_type=std_logic lab=DET_EN}
C {lab_pin.sym} 460 250 0 0 {name=l53 sig_type=std_logic lab=GATED}
T {DONE only while enabled} 360 290 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_2.sym} 700 250 0 0 {name=x3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 660 250 0 0 {name=l54 sig_type=std_logic lab=GATED}
C {lab_pin.sym} 740 250 0 0 {name=l55 sig_type=std_logic lab=DONE}
T {drives the controller input} 660 290 0 0 0.2 0.2 {}
C {capa.sym} 1000 250 0 0 {name=CW0 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1000 220 0 0 {name=l56 sig_type=std_logic lab=TRIP}
C {lab_pin.sym} 1000 280 0 0 {name=l57 sig_type=std_logic lab=VSS}
T {wire estimates} 1020 280 0 0 0.2 0.2 {}
C {capa.sym} 1200 250 0 0 {name=CW1 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1200 220 0 0 {name=l58 sig_type=std_logic lab=TRIP_N}
C {lab_pin.sym} 1200 280 0 0 {name=l59 sig_type=std_logic lab=VSS}
C {capa.sym} 1400 250 0 0 {name=CW2 m=1 value=5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1400 220 0 0 {name=l60 sig_type=std_logic lab=PAIR}
C {lab_pin.sym} 1400 280 0 0 {name=l61 sig_type=std_logic lab=VSS}
