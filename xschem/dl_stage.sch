v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=IN}
C {devices/ipin.sym} -400 60 0 0 {name=p2 lab=HN}
C {devices/ipin.sym} -400 120 0 0 {name=p3 lab=HP}
C {devices/ipin.sym} -400 180 0 0 {name=p4 lab=ACT}
C {devices/ipin.sym} -400 240 0 0 {name=p5 lab=ACTB}
C {devices/ipin.sym} -400 300 0 0 {name=p6 lab=EN0}
C {devices/ipin.sym} -400 360 0 0 {name=p7 lab=EN1}
C {devices/ipin.sym} -400 420 0 0 {name=p8 lab=EN2}
C {devices/ipin.sym} -400 480 0 0 {name=p9 lab=EN3}
C {devices/ipin.sym} -400 540 0 0 {name=p10 lab=EN4}
C {devices/ipin.sym} -400 600 0 0 {name=p11 lab=EN5}
C {devices/ipin.sym} -400 660 0 0 {name=p12 lab=ENB0}
C {devices/ipin.sym} -400 720 0 0 {name=p13 lab=ENB1}
C {devices/ipin.sym} -400 780 0 0 {name=p14 lab=ENB2}
C {devices/ipin.sym} -400 840 0 0 {name=p15 lab=ENB3}
C {devices/ipin.sym} -400 900 0 0 {name=p16 lab=ENB4}
C {devices/ipin.sym} -400 960 0 0 {name=p17 lab=ENB5}
C {devices/opin.sym} -400 1020 0 0 {name=p18 lab=OUT}
C {devices/iopin.sym} -400 1080 0 0 {name=p19 lab=VDD}
C {devices/iopin.sym} -400 1140 0 0 {name=p20 lab=VSS}
T {LEGS} -300 -230 0 0 0.3 0.3 {}
T {Enables at L = 0.4 set the unit drive without loading the taps, and the input devices
sit next to OUT, so an enabled leg keeps its stack nodes at the rails. PMOS are 2.4 times the
NMOS for equal edges. The base leg has 22 units, so Td(0)/Td(63) is near 85/22. Its PMOS
enables are a pair on EN1 and ENB1, one of which is low at every code, and code_drv drives
both high in standby. Legs 0 to 3 are drawn 26, 19, 10 and 6% wider than binary, because a
narrow leg drives less per micron and gives up its held stack nodes' charge when enabled.
At binary widths the extracted row stepped 5.6% from code 15 to 16 at ss_hot} -300 -200 0 0 0.2 0.2 {}
T {HOLDERS} -300 560 0 0 0.3 0.3 {}
T {A disabled leg's stack nodes would float, and the first edge after a rest charged them
through the input devices from OUT, 2.5 to 4.5% slower than a running edge at tt. Each code
leg has a minimum NMOS from its NMOS stack node and a minimum PMOS from its PMOS stack node,
gated by the tap two stages back (HN and HP). That tap changes one stage delay before IN, so a
holder is on only while its leg's input device is off and never joins a rail to OUT, which
an always-on holder would, making each disabled leg a weak leg and the code step 4.7%.
ACT and ACTB cut the holders off in standby, where a node held at its rail would leak through
the off input device. Leg 0's PMOS and leg 1's NMOS, which code_drv keeps on in standby,
have their own cut-off device, so they cannot pull the other legs' nodes to the rails} -300 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPE_b0 L=0.4 W=22.0 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=EN1}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=pb}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 120 0 0 {name=MPI_b L=0.15 W=22.0 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as=0 ps=0 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 90 0 0 {name=l5 lab=pb}
C {devices/lab_pin.sym} -20 120 0 0 {name=l6 lab=IN}
C {devices/lab_pin.sym} 20 150 0 0 {name=l7 lab=OUT}
C {devices/lab_pin.sym} 20 120 0 0 {name=l8 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 240 0 0 {name=MNI_b L=0.15 W=9.24 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as=0 ps=0 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 210 0 0 {name=l9 lab=OUT}
C {devices/lab_pin.sym} -20 240 0 0 {name=l10 lab=IN}
C {devices/lab_pin.sym} 20 270 0 0 {name=l11 lab=nb}
C {devices/lab_pin.sym} 20 240 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 360 0 0 {name=MNE_b L=0.4 W=9.24 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 330 0 0 {name=l13 lab=nb}
C {devices/lab_pin.sym} -20 360 0 0 {name=l14 lab=VDD}
C {devices/lab_pin.sym} 20 390 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 20 360 0 0 {name=l16 lab=VSS}
N 20 30 20 90 {lab=pb}
N 20 150 20 210 {lab=OUT}
N 20 270 20 330 {lab=nb}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MPE_b1 L=0.4 W=22.0 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 180 0 0 0 {name=l18 lab=ENB1}
C {devices/lab_pin.sym} 220 30 0 0 {name=l19 lab=pb}
C {devices/lab_pin.sym} 220 0 0 0 {name=l20 lab=VDD}
N 20 30 220 30 {lab=pb}
T {base, 22 units} 0 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MPE_0 L=0.4 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 580 0 0 0 {name=l22 lab=ENB0}
C {devices/lab_pin.sym} 620 30 0 0 {name=l23 lab=p0}
C {devices/lab_pin.sym} 620 0 0 0 {name=l24 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 120 0 0 {name=MPI_0 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as=0 ps=0 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 90 0 0 {name=l25 lab=p0}
C {devices/lab_pin.sym} 580 120 0 0 {name=l26 lab=IN}
C {devices/lab_pin.sym} 620 150 0 0 {name=l27 lab=OUT}
C {devices/lab_pin.sym} 620 120 0 0 {name=l28 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 240 0 0 {name=MNI_0 L=0.15 W=0.53 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as=0 ps=0 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 210 0 0 {name=l29 lab=OUT}
C {devices/lab_pin.sym} 580 240 0 0 {name=l30 lab=IN}
C {devices/lab_pin.sym} 620 270 0 0 {name=l31 lab=n0}
C {devices/lab_pin.sym} 620 240 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 360 0 0 {name=MNE_0 L=0.4 W=0.53 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 330 0 0 {name=l33 lab=n0}
C {devices/lab_pin.sym} 580 360 0 0 {name=l34 lab=EN0}
C {devices/lab_pin.sym} 620 390 0 0 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 620 360 0 0 {name=l36 lab=VSS}
N 620 30 620 90 {lab=p0}
N 620 150 620 210 {lab=OUT}
N 620 270 620 330 {lab=n0}
T {1 units} 600 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MPH_0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l37 lab=hold_p0}
C {devices/lab_pin.sym} 780 0 0 0 {name=l38 lab=HP}
C {devices/lab_pin.sym} 820 30 0 0 {name=l39 lab=p0}
C {devices/lab_pin.sym} 820 0 0 0 {name=l40 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 360 0 0 {name=MNH_0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 330 0 0 {name=l41 lab=n0}
C {devices/lab_pin.sym} 780 360 0 0 {name=l42 lab=HN}
C {devices/lab_pin.sym} 820 390 0 0 {name=l43 lab=hold_n}
C {devices/lab_pin.sym} 820 360 0 0 {name=l44 lab=VSS}
N 620 30 820 30 {lab=p0}
N 620 330 820 330 {lab=n0}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MPE_1 L=0.4 W=2.38 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l45 lab=VDD}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l46 lab=ENB1}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l47 lab=p1}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l48 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 120 0 0 {name=MPI_1 L=0.15 W=2.38 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as=0 ps=0 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 90 0 0 {name=l49 lab=p1}
C {devices/lab_pin.sym} 1180 120 0 0 {name=l50 lab=IN}
C {devices/lab_pin.sym} 1220 150 0 0 {name=l51 lab=OUT}
C {devices/lab_pin.sym} 1220 120 0 0 {name=l52 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 240 0 0 {name=MNI_1 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as=0 ps=0 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 210 0 0 {name=l53 lab=OUT}
C {devices/lab_pin.sym} 1180 240 0 0 {name=l54 lab=IN}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l55 lab=n1}
C {devices/lab_pin.sym} 1220 240 0 0 {name=l56 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 360 0 0 {name=MNE_1 L=0.4 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l57 lab=n1}
C {devices/lab_pin.sym} 1180 360 0 0 {name=l58 lab=EN1}
C {devices/lab_pin.sym} 1220 390 0 0 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 1220 360 0 0 {name=l60 lab=VSS}
N 1220 30 1220 90 {lab=p1}
N 1220 150 1220 210 {lab=OUT}
N 1220 270 1220 330 {lab=n1}
T {2 units} 1200 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=MPH_1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l61 lab=hold_p}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l62 lab=HP}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l63 lab=p1}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l64 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 360 0 0 {name=MNH_1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 330 0 0 {name=l65 lab=n1}
C {devices/lab_pin.sym} 1380 360 0 0 {name=l66 lab=HN}
C {devices/lab_pin.sym} 1420 390 0 0 {name=l67 lab=hold_n1}
C {devices/lab_pin.sym} 1420 360 0 0 {name=l68 lab=VSS}
N 1220 30 1420 30 {lab=p1}
N 1220 330 1420 330 {lab=n1}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=MPE_2 L=0.4 W=4.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l69 lab=VDD}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l70 lab=ENB2}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l71 lab=p2}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l72 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1800 120 0 0 {name=MPI_2 L=0.15 W=4.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as=0 ps=0 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 90 0 0 {name=l73 lab=p2}
C {devices/lab_pin.sym} 1780 120 0 0 {name=l74 lab=IN}
C {devices/lab_pin.sym} 1820 150 0 0 {name=l75 lab=OUT}
C {devices/lab_pin.sym} 1820 120 0 0 {name=l76 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 240 0 0 {name=MNI_2 L=0.15 W=1.85 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as=0 ps=0 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 210 0 0 {name=l77 lab=OUT}
C {devices/lab_pin.sym} 1780 240 0 0 {name=l78 lab=IN}
C {devices/lab_pin.sym} 1820 270 0 0 {name=l79 lab=n2}
C {devices/lab_pin.sym} 1820 240 0 0 {name=l80 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 360 0 0 {name=MNE_2 L=0.4 W=1.85 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 330 0 0 {name=l81 lab=n2}
C {devices/lab_pin.sym} 1780 360 0 0 {name=l82 lab=EN2}
C {devices/lab_pin.sym} 1820 390 0 0 {name=l83 lab=VSS}
C {devices/lab_pin.sym} 1820 360 0 0 {name=l84 lab=VSS}
N 1820 30 1820 90 {lab=p2}
N 1820 150 1820 210 {lab=OUT}
N 1820 270 1820 330 {lab=n2}
T {4 units} 1800 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=MPH_2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l85 lab=hold_p}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l86 lab=HP}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l87 lab=p2}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l88 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 360 0 0 {name=MNH_2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 330 0 0 {name=l89 lab=n2}
C {devices/lab_pin.sym} 1980 360 0 0 {name=l90 lab=HN}
C {devices/lab_pin.sym} 2020 390 0 0 {name=l91 lab=hold_n}
C {devices/lab_pin.sym} 2020 360 0 0 {name=l92 lab=VSS}
N 1820 30 2020 30 {lab=p2}
N 1820 330 2020 330 {lab=n2}
C {sky130_fd_pr/pfet_01v8.sym} 2400 0 0 0 {name=MPE_3 L=0.4 W=8.48 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -30 0 0 {name=l93 lab=VDD}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l94 lab=ENB3}
C {devices/lab_pin.sym} 2420 30 0 0 {name=l95 lab=p3}
C {devices/lab_pin.sym} 2420 0 0 0 {name=l96 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2400 120 0 0 {name=MPI_3 L=0.15 W=8.48 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as=0 ps=0 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 90 0 0 {name=l97 lab=p3}
C {devices/lab_pin.sym} 2380 120 0 0 {name=l98 lab=IN}
C {devices/lab_pin.sym} 2420 150 0 0 {name=l99 lab=OUT}
C {devices/lab_pin.sym} 2420 120 0 0 {name=l100 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2400 240 0 0 {name=MNI_3 L=0.15 W=3.56 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as=0 ps=0 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 210 0 0 {name=l101 lab=OUT}
C {devices/lab_pin.sym} 2380 240 0 0 {name=l102 lab=IN}
C {devices/lab_pin.sym} 2420 270 0 0 {name=l103 lab=n3}
C {devices/lab_pin.sym} 2420 240 0 0 {name=l104 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2400 360 0 0 {name=MNE_3 L=0.4 W=3.56 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 330 0 0 {name=l105 lab=n3}
C {devices/lab_pin.sym} 2380 360 0 0 {name=l106 lab=EN3}
C {devices/lab_pin.sym} 2420 390 0 0 {name=l107 lab=VSS}
C {devices/lab_pin.sym} 2420 360 0 0 {name=l108 lab=VSS}
N 2420 30 2420 90 {lab=p3}
N 2420 150 2420 210 {lab=OUT}
N 2420 270 2420 330 {lab=n3}
T {8 units} 2400 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 0 0 0 {name=MPH_3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 -30 0 0 {name=l109 lab=hold_p}
C {devices/lab_pin.sym} 2580 0 0 0 {name=l110 lab=HP}
C {devices/lab_pin.sym} 2620 30 0 0 {name=l111 lab=p3}
C {devices/lab_pin.sym} 2620 0 0 0 {name=l112 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2600 360 0 0 {name=MNH_3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 330 0 0 {name=l113 lab=n3}
C {devices/lab_pin.sym} 2580 360 0 0 {name=l114 lab=HN}
C {devices/lab_pin.sym} 2620 390 0 0 {name=l115 lab=hold_n}
C {devices/lab_pin.sym} 2620 360 0 0 {name=l116 lab=VSS}
N 2420 30 2620 30 {lab=p3}
N 2420 330 2620 330 {lab=n3}
C {sky130_fd_pr/pfet_01v8.sym} 3000 0 0 0 {name=MPE_4 L=0.4 W=16.0 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 -30 0 0 {name=l117 lab=VDD}
C {devices/lab_pin.sym} 2980 0 0 0 {name=l118 lab=ENB4}
C {devices/lab_pin.sym} 3020 30 0 0 {name=l119 lab=p4}
C {devices/lab_pin.sym} 3020 0 0 0 {name=l120 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3000 120 0 0 {name=MPI_4 L=0.15 W=16.0 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as=0 ps=0 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 90 0 0 {name=l121 lab=p4}
C {devices/lab_pin.sym} 2980 120 0 0 {name=l122 lab=IN}
C {devices/lab_pin.sym} 3020 150 0 0 {name=l123 lab=OUT}
C {devices/lab_pin.sym} 3020 120 0 0 {name=l124 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3000 240 0 0 {name=MNI_4 L=0.15 W=6.72 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as=0 ps=0 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 210 0 0 {name=l125 lab=OUT}
C {devices/lab_pin.sym} 2980 240 0 0 {name=l126 lab=IN}
C {devices/lab_pin.sym} 3020 270 0 0 {name=l127 lab=n4}
C {devices/lab_pin.sym} 3020 240 0 0 {name=l128 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3000 360 0 0 {name=MNE_4 L=0.4 W=6.72 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 330 0 0 {name=l129 lab=n4}
C {devices/lab_pin.sym} 2980 360 0 0 {name=l130 lab=EN4}
C {devices/lab_pin.sym} 3020 390 0 0 {name=l131 lab=VSS}
C {devices/lab_pin.sym} 3020 360 0 0 {name=l132 lab=VSS}
N 3020 30 3020 90 {lab=p4}
N 3020 150 3020 210 {lab=OUT}
N 3020 270 3020 330 {lab=n4}
T {16 units} 3000 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 0 0 0 {name=MPH_4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 -30 0 0 {name=l133 lab=hold_p}
C {devices/lab_pin.sym} 3180 0 0 0 {name=l134 lab=HP}
C {devices/lab_pin.sym} 3220 30 0 0 {name=l135 lab=p4}
C {devices/lab_pin.sym} 3220 0 0 0 {name=l136 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3200 360 0 0 {name=MNH_4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 330 0 0 {name=l137 lab=n4}
C {devices/lab_pin.sym} 3180 360 0 0 {name=l138 lab=HN}
C {devices/lab_pin.sym} 3220 390 0 0 {name=l139 lab=hold_n}
C {devices/lab_pin.sym} 3220 360 0 0 {name=l140 lab=VSS}
N 3020 30 3220 30 {lab=p4}
N 3020 330 3220 330 {lab=n4}
C {sky130_fd_pr/pfet_01v8.sym} 3600 0 0 0 {name=MPE_5 L=0.4 W=32.0 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 -30 0 0 {name=l141 lab=VDD}
C {devices/lab_pin.sym} 3580 0 0 0 {name=l142 lab=ENB5}
C {devices/lab_pin.sym} 3620 30 0 0 {name=l143 lab=p5}
C {devices/lab_pin.sym} 3620 0 0 0 {name=l144 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3600 120 0 0 {name=MPI_5 L=0.15 W=32.0 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as=0 ps=0 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 90 0 0 {name=l145 lab=p5}
C {devices/lab_pin.sym} 3580 120 0 0 {name=l146 lab=IN}
C {devices/lab_pin.sym} 3620 150 0 0 {name=l147 lab=OUT}
C {devices/lab_pin.sym} 3620 120 0 0 {name=l148 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3600 240 0 0 {name=MNI_5 L=0.15 W=13.44 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as=0 ps=0 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 210 0 0 {name=l149 lab=OUT}
C {devices/lab_pin.sym} 3580 240 0 0 {name=l150 lab=IN}
C {devices/lab_pin.sym} 3620 270 0 0 {name=l151 lab=n5}
C {devices/lab_pin.sym} 3620 240 0 0 {name=l152 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3600 360 0 0 {name=MNE_5 L=0.4 W=13.44 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 330 0 0 {name=l153 lab=n5}
C {devices/lab_pin.sym} 3580 360 0 0 {name=l154 lab=EN5}
C {devices/lab_pin.sym} 3620 390 0 0 {name=l155 lab=VSS}
C {devices/lab_pin.sym} 3620 360 0 0 {name=l156 lab=VSS}
N 3620 30 3620 90 {lab=p5}
N 3620 150 3620 210 {lab=OUT}
N 3620 270 3620 330 {lab=n5}
T {32 units} 3600 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3800 0 0 0 {name=MPH_5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3820 -30 0 0 {name=l157 lab=hold_p}
C {devices/lab_pin.sym} 3780 0 0 0 {name=l158 lab=HP}
C {devices/lab_pin.sym} 3820 30 0 0 {name=l159 lab=p5}
C {devices/lab_pin.sym} 3820 0 0 0 {name=l160 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3800 360 0 0 {name=MNH_5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3820 330 0 0 {name=l161 lab=n5}
C {devices/lab_pin.sym} 3780 360 0 0 {name=l162 lab=HN}
C {devices/lab_pin.sym} 3820 390 0 0 {name=l163 lab=hold_n}
C {devices/lab_pin.sym} 3820 360 0 0 {name=l164 lab=VSS}
N 3620 30 3820 30 {lab=p5}
N 3620 330 3820 330 {lab=n5}
C {sky130_fd_pr/pfet_01v8.sym} 4200 0 0 0 {name=MPA_0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4220 -30 0 0 {name=l165 lab=VDD}
C {devices/lab_pin.sym} 4180 0 0 0 {name=l166 lab=ACTB}
C {devices/lab_pin.sym} 4220 30 0 0 {name=l167 lab=hold_p0}
C {devices/lab_pin.sym} 4220 0 0 0 {name=l168 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 4200 120 0 0 {name=MPA L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4220 90 0 0 {name=l169 lab=VDD}
C {devices/lab_pin.sym} 4180 120 0 0 {name=l170 lab=ACTB}
C {devices/lab_pin.sym} 4220 150 0 0 {name=l171 lab=hold_p}
C {devices/lab_pin.sym} 4220 120 0 0 {name=l172 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 4200 240 0 0 {name=MNA_1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4220 210 0 0 {name=l173 lab=hold_n1}
C {devices/lab_pin.sym} 4180 240 0 0 {name=l174 lab=ACT}
C {devices/lab_pin.sym} 4220 270 0 0 {name=l175 lab=VSS}
C {devices/lab_pin.sym} 4220 240 0 0 {name=l176 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4200 360 0 0 {name=MNA L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4220 330 0 0 {name=l177 lab=hold_n}
C {devices/lab_pin.sym} 4180 360 0 0 {name=l178 lab=ACT}
C {devices/lab_pin.sym} 4220 390 0 0 {name=l179 lab=VSS}
C {devices/lab_pin.sym} 4220 360 0 0 {name=l180 lab=VSS}
T {standby cut-off} 4200 -60 0 0 0.2 0.2 {}
T {Written by xschem/cells.tcl. Change the script and run it again, not this file.} -400 -300 0 0 0.3 0.3 {}
