v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=IN}
C {devices/opin.sym} -400 60 0 0 {name=p2 lab=OUT}
C {devices/ipin.sym} -400 120 0 0 {name=p3 lab=EN0}
C {devices/ipin.sym} -400 180 0 0 {name=p4 lab=EN1}
C {devices/ipin.sym} -400 240 0 0 {name=p5 lab=EN2}
C {devices/ipin.sym} -400 300 0 0 {name=p6 lab=EN3}
C {devices/ipin.sym} -400 360 0 0 {name=p7 lab=EN4}
C {devices/ipin.sym} -400 420 0 0 {name=p8 lab=EN5}
C {devices/ipin.sym} -400 480 0 0 {name=p9 lab=ENB0}
C {devices/ipin.sym} -400 540 0 0 {name=p10 lab=ENB1}
C {devices/ipin.sym} -400 600 0 0 {name=p11 lab=ENB2}
C {devices/ipin.sym} -400 660 0 0 {name=p12 lab=ENB3}
C {devices/ipin.sym} -400 720 0 0 {name=p13 lab=ENB4}
C {devices/ipin.sym} -400 780 0 0 {name=p14 lab=ENB5}
C {devices/iopin.sym} -400 840 0 0 {name=p15 lab=VDD}
C {devices/iopin.sym} -400 900 0 0 {name=p16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPE_b0 L=0.4 W=22.0 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 20 30 0 0 {name=l18 lab=pb}
C {devices/lab_pin.sym} -20 0 0 0 {name=l19 lab=EN1}
C {devices/lab_pin.sym} 20 0 0 0 {name=l20 lab=VDD}
T {enables at L=0.4 set the unit drive without loading the taps} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MPI_b L=0.15 W=22.0 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="0" ps="0" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l21 lab=pb}
C {devices/lab_pin.sym} 320 30 0 0 {name=l22 lab=OUT}
C {devices/lab_pin.sym} 280 0 0 0 {name=l23 lab=IN}
C {devices/lab_pin.sym} 320 0 0 0 {name=l24 lab=VDD}
T {base leg, 22 units: Td(0)/Td(63) near 85/22, step at code 0 about 4.3%} 340 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MNI_b L=0.15 W=9.24 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="0" ps="0" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l25 lab=OUT}
C {devices/lab_pin.sym} 620 30 0 0 {name=l26 lab=nb}
C {devices/lab_pin.sym} 580 0 0 0 {name=l27 lab=IN}
C {devices/lab_pin.sym} 620 0 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MNE_b L=0.4 W=9.24 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l29 lab=nb}
C {devices/lab_pin.sym} 920 30 0 0 {name=l30 lab=VSS}
C {devices/lab_pin.sym} 880 0 0 0 {name=l31 lab=VDD}
C {devices/lab_pin.sym} 920 0 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MPE_0 L=0.4 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l34 lab=p0}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l35 lab=ENB0}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l36 lab=VDD}
T {PMOS 2.4x NMOS for equal rise and fall} 1240 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=MPI_0 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="0" ps="0" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l37 lab=p0}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l38 lab=OUT}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l39 lab=IN}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l40 lab=VDD}
T {unit leg 0.42/1.0: input devices next to OUT, so an enabled leg keeps its stack node at the rail} 1540 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MNI_0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="0" ps="0" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l41 lab=OUT}
C {devices/lab_pin.sym} 20 230 0 0 {name=l42 lab=n0}
C {devices/lab_pin.sym} -20 200 0 0 {name=l43 lab=IN}
C {devices/lab_pin.sym} 20 200 0 0 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=MNE_0 L=0.4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 170 0 0 {name=l45 lab=n0}
C {devices/lab_pin.sym} 320 230 0 0 {name=l46 lab=VSS}
C {devices/lab_pin.sym} 280 200 0 0 {name=l47 lab=EN0}
C {devices/lab_pin.sym} 320 200 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 200 0 0 {name=MPE_1 L=0.4 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 170 0 0 {name=l49 lab=VDD}
C {devices/lab_pin.sym} 620 230 0 0 {name=l50 lab=p1}
C {devices/lab_pin.sym} 580 200 0 0 {name=l51 lab=ENB1}
C {devices/lab_pin.sym} 620 200 0 0 {name=l52 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 900 200 0 0 {name=MPI_1 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="0" ps="0" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 170 0 0 {name=l53 lab=p1}
C {devices/lab_pin.sym} 920 230 0 0 {name=l54 lab=OUT}
C {devices/lab_pin.sym} 880 200 0 0 {name=l55 lab=IN}
C {devices/lab_pin.sym} 920 200 0 0 {name=l56 lab=VDD}
T {2 units} 940 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=MNI_1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="0" ps="0" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l57 lab=OUT}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l58 lab=n1}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l59 lab=IN}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l60 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 200 0 0 {name=MNE_1 L=0.4 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 170 0 0 {name=l61 lab=n1}
C {devices/lab_pin.sym} 1520 230 0 0 {name=l62 lab=VSS}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l63 lab=EN1}
C {devices/lab_pin.sym} 1520 200 0 0 {name=l64 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MPE_2 L=0.4 W=4.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 0 {name=l65 lab=VDD}
C {devices/lab_pin.sym} 20 430 0 0 {name=l66 lab=p2}
C {devices/lab_pin.sym} -20 400 0 0 {name=l67 lab=ENB2}
C {devices/lab_pin.sym} 20 400 0 0 {name=l68 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 400 0 0 {name=MPI_2 L=0.15 W=4.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="0" ps="0" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 370 0 0 {name=l69 lab=p2}
C {devices/lab_pin.sym} 320 430 0 0 {name=l70 lab=OUT}
C {devices/lab_pin.sym} 280 400 0 0 {name=l71 lab=IN}
C {devices/lab_pin.sym} 320 400 0 0 {name=l72 lab=VDD}
T {4 units} 340 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=MNI_2 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="0" ps="0" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 370 0 0 {name=l73 lab=OUT}
C {devices/lab_pin.sym} 620 430 0 0 {name=l74 lab=n2}
C {devices/lab_pin.sym} 580 400 0 0 {name=l75 lab=IN}
C {devices/lab_pin.sym} 620 400 0 0 {name=l76 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 400 0 0 {name=MNE_2 L=0.4 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 370 0 0 {name=l77 lab=n2}
C {devices/lab_pin.sym} 920 430 0 0 {name=l78 lab=VSS}
C {devices/lab_pin.sym} 880 400 0 0 {name=l79 lab=EN2}
C {devices/lab_pin.sym} 920 400 0 0 {name=l80 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 400 0 0 {name=MPE_3 L=0.4 W=8.0 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 370 0 0 {name=l81 lab=VDD}
C {devices/lab_pin.sym} 1220 430 0 0 {name=l82 lab=p3}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l83 lab=ENB3}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l84 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1500 400 0 0 {name=MPI_3 L=0.15 W=8.0 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="0" ps="0" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 370 0 0 {name=l85 lab=p3}
C {devices/lab_pin.sym} 1520 430 0 0 {name=l86 lab=OUT}
C {devices/lab_pin.sym} 1480 400 0 0 {name=l87 lab=IN}
C {devices/lab_pin.sym} 1520 400 0 0 {name=l88 lab=VDD}
T {8 units} 1540 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MNI_3 L=0.15 W=3.36 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="0" ps="0" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l89 lab=OUT}
C {devices/lab_pin.sym} 20 630 0 0 {name=l90 lab=n3}
C {devices/lab_pin.sym} -20 600 0 0 {name=l91 lab=IN}
C {devices/lab_pin.sym} 20 600 0 0 {name=l92 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 600 0 0 {name=MNE_3 L=0.4 W=3.36 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 570 0 0 {name=l93 lab=n3}
C {devices/lab_pin.sym} 320 630 0 0 {name=l94 lab=VSS}
C {devices/lab_pin.sym} 280 600 0 0 {name=l95 lab=EN3}
C {devices/lab_pin.sym} 320 600 0 0 {name=l96 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 600 0 0 {name=MPE_4 L=0.4 W=16.0 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 570 0 0 {name=l97 lab=VDD}
C {devices/lab_pin.sym} 620 630 0 0 {name=l98 lab=p4}
C {devices/lab_pin.sym} 580 600 0 0 {name=l99 lab=ENB4}
C {devices/lab_pin.sym} 620 600 0 0 {name=l100 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 900 600 0 0 {name=MPI_4 L=0.15 W=16.0 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="0" ps="0" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 570 0 0 {name=l101 lab=p4}
C {devices/lab_pin.sym} 920 630 0 0 {name=l102 lab=OUT}
C {devices/lab_pin.sym} 880 600 0 0 {name=l103 lab=IN}
C {devices/lab_pin.sym} 920 600 0 0 {name=l104 lab=VDD}
T {16 units} 940 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=MNI_4 L=0.15 W=6.72 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="0" ps="0" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l105 lab=OUT}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l106 lab=n4}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l107 lab=IN}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l108 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 600 0 0 {name=MNE_4 L=0.4 W=6.72 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 570 0 0 {name=l109 lab=n4}
C {devices/lab_pin.sym} 1520 630 0 0 {name=l110 lab=VSS}
C {devices/lab_pin.sym} 1480 600 0 0 {name=l111 lab=EN4}
C {devices/lab_pin.sym} 1520 600 0 0 {name=l112 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=MPE_5 L=0.4 W=32.0 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 0 {name=l113 lab=VDD}
C {devices/lab_pin.sym} 20 830 0 0 {name=l114 lab=p5}
C {devices/lab_pin.sym} -20 800 0 0 {name=l115 lab=ENB5}
C {devices/lab_pin.sym} 20 800 0 0 {name=l116 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 800 0 0 {name=MPI_5 L=0.15 W=32.0 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="0" ps="0" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 770 0 0 {name=l117 lab=p5}
C {devices/lab_pin.sym} 320 830 0 0 {name=l118 lab=OUT}
C {devices/lab_pin.sym} 280 800 0 0 {name=l119 lab=IN}
C {devices/lab_pin.sym} 320 800 0 0 {name=l120 lab=VDD}
T {32 units} 340 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 800 0 0 {name=MNI_5 L=0.15 W=13.44 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="0" ps="0" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 770 0 0 {name=l121 lab=OUT}
C {devices/lab_pin.sym} 620 830 0 0 {name=l122 lab=n5}
C {devices/lab_pin.sym} 580 800 0 0 {name=l123 lab=IN}
C {devices/lab_pin.sym} 620 800 0 0 {name=l124 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 800 0 0 {name=MNE_5 L=0.4 W=13.44 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 770 0 0 {name=l125 lab=n5}
C {devices/lab_pin.sym} 920 830 0 0 {name=l126 lab=VSS}
C {devices/lab_pin.sym} 880 800 0 0 {name=l127 lab=EN5}
C {devices/lab_pin.sym} 920 800 0 0 {name=l128 lab=VSS}
T {stack nodes share one undivided diffusion, so only the enable device carries its area} -400 -120 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 0 1100 0 0 {name=MPE_b1 L=0.4 W=22.0 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1070 0 0 {name=l129 lab=VDD}
C {devices/lab_pin.sym} 20 1130 0 0 {name=l130 lab=pb}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l131 lab=ENB1}
C {devices/lab_pin.sym} 20 1100 0 0 {name=l132 lab=VDD}
T {base PMOS enable pair: one of EN1 and ENB1 is low at every code, and code_drv drives both high in standby} 40 1040 0 0 0.2 0.2 {}