v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=P}
C {devices/ipin.sym} -400 60 0 0 {name=p2 lab=T16}
C {devices/opin.sym} -400 120 0 0 {name=p3 lab=OUT}
C {devices/ipin.sym} -400 180 0 0 {name=p4 lab=ENP0}
C {devices/ipin.sym} -400 240 0 0 {name=p5 lab=ENP1}
C {devices/ipin.sym} -400 300 0 0 {name=p6 lab=ENP2}
C {devices/ipin.sym} -400 360 0 0 {name=p7 lab=ENP3}
C {devices/ipin.sym} -400 420 0 0 {name=p8 lab=ENP4}
C {devices/ipin.sym} -400 480 0 0 {name=p9 lab=ENP5}
C {devices/ipin.sym} -400 540 0 0 {name=p10 lab=ENPB0}
C {devices/ipin.sym} -400 600 0 0 {name=p11 lab=ENPB1}
C {devices/ipin.sym} -400 660 0 0 {name=p12 lab=ENPB2}
C {devices/ipin.sym} -400 720 0 0 {name=p13 lab=ENPB3}
C {devices/ipin.sym} -400 780 0 0 {name=p14 lab=ENPB4}
C {devices/ipin.sym} -400 840 0 0 {name=p15 lab=ENPB5}
C {devices/ipin.sym} -400 900 0 0 {name=p16 lab=ENL0}
C {devices/ipin.sym} -400 960 0 0 {name=p17 lab=ENL1}
C {devices/ipin.sym} -400 1020 0 0 {name=p18 lab=ENL2}
C {devices/ipin.sym} -400 1080 0 0 {name=p19 lab=ENL3}
C {devices/ipin.sym} -400 1140 0 0 {name=p20 lab=ENL4}
C {devices/ipin.sym} -400 1200 0 0 {name=p21 lab=ENL5}
C {devices/ipin.sym} -400 1260 0 0 {name=p22 lab=ENLB0}
C {devices/ipin.sym} -400 1320 0 0 {name=p23 lab=ENLB1}
C {devices/ipin.sym} -400 1380 0 0 {name=p24 lab=ENLB2}
C {devices/ipin.sym} -400 1440 0 0 {name=p25 lab=ENLB3}
C {devices/ipin.sym} -400 1500 0 0 {name=p26 lab=ENLB4}
C {devices/ipin.sym} -400 1560 0 0 {name=p27 lab=ENLB5}
C {devices/ipin.sym} -400 1620 0 0 {name=p28 lab=BP}
C {devices/ipin.sym} -400 1680 0 0 {name=p29 lab=BPB}
C {devices/ipin.sym} -400 1740 0 0 {name=p30 lab=BL}
C {devices/ipin.sym} -400 1800 0 0 {name=p31 lab=BLB}
C {devices/iopin.sym} -400 1860 0 0 {name=p32 lab=VDD}
C {devices/iopin.sym} -400 1920 0 0 {name=p33 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPE_pb L=0.4 W=44.0 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l34 lab=VDD}
C {devices/lab_pin.sym} 20 30 0 0 {name=l35 lab=ppb}
C {devices/lab_pin.sym} -20 0 0 0 {name=l36 lab=BPB}
C {devices/lab_pin.sym} 20 0 0 0 {name=l37 lab=VDD}
T {base leg switched by mode} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MPI_pb L=0.15 W=44.0 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="0" ps="0" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l38 lab=ppb}
C {devices/lab_pin.sym} 320 30 0 0 {name=l39 lab=OUT}
C {devices/lab_pin.sym} 280 0 0 0 {name=l40 lab=P}
C {devices/lab_pin.sym} 320 0 0 0 {name=l41 lab=VDD}
T {PRF bank: dl_stage legs at 2.0x PMOS and 1.6x NMOS, so T0 has the edge of a tap despite the idle loop bank} 340 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MNI_pb L=0.15 W=14.78 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="0" ps="0" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l42 lab=OUT}
C {devices/lab_pin.sym} 620 30 0 0 {name=l43 lab=npb}
C {devices/lab_pin.sym} 580 0 0 0 {name=l44 lab=P}
C {devices/lab_pin.sym} 620 0 0 0 {name=l45 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MNE_pb L=0.4 W=14.78 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l46 lab=npb}
C {devices/lab_pin.sym} 920 30 0 0 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 880 0 0 0 {name=l48 lab=BP}
C {devices/lab_pin.sym} 920 0 0 0 {name=l49 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MPE_p0 L=0.4 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l50 lab=VDD}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l51 lab=pp0}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l52 lab=ENPB0}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l53 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=MPI_p0 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="0" ps="0" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l54 lab=pp0}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l55 lab=OUT}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l56 lab=P}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l57 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MNI_p0 L=0.15 W=0.67 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="0" ps="0" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l58 lab=OUT}
C {devices/lab_pin.sym} 20 230 0 0 {name=l59 lab=np0}
C {devices/lab_pin.sym} -20 200 0 0 {name=l60 lab=P}
C {devices/lab_pin.sym} 20 200 0 0 {name=l61 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=MNE_p0 L=0.4 W=0.67 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 170 0 0 {name=l62 lab=np0}
C {devices/lab_pin.sym} 320 230 0 0 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 280 200 0 0 {name=l64 lab=ENP0}
C {devices/lab_pin.sym} 320 200 0 0 {name=l65 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 200 0 0 {name=MPE_p1 L=0.4 W=4.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 170 0 0 {name=l66 lab=VDD}
C {devices/lab_pin.sym} 620 230 0 0 {name=l67 lab=pp1}
C {devices/lab_pin.sym} 580 200 0 0 {name=l68 lab=ENPB1}
C {devices/lab_pin.sym} 620 200 0 0 {name=l69 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 900 200 0 0 {name=MPI_p1 L=0.15 W=4.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="0" ps="0" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 170 0 0 {name=l70 lab=pp1}
C {devices/lab_pin.sym} 920 230 0 0 {name=l71 lab=OUT}
C {devices/lab_pin.sym} 880 200 0 0 {name=l72 lab=P}
C {devices/lab_pin.sym} 920 200 0 0 {name=l73 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=MNI_p1 L=0.15 W=1.34 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="0" ps="0" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l74 lab=OUT}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l75 lab=np1}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l76 lab=P}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l77 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 200 0 0 {name=MNE_p1 L=0.4 W=1.34 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 170 0 0 {name=l78 lab=np1}
C {devices/lab_pin.sym} 1520 230 0 0 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l80 lab=ENP1}
C {devices/lab_pin.sym} 1520 200 0 0 {name=l81 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MPE_p2 L=0.4 W=8.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 0 {name=l82 lab=VDD}
C {devices/lab_pin.sym} 20 430 0 0 {name=l83 lab=pp2}
C {devices/lab_pin.sym} -20 400 0 0 {name=l84 lab=ENPB2}
C {devices/lab_pin.sym} 20 400 0 0 {name=l85 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 400 0 0 {name=MPI_p2 L=0.15 W=8.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="0" ps="0" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 370 0 0 {name=l86 lab=pp2}
C {devices/lab_pin.sym} 320 430 0 0 {name=l87 lab=OUT}
C {devices/lab_pin.sym} 280 400 0 0 {name=l88 lab=P}
C {devices/lab_pin.sym} 320 400 0 0 {name=l89 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=MNI_p2 L=0.15 W=2.69 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="0" ps="0" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 370 0 0 {name=l90 lab=OUT}
C {devices/lab_pin.sym} 620 430 0 0 {name=l91 lab=np2}
C {devices/lab_pin.sym} 580 400 0 0 {name=l92 lab=P}
C {devices/lab_pin.sym} 620 400 0 0 {name=l93 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 400 0 0 {name=MNE_p2 L=0.4 W=2.69 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 370 0 0 {name=l94 lab=np2}
C {devices/lab_pin.sym} 920 430 0 0 {name=l95 lab=VSS}
C {devices/lab_pin.sym} 880 400 0 0 {name=l96 lab=ENP2}
C {devices/lab_pin.sym} 920 400 0 0 {name=l97 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 400 0 0 {name=MPE_p3 L=0.4 W=16.0 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 370 0 0 {name=l98 lab=VDD}
C {devices/lab_pin.sym} 1220 430 0 0 {name=l99 lab=pp3}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l100 lab=ENPB3}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l101 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1500 400 0 0 {name=MPI_p3 L=0.15 W=16.0 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="0" ps="0" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 370 0 0 {name=l102 lab=pp3}
C {devices/lab_pin.sym} 1520 430 0 0 {name=l103 lab=OUT}
C {devices/lab_pin.sym} 1480 400 0 0 {name=l104 lab=P}
C {devices/lab_pin.sym} 1520 400 0 0 {name=l105 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MNI_p3 L=0.15 W=5.38 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="0" ps="0" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l106 lab=OUT}
C {devices/lab_pin.sym} 20 630 0 0 {name=l107 lab=np3}
C {devices/lab_pin.sym} -20 600 0 0 {name=l108 lab=P}
C {devices/lab_pin.sym} 20 600 0 0 {name=l109 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 600 0 0 {name=MNE_p3 L=0.4 W=5.38 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 570 0 0 {name=l110 lab=np3}
C {devices/lab_pin.sym} 320 630 0 0 {name=l111 lab=VSS}
C {devices/lab_pin.sym} 280 600 0 0 {name=l112 lab=ENP3}
C {devices/lab_pin.sym} 320 600 0 0 {name=l113 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 600 0 0 {name=MPE_p4 L=0.4 W=32.0 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 570 0 0 {name=l114 lab=VDD}
C {devices/lab_pin.sym} 620 630 0 0 {name=l115 lab=pp4}
C {devices/lab_pin.sym} 580 600 0 0 {name=l116 lab=ENPB4}
C {devices/lab_pin.sym} 620 600 0 0 {name=l117 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 900 600 0 0 {name=MPI_p4 L=0.15 W=32.0 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="0" ps="0" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 570 0 0 {name=l118 lab=pp4}
C {devices/lab_pin.sym} 920 630 0 0 {name=l119 lab=OUT}
C {devices/lab_pin.sym} 880 600 0 0 {name=l120 lab=P}
C {devices/lab_pin.sym} 920 600 0 0 {name=l121 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=MNI_p4 L=0.15 W=10.75 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="0" ps="0" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l122 lab=OUT}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l123 lab=np4}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l124 lab=P}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l125 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 600 0 0 {name=MNE_p4 L=0.4 W=10.75 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 570 0 0 {name=l126 lab=np4}
C {devices/lab_pin.sym} 1520 630 0 0 {name=l127 lab=VSS}
C {devices/lab_pin.sym} 1480 600 0 0 {name=l128 lab=ENP4}
C {devices/lab_pin.sym} 1520 600 0 0 {name=l129 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=MPE_p5 L=0.4 W=64.0 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 0 {name=l130 lab=VDD}
C {devices/lab_pin.sym} 20 830 0 0 {name=l131 lab=pp5}
C {devices/lab_pin.sym} -20 800 0 0 {name=l132 lab=ENPB5}
C {devices/lab_pin.sym} 20 800 0 0 {name=l133 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 800 0 0 {name=MPI_p5 L=0.15 W=64.0 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="0" ps="0" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 770 0 0 {name=l134 lab=pp5}
C {devices/lab_pin.sym} 320 830 0 0 {name=l135 lab=OUT}
C {devices/lab_pin.sym} 280 800 0 0 {name=l136 lab=P}
C {devices/lab_pin.sym} 320 800 0 0 {name=l137 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 800 0 0 {name=MNI_p5 L=0.15 W=21.5 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="0" ps="0" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 770 0 0 {name=l138 lab=OUT}
C {devices/lab_pin.sym} 620 830 0 0 {name=l139 lab=np5}
C {devices/lab_pin.sym} 580 800 0 0 {name=l140 lab=P}
C {devices/lab_pin.sym} 620 800 0 0 {name=l141 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 800 0 0 {name=MNE_p5 L=0.4 W=21.5 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 770 0 0 {name=l142 lab=np5}
C {devices/lab_pin.sym} 920 830 0 0 {name=l143 lab=VSS}
C {devices/lab_pin.sym} 880 800 0 0 {name=l144 lab=ENP5}
C {devices/lab_pin.sym} 920 800 0 0 {name=l145 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 800 0 0 {name=MPE_lb L=0.4 W=22.0 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 770 0 0 {name=l146 lab=VDD}
C {devices/lab_pin.sym} 1220 830 0 0 {name=l147 lab=plb}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l148 lab=BLB}
C {devices/lab_pin.sym} 1220 800 0 0 {name=l149 lab=VDD}
T {the idle bank still puts its drains on T0 in both modes} 1240 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 800 0 0 {name=MPI_lb L=0.15 W=22.0 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="0" ps="0" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 770 0 0 {name=l150 lab=plb}
C {devices/lab_pin.sym} 1520 830 0 0 {name=l151 lab=OUT}
C {devices/lab_pin.sym} 1480 800 0 0 {name=l152 lab=T16}
C {devices/lab_pin.sym} 1520 800 0 0 {name=l153 lab=VDD}
T {loop bank: T16 sees one stage input, as every tap does} 1540 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=MNI_lb L=0.15 W=9.24 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 0 {name=l154 lab=nlb}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l155 lab=VSS}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l156 lab=T16}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l157 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 1000 0 0 {name=MNE_lb L=0.15 W=9.24 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="0" ps="0" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 970 0 0 {name=l158 lab=OUT}
C {devices/lab_pin.sym} 320 1030 0 0 {name=l159 lab=nlb}
C {devices/lab_pin.sym} 280 1000 0 0 {name=l160 lab=BL}
C {devices/lab_pin.sym} 320 1000 0 0 {name=l161 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 1000 0 0 {name=MPE_l0 L=0.4 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 970 0 0 {name=l162 lab=VDD}
C {devices/lab_pin.sym} 620 1030 0 0 {name=l163 lab=pl0}
C {devices/lab_pin.sym} 580 1000 0 0 {name=l164 lab=ENLB0}
C {devices/lab_pin.sym} 620 1000 0 0 {name=l165 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 900 1000 0 0 {name=MPI_l0 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="0" ps="0" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 970 0 0 {name=l166 lab=pl0}
C {devices/lab_pin.sym} 920 1030 0 0 {name=l167 lab=OUT}
C {devices/lab_pin.sym} 880 1000 0 0 {name=l168 lab=T16}
C {devices/lab_pin.sym} 920 1000 0 0 {name=l169 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1000 0 0 {name=MNI_l0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 970 0 0 {name=l170 lab=nl0}
C {devices/lab_pin.sym} 1220 1030 0 0 {name=l171 lab=VSS}
C {devices/lab_pin.sym} 1180 1000 0 0 {name=l172 lab=T16}
C {devices/lab_pin.sym} 1220 1000 0 0 {name=l173 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1000 0 0 {name=MNE_l0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="0" ps="0" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 970 0 0 {name=l174 lab=OUT}
C {devices/lab_pin.sym} 1520 1030 0 0 {name=l175 lab=nl0}
C {devices/lab_pin.sym} 1480 1000 0 0 {name=l176 lab=ENL0}
C {devices/lab_pin.sym} 1520 1000 0 0 {name=l177 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=MPE_l1 L=0.4 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l178 lab=VDD}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l179 lab=pl1}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l180 lab=ENLB1}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l181 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 1200 0 0 {name=MPI_l1 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="0" ps="0" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1170 0 0 {name=l182 lab=pl1}
C {devices/lab_pin.sym} 320 1230 0 0 {name=l183 lab=OUT}
C {devices/lab_pin.sym} 280 1200 0 0 {name=l184 lab=T16}
C {devices/lab_pin.sym} 320 1200 0 0 {name=l185 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 1200 0 0 {name=MNI_l1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1170 0 0 {name=l186 lab=nl1}
C {devices/lab_pin.sym} 620 1230 0 0 {name=l187 lab=VSS}
C {devices/lab_pin.sym} 580 1200 0 0 {name=l188 lab=T16}
C {devices/lab_pin.sym} 620 1200 0 0 {name=l189 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 1200 0 0 {name=MNE_l1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="0" ps="0" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1170 0 0 {name=l190 lab=OUT}
C {devices/lab_pin.sym} 920 1230 0 0 {name=l191 lab=nl1}
C {devices/lab_pin.sym} 880 1200 0 0 {name=l192 lab=ENL1}
C {devices/lab_pin.sym} 920 1200 0 0 {name=l193 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1200 0 0 {name=MPE_l2 L=0.4 W=4.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1170 0 0 {name=l194 lab=VDD}
C {devices/lab_pin.sym} 1220 1230 0 0 {name=l195 lab=pl2}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l196 lab=ENLB2}
C {devices/lab_pin.sym} 1220 1200 0 0 {name=l197 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1200 0 0 {name=MPI_l2 L=0.15 W=4.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="0" ps="0" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1170 0 0 {name=l198 lab=pl2}
C {devices/lab_pin.sym} 1520 1230 0 0 {name=l199 lab=OUT}
C {devices/lab_pin.sym} 1480 1200 0 0 {name=l200 lab=T16}
C {devices/lab_pin.sym} 1520 1200 0 0 {name=l201 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 1400 0 0 {name=MNI_l2 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1370 0 0 {name=l202 lab=nl2}
C {devices/lab_pin.sym} 20 1430 0 0 {name=l203 lab=VSS}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l204 lab=T16}
C {devices/lab_pin.sym} 20 1400 0 0 {name=l205 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 1400 0 0 {name=MNE_l2 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="0" ps="0" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1370 0 0 {name=l206 lab=OUT}
C {devices/lab_pin.sym} 320 1430 0 0 {name=l207 lab=nl2}
C {devices/lab_pin.sym} 280 1400 0 0 {name=l208 lab=ENL2}
C {devices/lab_pin.sym} 320 1400 0 0 {name=l209 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 1400 0 0 {name=MPE_l3 L=0.4 W=8.0 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1370 0 0 {name=l210 lab=VDD}
C {devices/lab_pin.sym} 620 1430 0 0 {name=l211 lab=pl3}
C {devices/lab_pin.sym} 580 1400 0 0 {name=l212 lab=ENLB3}
C {devices/lab_pin.sym} 620 1400 0 0 {name=l213 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 900 1400 0 0 {name=MPI_l3 L=0.15 W=8.0 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="0" ps="0" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1370 0 0 {name=l214 lab=pl3}
C {devices/lab_pin.sym} 920 1430 0 0 {name=l215 lab=OUT}
C {devices/lab_pin.sym} 880 1400 0 0 {name=l216 lab=T16}
C {devices/lab_pin.sym} 920 1400 0 0 {name=l217 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1400 0 0 {name=MNI_l3 L=0.15 W=3.36 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1370 0 0 {name=l218 lab=nl3}
C {devices/lab_pin.sym} 1220 1430 0 0 {name=l219 lab=VSS}
C {devices/lab_pin.sym} 1180 1400 0 0 {name=l220 lab=T16}
C {devices/lab_pin.sym} 1220 1400 0 0 {name=l221 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1400 0 0 {name=MNE_l3 L=0.15 W=3.36 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="0" ps="0" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1370 0 0 {name=l222 lab=OUT}
C {devices/lab_pin.sym} 1520 1430 0 0 {name=l223 lab=nl3}
C {devices/lab_pin.sym} 1480 1400 0 0 {name=l224 lab=ENL3}
C {devices/lab_pin.sym} 1520 1400 0 0 {name=l225 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 1600 0 0 {name=MPE_l4 L=0.4 W=16.0 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1570 0 0 {name=l226 lab=VDD}
C {devices/lab_pin.sym} 20 1630 0 0 {name=l227 lab=pl4}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l228 lab=ENLB4}
C {devices/lab_pin.sym} 20 1600 0 0 {name=l229 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 1600 0 0 {name=MPI_l4 L=0.15 W=16.0 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="0" ps="0" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1570 0 0 {name=l230 lab=pl4}
C {devices/lab_pin.sym} 320 1630 0 0 {name=l231 lab=OUT}
C {devices/lab_pin.sym} 280 1600 0 0 {name=l232 lab=T16}
C {devices/lab_pin.sym} 320 1600 0 0 {name=l233 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 1600 0 0 {name=MNI_l4 L=0.15 W=6.72 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1570 0 0 {name=l234 lab=nl4}
C {devices/lab_pin.sym} 620 1630 0 0 {name=l235 lab=VSS}
C {devices/lab_pin.sym} 580 1600 0 0 {name=l236 lab=T16}
C {devices/lab_pin.sym} 620 1600 0 0 {name=l237 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 1600 0 0 {name=MNE_l4 L=0.15 W=6.72 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="0" ps="0" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1570 0 0 {name=l238 lab=OUT}
C {devices/lab_pin.sym} 920 1630 0 0 {name=l239 lab=nl4}
C {devices/lab_pin.sym} 880 1600 0 0 {name=l240 lab=ENL4}
C {devices/lab_pin.sym} 920 1600 0 0 {name=l241 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1600 0 0 {name=MPE_l5 L=0.4 W=32.0 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1570 0 0 {name=l242 lab=VDD}
C {devices/lab_pin.sym} 1220 1630 0 0 {name=l243 lab=pl5}
C {devices/lab_pin.sym} 1180 1600 0 0 {name=l244 lab=ENLB5}
C {devices/lab_pin.sym} 1220 1600 0 0 {name=l245 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1600 0 0 {name=MPI_l5 L=0.15 W=32.0 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="0" ps="0" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1570 0 0 {name=l246 lab=pl5}
C {devices/lab_pin.sym} 1520 1630 0 0 {name=l247 lab=OUT}
C {devices/lab_pin.sym} 1480 1600 0 0 {name=l248 lab=T16}
C {devices/lab_pin.sym} 1520 1600 0 0 {name=l249 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 1800 0 0 {name=MNI_l5 L=0.15 W=13.44 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1770 0 0 {name=l250 lab=nl5}
C {devices/lab_pin.sym} 20 1830 0 0 {name=l251 lab=VSS}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l252 lab=T16}
C {devices/lab_pin.sym} 20 1800 0 0 {name=l253 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 1800 0 0 {name=MNE_l5 L=0.15 W=13.44 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="0" ps="0" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1770 0 0 {name=l254 lab=OUT}
C {devices/lab_pin.sym} 320 1830 0 0 {name=l255 lab=nl5}
C {devices/lab_pin.sym} 280 1800 0 0 {name=l256 lab=ENL5}
C {devices/lab_pin.sym} 320 1800 0 0 {name=l257 lab=VSS}
T {loop NMOS enables sit next to T0, so the idle bank hides its NMOS stack nodes from the falling T0.
They are L = 0.15, not 0.4 as in dl_stage: in ring mode an enabled leg's stack node rises with T0, and that charge grows
with the code as the drive does, a delay that does not scale with the code. The short gate cuts it to a quarter.} 340 1880 0 0 0.2 0.2 {}
