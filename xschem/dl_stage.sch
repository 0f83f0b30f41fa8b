v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {base, 22 units} -60 -110 0 0 0.25 0.25 {}
T {1 unit} 660 -110 0 0 0.25 0.25 {}
T {2 units} 1380 -110 0 0 0.25 0.25 {}
T {4 units} 2100 -110 0 0 0.25 0.25 {}
T {8 units} 2820 -110 0 0 0.25 0.25 {}
T {16 units} 3540 -110 0 0 0.25 0.25 {}
T {32 units} 4260 -110 0 0 0.25 0.25 {}
T {Leg 0 PMOS and leg 1 NMOS, which code_drv keeps on in standby, have their own cut-off device, so they cannot pull the
other legs' nodes to the rails.} 4940 -137.0 0 0 0.2 0.2 {}
T {STANDBY CUT-OFF} 4940 -165.0 0 0 0.3 0.3 {}
T {Enables at L = 0.4 set the unit drive without loading the taps, and the input devices sit next to OUT, so an enabled leg
keeps its stack nodes at the rails. PMOS are 2.4 times the NMOS for equal edges. The base leg has 22 units, so
Td(0)/Td(63) is near 85/22. Its PMOS enables are a pair on EN1 and ENB1, one of which is low at every code, and code_drv
drives both high in standby.

Legs 0 to 3 are drawn 26, 19, 10 and 6% wider than binary, because a narrow leg drives less per micron and gives up its
held stack nodes' charge when enabled. At binary widths the extracted row stepped 5.6% from code 15 to 16 at ss_hot.} -100 -254.5 0 0 0.2 0.2 {}
T {LEGS} -100 -282.5 0 0 0.3 0.3 {}
T {HOLDERS} 620 560 0 0 0.3 0.3 {}
T {A disabled leg's stack nodes would float, and the first edge after a rest charged them through the input devices from OUT, 2.5 to 4.5% slower than a
running edge at tt. Each code leg has a minimum NMOS from its NMOS stack node and a minimum PMOS from its PMOS stack node, gated by the tap two stages
back (HN and HP). That tap changes one stage delay before IN, so a holder is on only while its leg's input device is off and never joins a rail to
OUT. An always-on holder would, making each disabled leg a weak leg and the code step 4.7%.

ACT and ACTB cut the holders off in standby, where a node held at its rail would leak through the off input device.

Where two stacked devices share a diffusion, its area is counted once, on one of the two, and the other carries zero on that side.} 620 590 0 0 0.2 0.2 {}
C {devices/ipin.sym} -600 0 0 0 {name=p1 lab=IN}
C {devices/ipin.sym} -600 40 0 0 {name=p2 lab=HN}
C {devices/ipin.sym} -600 80 0 0 {name=p3 lab=HP}
C {devices/ipin.sym} -600 120 0 0 {name=p4 lab=ACT}
C {devices/ipin.sym} -600 160 0 0 {name=p5 lab=ACTB}
C {devices/ipin.sym} -600 200 0 0 {name=p6 lab=EN0}
C {devices/ipin.sym} -600 240 0 0 {name=p7 lab=EN1}
C {devices/ipin.sym} -600 280 0 0 {name=p8 lab=EN2}
C {devices/ipin.sym} -600 320 0 0 {name=p9 lab=EN3}
C {devices/ipin.sym} -600 360 0 0 {name=p10 lab=EN4}
C {devices/ipin.sym} -600 400 0 0 {name=p11 lab=EN5}
C {devices/ipin.sym} -600 440 0 0 {name=p12 lab=ENB0}
C {devices/ipin.sym} -600 480 0 0 {name=p13 lab=ENB1}
C {devices/ipin.sym} -600 520 0 0 {name=p14 lab=ENB2}
C {devices/ipin.sym} -600 560 0 0 {name=p15 lab=ENB3}
C {devices/ipin.sym} -600 600 0 0 {name=p16 lab=ENB4}
C {devices/ipin.sym} -600 640 0 0 {name=p17 lab=ENB5}
C {devices/opin.sym} -600 680 0 0 {name=p18 lab=OUT}
C {devices/iopin.sym} -600 720 0 0 {name=p19 lab=VDD}
C {devices/iopin.sym} -600 760 0 0 {name=p20 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPE_b0 L=0.4 W=22.0 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 20 0 130 0 {lab=VDD}
C {devices/lab_pin.sym} 130 0 0 1 {name=l1 lab=VDD}
N 20 -30 20 -60 {lab=VDD}
C {devices/lab_pin.sym} 20 -60 0 0 {name=l2 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 360 0 0 0 {name=MPE_b1 L=0.4 W=22.0 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 380 0 490 0 {lab=VDD}
C {devices/lab_pin.sym} 490 0 0 1 {name=l3 lab=VDD}
N 380 -30 380 -60 {lab=VDD}
C {devices/lab_pin.sym} 380 -60 0 0 {name=l4 lab=VDD}
N 20 30 20 60 {lab=}
N 380 30 380 60 {lab=}
N 20 60 380 60 {lab=}
C {sky130_fd_pr/pfet_01v8.sym} 0 120 0 0 {name=MPI_b L=0.15 W=22.0 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as=0 ps=0 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 20 120 130 120 {lab=VDD}
C {devices/lab_pin.sym} 130 120 0 1 {name=l5 lab=VDD}
N 20 60 20 90 {lab=}
C {sky130_fd_pr/pfet_01v8.sym} 720 0 0 0 {name=MPE_0 L=0.4 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 740 0 850 0 {lab=VDD}
C {devices/lab_pin.sym} 850 0 0 1 {name=l6 lab=VDD}
N 740 -30 740 -60 {lab=VDD}
C {devices/lab_pin.sym} 740 -60 0 0 {name=l7 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 720 120 0 0 {name=MPI_0 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as=0 ps=0 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 740 120 850 120 {lab=VDD}
C {devices/lab_pin.sym} 850 120 0 1 {name=l8 lab=VDD}
N 740 30 740 90 {lab=}
C {sky130_fd_pr/pfet_01v8.sym} 1440 0 0 0 {name=MPE_1 L=0.4 W=2.38 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1460 0 1570 0 {lab=VDD}
C {devices/lab_pin.sym} 1570 0 0 1 {name=l9 lab=VDD}
N 1460 -30 1460 -60 {lab=VDD}
C {devices/lab_pin.sym} 1460 -60 0 0 {name=l10 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1440 120 0 0 {name=MPI_1 L=0.15 W=2.38 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as=0 ps=0 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1460 120 1570 120 {lab=VDD}
C {devices/lab_pin.sym} 1570 120 0 1 {name=l11 lab=VDD}
N 1460 30 1460 90 {lab=}
C {sky130_fd_pr/pfet_01v8.sym} 2160 0 0 0 {name=MPE_2 L=0.4 W=4.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2180 0 2290 0 {lab=VDD}
C {devices/lab_pin.sym} 2290 0 0 1 {name=l12 lab=VDD}
N 2180 -30 2180 -60 {lab=VDD}
C {devices/lab_pin.sym} 2180 -60 0 0 {name=l13 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2160 120 0 0 {name=MPI_2 L=0.15 W=4.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as=0 ps=0 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2180 120 2290 120 {lab=VDD}
C {devices/lab_pin.sym} 2290 120 0 1 {name=l14 lab=VDD}
N 2180 30 2180 90 {lab=}
C {sky130_fd_pr/pfet_01v8.sym} 2880 0 0 0 {name=MPE_3 L=0.4 W=8.48 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2900 0 3010 0 {lab=VDD}
C {devices/lab_pin.sym} 3010 0 0 1 {name=l15 lab=VDD}
N 2900 -30 2900 -60 {lab=VDD}
C {devices/lab_pin.sym} 2900 -60 0 0 {name=l16 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2880 120 0 0 {name=MPI_3 L=0.15 W=8.48 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as=0 ps=0 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2900 120 3010 120 {lab=VDD}
C {devices/lab_pin.sym} 3010 120 0 1 {name=l17 lab=VDD}
N 2900 30 2900 90 {lab=}
C {sky130_fd_pr/pfet_01v8.sym} 3600 0 0 0 {name=MPE_4 L=0.4 W=16.0 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 3620 0 3730 0 {lab=VDD}
C {devices/lab_pin.sym} 3730 0 0 1 {name=l18 lab=VDD}
N 3620 -30 3620 -60 {lab=VDD}
C {devices/lab_pin.sym} 3620 -60 0 0 {name=l19 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3600 120 0 0 {name=MPI_4 L=0.15 W=16.0 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as=0 ps=0 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 3620 120 3730 120 {lab=VDD}
C {devices/lab_pin.sym} 3730 120 0 1 {name=l20 lab=VDD}
N 3620 30 3620 90 {lab=}
C {sky130_fd_pr/pfet_01v8.sym} 4320 0 0 0 {name=MPE_5 L=0.4 W=32.0 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 4340 0 4450 0 {lab=VDD}
C {devices/lab_pin.sym} 4450 0 0 1 {name=l21 lab=VDD}
N 4340 -30 4340 -60 {lab=VDD}
C {devices/lab_pin.sym} 4340 -60 0 0 {name=l22 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 4320 120 0 0 {name=MPI_5 L=0.15 W=32.0 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as=0 ps=0 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 4340 120 4450 120 {lab=VDD}
C {devices/lab_pin.sym} 4450 120 0 1 {name=l23 lab=VDD}
N 4340 30 4340 90 {lab=}
N 20 150 20 180 {lab=}
N 740 150 740 180 {lab=}
N 1460 150 1460 180 {lab=}
N 2180 150 2180 180 {lab=}
N 2900 150 2900 180 {lab=}
N 3620 150 3620 180 {lab=}
N 4340 150 4340 180 {lab=}
N 20 180 4340 180 {lab=}
C {sky130_fd_pr/nfet_01v8.sym} 0 240 0 0 {name=MNI_b L=0.15 W=9.24 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as=0 ps=0 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 20 240 130 240 {lab=VSS}
C {devices/lab_pin.sym} 130 240 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 360 0 0 {name=MNE_b L=0.4 W=9.24 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 20 360 130 360 {lab=VSS}
C {devices/lab_pin.sym} 130 360 0 1 {name=l25 lab=VSS}
N 20 390 20 420 {lab=VSS}
C {devices/lab_pin.sym} 20 420 0 0 {name=l26 lab=VSS}
N 20 270 20 330 {lab=}
C {sky130_fd_pr/nfet_01v8.sym} 720 240 0 0 {name=MNI_0 L=0.15 W=0.53 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as=0 ps=0 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 740 240 850 240 {lab=VSS}
C {devices/lab_pin.sym} 850 240 0 1 {name=l27 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 720 360 0 0 {name=MNE_0 L=0.4 W=0.53 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 740 360 850 360 {lab=VSS}
C {devices/lab_pin.sym} 850 360 0 1 {name=l28 lab=VSS}
N 740 390 740 420 {lab=VSS}
C {devices/lab_pin.sym} 740 420 0 0 {name=l29 lab=VSS}
N 740 270 740 330 {lab=}
C {sky130_fd_pr/nfet_01v8.sym} 1440 240 0 0 {name=MNI_1 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as=0 ps=0 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1460 240 1570 240 {lab=VSS}
C {devices/lab_pin.sym} 1570 240 0 1 {name=l30 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1440 360 0 0 {name=MNE_1 L=0.4 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1460 360 1570 360 {lab=VSS}
C {devices/lab_pin.sym} 1570 360 0 1 {name=l31 lab=VSS}
N 1460 390 1460 420 {lab=VSS}
C {devices/lab_pin.sym} 1460 420 0 0 {name=l32 lab=VSS}
N 1460 270 1460 330 {lab=}
C {sky130_fd_pr/nfet_01v8.sym} 2160 240 0 0 {name=MNI_2 L=0.15 W=1.85 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as=0 ps=0 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2180 240 2290 240 {lab=VSS}
C {devices/lab_pin.sym} 2290 240 0 1 {name=l33 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2160 360 0 0 {name=MNE_2 L=0.4 W=1.85 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2180 360 2290 360 {lab=VSS}
C {devices/lab_pin.sym} 2290 360 0 1 {name=l34 lab=VSS}
N 2180 390 2180 420 {lab=VSS}
C {devices/lab_pin.sym} 2180 420 0 0 {name=l35 lab=VSS}
N 2180 270 2180 330 {lab=}
C {sky130_fd_pr/nfet_01v8.sym} 2880 240 0 0 {name=MNI_3 L=0.15 W=3.56 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as=0 ps=0 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2900 240 3010 240 {lab=VSS}
C {devices/lab_pin.sym} 3010 240 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2880 360 0 0 {name=MNE_3 L=0.4 W=3.56 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2900 360 3010 360 {lab=VSS}
C {devices/lab_pin.sym} 3010 360 0 1 {name=l37 lab=VSS}
N 2900 390 2900 420 {lab=VSS}
C {devices/lab_pin.sym} 2900 420 0 0 {name=l38 lab=VSS}
N 2900 270 2900 330 {lab=}
C {sky130_fd_pr/nfet_01v8.sym} 3600 240 0 0 {name=MNI_4 L=0.15 W=6.72 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as=0 ps=0 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 3620 240 3730 240 {lab=VSS}
C {devices/lab_pin.sym} 3730 240 0 1 {name=l39 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3600 360 0 0 {name=MNE_4 L=0.4 W=6.72 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 3620 360 3730 360 {lab=VSS}
C {devices/lab_pin.sym} 3730 360 0 1 {name=l40 lab=VSS}
N 3620 390 3620 420 {lab=VSS}
C {devices/lab_pin.sym} 3620 420 0 0 {name=l41 lab=VSS}
N 3620 270 3620 330 {lab=}
C {sky130_fd_pr/nfet_01v8.sym} 4320 240 0 0 {name=MNI_5 L=0.15 W=13.44 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as=0 ps=0 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 4340 240 4450 240 {lab=VSS}
C {devices/lab_pin.sym} 4450 240 0 1 {name=l42 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4320 360 0 0 {name=MNE_5 L=0.4 W=13.44 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 4340 360 4450 360 {lab=VSS}
C {devices/lab_pin.sym} 4450 360 0 1 {name=l43 lab=VSS}
N 4340 390 4340 420 {lab=VSS}
C {devices/lab_pin.sym} 4340 420 0 0 {name=l44 lab=VSS}
N 4340 270 4340 330 {lab=}
N 20 210 20 180 {lab=}
N 740 210 740 180 {lab=}
N 1460 210 1460 180 {lab=}
N 2180 210 2180 180 {lab=}
N 2900 210 2900 180 {lab=}
N 3620 210 3620 180 {lab=}
N 4340 210 4340 180 {lab=}
N 20 180 4340 180 {lab=}
N -20 120 -20 240 {lab=}
N 700 120 700 240 {lab=}
N 1420 120 1420 240 {lab=}
N 2140 120 2140 240 {lab=}
N 2860 120 2860 240 {lab=}
N 3580 120 3580 240 {lab=}
N 4300 120 4300 240 {lab=}
N 4340 180 4700 180 {lab=}
N -20 0 -60 0 {lab=EN1}
C {devices/lab_pin.sym} -60 0 0 0 {name=l45 lab=EN1}
N 340 0 300 0 {lab=ENB1}
C {devices/lab_pin.sym} 300 0 0 0 {name=l46 lab=ENB1}
N 700 0 660 0 {lab=ENB0}
C {devices/lab_pin.sym} 660 0 0 0 {name=l47 lab=ENB0}
N 1420 0 1380 0 {lab=ENB1}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l48 lab=ENB1}
N 2140 0 2100 0 {lab=ENB2}
C {devices/lab_pin.sym} 2100 0 0 0 {name=l49 lab=ENB2}
N 2860 0 2820 0 {lab=ENB3}
C {devices/lab_pin.sym} 2820 0 0 0 {name=l50 lab=ENB3}
N 3580 0 3540 0 {lab=ENB4}
C {devices/lab_pin.sym} 3540 0 0 0 {name=l51 lab=ENB4}
N 4300 0 4260 0 {lab=ENB5}
C {devices/lab_pin.sym} 4260 0 0 0 {name=l52 lab=ENB5}
N -20 360 -60 360 {lab=VDD}
C {devices/lab_pin.sym} -60 360 0 0 {name=l53 lab=VDD}
N 700 360 660 360 {lab=EN0}
C {devices/lab_pin.sym} 660 360 0 0 {name=l54 lab=EN0}
N 1420 360 1380 360 {lab=EN1}
C {devices/lab_pin.sym} 1380 360 0 0 {name=l55 lab=EN1}
N 2140 360 2100 360 {lab=EN2}
C {devices/lab_pin.sym} 2100 360 0 0 {name=l56 lab=EN2}
N 2860 360 2820 360 {lab=EN3}
C {devices/lab_pin.sym} 2820 360 0 0 {name=l57 lab=EN3}
N 3580 360 3540 360 {lab=EN4}
C {devices/lab_pin.sym} 3540 360 0 0 {name=l58 lab=EN4}
N 4300 360 4260 360 {lab=EN5}
C {devices/lab_pin.sym} 4260 360 0 0 {name=l59 lab=EN5}
N -20 180 -60 180 {lab=IN}
C {devices/lab_pin.sym} -60 180 0 0 {name=l60 lab=IN}
N 700 120 660 120 {lab=IN}
C {devices/lab_pin.sym} 660 120 0 0 {name=l61 lab=IN}
N 1420 120 1380 120 {lab=IN}
C {devices/lab_pin.sym} 1380 120 0 0 {name=l62 lab=IN}
N 2140 120 2100 120 {lab=IN}
C {devices/lab_pin.sym} 2100 120 0 0 {name=l63 lab=IN}
N 2860 120 2820 120 {lab=IN}
C {devices/lab_pin.sym} 2820 120 0 0 {name=l64 lab=IN}
N 3580 120 3540 120 {lab=IN}
C {devices/lab_pin.sym} 3540 120 0 0 {name=l65 lab=IN}
N 4300 120 4260 120 {lab=IN}
C {devices/lab_pin.sym} 4260 120 0 0 {name=l66 lab=IN}
C {sky130_fd_pr/pfet_01v8.sym} 1080 0 0 0 {name=MPH_0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1100 0 1210 0 {lab=VDD}
C {devices/lab_pin.sym} 1210 0 0 1 {name=l67 lab=VDD}
N 1060 0 1020 0 {lab=HP}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l68 lab=HP}
N 1100 -30 1100 -60 {lab=hold_p0}
C {devices/lab_pin.sym} 1100 -60 0 0 {name=l69 lab=hold_p0}
N 1100 30 1100 60 {lab=}
N 1100 60 740 60 {lab=}
C {devices/lab_wire.sym} 920 60 0 0 {name=l70 sig_type=std_logic lab=p0}
C {sky130_fd_pr/nfet_01v8.sym} 1080 360 0 0 {name=MNH_0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1100 360 1210 360 {lab=VSS}
C {devices/lab_pin.sym} 1210 360 0 1 {name=l71 lab=VSS}
N 1060 360 1020 360 {lab=HN}
C {devices/lab_pin.sym} 1020 360 0 0 {name=l72 lab=HN}
N 1100 390 1100 420 {lab=hold_n}
C {devices/lab_pin.sym} 1100 420 0 0 {name=l73 lab=hold_n}
N 1100 330 1100 300 {lab=}
N 1100 300 740 300 {lab=}
C {devices/lab_wire.sym} 920 300 0 0 {name=l74 sig_type=std_logic lab=n0}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=MPH_1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1820 0 1930 0 {lab=VDD}
C {devices/lab_pin.sym} 1930 0 0 1 {name=l75 lab=VDD}
N 1780 0 1740 0 {lab=HP}
C {devices/lab_pin.sym} 1740 0 0 0 {name=l76 lab=HP}
N 1820 -30 1820 -60 {lab=hold_p}
C {devices/lab_pin.sym} 1820 -60 0 0 {name=l77 lab=hold_p}
N 1820 30 1820 60 {lab=}
N 1820 60 1460 60 {lab=}
C {devices/lab_wire.sym} 1640 60 0 0 {name=l78 sig_type=std_logic lab=p1}
C {sky130_fd_pr/nfet_01v8.sym} 1800 360 0 0 {name=MNH_1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1820 360 1930 360 {lab=VSS}
C {devices/lab_pin.sym} 1930 360 0 1 {name=l79 lab=VSS}
N 1780 360 1740 360 {lab=HN}
C {devices/lab_pin.sym} 1740 360 0 0 {name=l80 lab=HN}
N 1820 390 1820 420 {lab=hold_n1}
C {devices/lab_pin.sym} 1820 420 0 0 {name=l81 lab=hold_n1}
N 1820 330 1820 300 {lab=}
N 1820 300 1460 300 {lab=}
C {devices/lab_wire.sym} 1640 300 0 0 {name=l82 sig_type=std_logic lab=n1}
C {sky130_fd_pr/pfet_01v8.sym} 2520 0 0 0 {name=MPH_2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2540 0 2650 0 {lab=VDD}
C {devices/lab_pin.sym} 2650 0 0 1 {name=l83 lab=VDD}
N 2500 0 2460 0 {lab=HP}
C {devices/lab_pin.sym} 2460 0 0 0 {name=l84 lab=HP}
N 2540 -30 2540 -60 {lab=hold_p}
C {devices/lab_pin.sym} 2540 -60 0 0 {name=l85 lab=hold_p}
N 2540 30 2540 60 {lab=}
N 2540 60 2180 60 {lab=}
C {devices/lab_wire.sym} 2360 60 0 0 {name=l86 sig_type=std_logic lab=p2}
C {sky130_fd_pr/nfet_01v8.sym} 2520 360 0 0 {name=MNH_2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2540 360 2650 360 {lab=VSS}
C {devices/lab_pin.sym} 2650 360 0 1 {name=l87 lab=VSS}
N 2500 360 2460 360 {lab=HN}
C {devices/lab_pin.sym} 2460 360 0 0 {name=l88 lab=HN}
N 2540 390 2540 420 {lab=hold_n}
C {devices/lab_pin.sym} 2540 420 0 0 {name=l89 lab=hold_n}
N 2540 330 2540 300 {lab=}
N 2540 300 2180 300 {lab=}
C {devices/lab_wire.sym} 2360 300 0 0 {name=l90 sig_type=std_logic lab=n2}
C {sky130_fd_pr/pfet_01v8.sym} 3240 0 0 0 {name=MPH_3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 3260 0 3370 0 {lab=VDD}
C {devices/lab_pin.sym} 3370 0 0 1 {name=l91 lab=VDD}
N 3220 0 3180 0 {lab=HP}
C {devices/lab_pin.sym} 3180 0 0 0 {name=l92 lab=HP}
N 3260 -30 3260 -60 {lab=hold_p}
C {devices/lab_pin.sym} 3260 -60 0 0 {name=l93 lab=hold_p}
N 3260 30 3260 60 {lab=}
N 3260 60 2900 60 {lab=}
C {devices/lab_wire.sym} 3080 60 0 0 {name=l94 sig_type=std_logic lab=p3}
C {sky130_fd_pr/nfet_01v8.sym} 3240 360 0 0 {name=MNH_3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 3260 360 3370 360 {lab=VSS}
C {devices/lab_pin.sym} 3370 360 0 1 {name=l95 lab=VSS}
N 3220 360 3180 360 {lab=HN}
C {devices/lab_pin.sym} 3180 360 0 0 {name=l96 lab=HN}
N 3260 390 3260 420 {lab=hold_n}
C {devices/lab_pin.sym} 3260 420 0 0 {name=l97 lab=hold_n}
N 3260 330 3260 300 {lab=}
N 3260 300 2900 300 {lab=}
C {devices/lab_wire.sym} 3080 300 0 0 {name=l98 sig_type=std_logic lab=n3}
C {sky130_fd_pr/pfet_01v8.sym} 3960 0 0 0 {name=MPH_4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 3980 0 4090 0 {lab=VDD}
C {devices/lab_pin.sym} 4090 0 0 1 {name=l99 lab=VDD}
N 3940 0 3900 0 {lab=HP}
C {devices/lab_pin.sym} 3900 0 0 0 {name=l100 lab=HP}
N 3980 -30 3980 -60 {lab=hold_p}
C {devices/lab_pin.sym} 3980 -60 0 0 {name=l101 lab=hold_p}
N 3980 30 3980 60 {lab=}
N 3980 60 3620 60 {lab=}
C {devices/lab_wire.sym} 3800 60 0 0 {name=l102 sig_type=std_logic lab=p4}
C {sky130_fd_pr/nfet_01v8.sym} 3960 360 0 0 {name=MNH_4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 3980 360 4090 360 {lab=VSS}
C {devices/lab_pin.sym} 4090 360 0 1 {name=l103 lab=VSS}
N 3940 360 3900 360 {lab=HN}
C {devices/lab_pin.sym} 3900 360 0 0 {name=l104 lab=HN}
N 3980 390 3980 420 {lab=hold_n}
C {devices/lab_pin.sym} 3980 420 0 0 {name=l105 lab=hold_n}
N 3980 330 3980 300 {lab=}
N 3980 300 3620 300 {lab=}
C {devices/lab_wire.sym} 3800 300 0 0 {name=l106 sig_type=std_logic lab=n4}
C {sky130_fd_pr/pfet_01v8.sym} 4680 0 0 0 {name=MPH_5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 4700 0 4810 0 {lab=VDD}
C {devices/lab_pin.sym} 4810 0 0 1 {name=l107 lab=VDD}
N 4660 0 4620 0 {lab=HP}
C {devices/lab_pin.sym} 4620 0 0 0 {name=l108 lab=HP}
N 4700 -30 4700 -60 {lab=hold_p}
C {devices/lab_pin.sym} 4700 -60 0 0 {name=l109 lab=hold_p}
N 4700 30 4700 60 {lab=}
N 4700 60 4340 60 {lab=}
C {devices/lab_wire.sym} 4520 60 0 0 {name=l110 sig_type=std_logic lab=p5}
C {sky130_fd_pr/nfet_01v8.sym} 4680 360 0 0 {name=MNH_5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 4700 360 4810 360 {lab=VSS}
C {devices/lab_pin.sym} 4810 360 0 1 {name=l111 lab=VSS}
N 4660 360 4620 360 {lab=HN}
C {devices/lab_pin.sym} 4620 360 0 0 {name=l112 lab=HN}
N 4700 390 4700 420 {lab=hold_n}
C {devices/lab_pin.sym} 4700 420 0 0 {name=l113 lab=hold_n}
N 4700 330 4700 300 {lab=}
N 4700 300 4340 300 {lab=}
C {devices/lab_wire.sym} 4520 300 0 0 {name=l114 sig_type=std_logic lab=n5}
C {sky130_fd_pr/pfet_01v8.sym} 5040 0 0 0 {name=MPA_0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 5060 0 5170 0 {lab=VDD}
C {devices/lab_pin.sym} 5170 0 0 1 {name=l115 lab=VDD}
N 5020 0 4980 0 {lab=ACTB}
C {devices/lab_pin.sym} 4980 0 0 0 {name=l116 lab=ACTB}
N 5060 -30 5060 -60 {lab=VDD}
C {devices/lab_pin.sym} 5060 -60 0 0 {name=l117 lab=VDD}
N 5060 30 5060 60 {lab=hold_p0}
C {devices/lab_pin.sym} 5060 60 0 0 {name=l118 lab=hold_p0}
C {sky130_fd_pr/pfet_01v8.sym} 5400 0 0 0 {name=MPA L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 5420 0 5530 0 {lab=VDD}
C {devices/lab_pin.sym} 5530 0 0 1 {name=l119 lab=VDD}
N 5380 0 5340 0 {lab=ACTB}
C {devices/lab_pin.sym} 5340 0 0 0 {name=l120 lab=ACTB}
N 5420 -30 5420 -60 {lab=VDD}
C {devices/lab_pin.sym} 5420 -60 0 0 {name=l121 lab=VDD}
N 5420 30 5420 60 {lab=hold_p}
C {devices/lab_pin.sym} 5420 60 0 0 {name=l122 lab=hold_p}
C {sky130_fd_pr/nfet_01v8.sym} 5040 360 0 0 {name=MNA_1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 5060 360 5170 360 {lab=VSS}
C {devices/lab_pin.sym} 5170 360 0 1 {name=l123 lab=VSS}
N 5020 360 4980 360 {lab=ACT}
C {devices/lab_pin.sym} 4980 360 0 0 {name=l124 lab=ACT}
N 5060 330 5060 300 {lab=hold_n1}
C {devices/lab_pin.sym} 5060 300 0 0 {name=l125 lab=hold_n1}
N 5060 390 5060 420 {lab=VSS}
C {devices/lab_pin.sym} 5060 420 0 0 {name=l126 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 5400 360 0 0 {name=MNA L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 5420 360 5530 360 {lab=VSS}
C {devices/lab_pin.sym} 5530 360 0 1 {name=l127 lab=VSS}
N 5380 360 5340 360 {lab=ACT}
C {devices/lab_pin.sym} 5340 360 0 0 {name=l128 lab=ACT}
N 5420 330 5420 300 {lab=hold_n}
C {devices/lab_pin.sym} 5420 300 0 0 {name=l129 lab=hold_n}
N 5420 390 5420 420 {lab=VSS}
C {devices/lab_pin.sym} 5420 420 0 0 {name=l130 lab=VSS}
N 4700 180 4760 180 {lab=OUT}
C {devices/lab_pin.sym} 4760 180 0 1 {name=l131 lab=OUT}
C {devices/lab_pin.sym} 20 75 0 1 {name=l132 lab=pb}
C {devices/lab_pin.sym} 20 300 0 1 {name=l133 lab=nb}
