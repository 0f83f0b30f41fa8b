v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dl_stage legs at 2.0 times its PMOS and 1.6 times its NMOS, so T0 has the edge of a tap despite the idle loop bank. The
base PMOS is 2.5 times: at 2.0 times T0 rose slowly at code 7, where the idle drains outweigh the enabled legs, and S1's
interval read 7% long. The base legs are switched by mode (BP and BPB here, BL and BLB in the loop bank).} -100 -137.0 0 0 0.2 0.2 {}
T {PRF BANK} -100 -165.0 0 0 0.3 0.3 {}
T {T16 sees one stage input, as every tap does. The idle bank still puts its drains on T0 in both modes.} 2780 -123.5 0 0 0.2 0.2 {}
T {LOOP BANK} 2780 -151.5 0 0 0.3 0.3 {}
T {Loop NMOS enables sit next to T0, so the idle bank hides its NMOS stack nodes from the falling T0. They are L = 0.15, not 0.4 as in dl_stage, because
in ring mode an enabled leg's stack node rises with T0, and that charge grows with the code as the drive does, a delay that does not scale with the
code. The short gate cuts it to a quarter.} 2780 560 0 0 0.2 0.2 {}
T {Where two stacked devices share a diffusion, its area is counted once, on one of the two, and the other carries zero on that side.} -100 560 0 0 0.2 0.2 {}
C {devices/ipin.sym} -600 0 0 0 {name=p1 lab=P}
C {devices/ipin.sym} -600 40 0 0 {name=p2 lab=T16}
C {devices/opin.sym} -600 80 0 0 {name=p3 lab=OUT}
C {devices/ipin.sym} -600 120 0 0 {name=p4 lab=ENP0}
C {devices/ipin.sym} -600 160 0 0 {name=p5 lab=ENP1}
C {devices/ipin.sym} -600 200 0 0 {name=p6 lab=ENP2}
C {devices/ipin.sym} -600 240 0 0 {name=p7 lab=ENP3}
C {devices/ipin.sym} -600 280 0 0 {name=p8 lab=ENP4}
C {devices/ipin.sym} -600 320 0 0 {name=p9 lab=ENP5}
C {devices/ipin.sym} -600 360 0 0 {name=p10 lab=ENPB0}
C {devices/ipin.sym} -600 400 0 0 {name=p11 lab=ENPB1}
C {devices/ipin.sym} -600 440 0 0 {name=p12 lab=ENPB2}
C {devices/ipin.sym} -600 480 0 0 {name=p13 lab=ENPB3}
C {devices/ipin.sym} -600 520 0 0 {name=p14 lab=ENPB4}
C {devices/ipin.sym} -600 560 0 0 {name=p15 lab=ENPB5}
C {devices/ipin.sym} -600 600 0 0 {name=p16 lab=ENL0}
C {devices/ipin.sym} -600 640 0 0 {name=p17 lab=ENL1}
C {devices/ipin.sym} -600 680 0 0 {name=p18 lab=ENL2}
C {devices/ipin.sym} -600 720 0 0 {name=p19 lab=ENL3}
C {devices/ipin.sym} -600 760 0 0 {name=p20 lab=ENL4}
C {devices/ipin.sym} -600 800 0 0 {name=p21 lab=ENL5}
C {devices/ipin.sym} -600 840 0 0 {name=p22 lab=ENLB0}
C {devices/ipin.sym} -600 880 0 0 {name=p23 lab=ENLB1}
C {devices/ipin.sym} -600 920 0 0 {name=p24 lab=ENLB2}
C {devices/ipin.sym} -600 960 0 0 {name=p25 lab=ENLB3}
C {devices/ipin.sym} -600 1000 0 0 {name=p26 lab=ENLB4}
C {devices/ipin.sym} -600 1040 0 0 {name=p27 lab=ENLB5}
C {devices/ipin.sym} -600 1080 0 0 {name=p28 lab=BP}
C {devices/ipin.sym} -600 1120 0 0 {name=p29 lab=BPB}
C {devices/ipin.sym} -600 1160 0 0 {name=p30 lab=BL}
C {devices/ipin.sym} -600 1200 0 0 {name=p31 lab=BLB}
C {devices/iopin.sym} -600 1240 0 0 {name=p32 lab=VDD}
C {devices/iopin.sym} -600 1280 0 0 {name=p33 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPE_pb L=0.4 W=55.0 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 20 0 130 0 {lab=VDD}
C {devices/lab_pin.sym} 130 0 0 1 {name=l1 lab=VDD}
N 20 -30 20 -60 {lab=VDD}
C {devices/lab_pin.sym} 20 -60 0 0 {name=l2 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 120 0 0 {name=MPI_pb L=0.15 W=55.0 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="0" ps="0" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 20 120 130 120 {lab=VDD}
C {devices/lab_pin.sym} 130 120 0 1 {name=l3 lab=VDD}
N 20 30 20 90 {lab=}
C {sky130_fd_pr/pfet_01v8.sym} 360 0 0 0 {name=MPE_p0 L=0.4 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 380 0 490 0 {lab=VDD}
C {devices/lab_pin.sym} 490 0 0 1 {name=l4 lab=VDD}
N 380 -30 380 -60 {lab=VDD}
C {devices/lab_pin.sym} 380 -60 0 0 {name=l5 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 360 120 0 0 {name=MPI_p0 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="0" ps="0" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 380 120 490 120 {lab=VDD}
C {devices/lab_pin.sym} 490 120 0 1 {name=l6 lab=VDD}
N 380 30 380 90 {lab=}
C {sky130_fd_pr/pfet_01v8.sym} 720 0 0 0 {name=MPE_p1 L=0.4 W=4.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 740 0 850 0 {lab=VDD}
C {devices/lab_pin.sym} 850 0 0 1 {name=l7 lab=VDD}
N 740 -30 740 -60 {lab=VDD}
C {devices/lab_pin.sym} 740 -60 0 0 {name=l8 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 720 120 0 0 {name=MPI_p1 L=0.15 W=4.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="0" ps="0" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 740 120 850 120 {lab=VDD}
C {devices/lab_pin.sym} 850 120 0 1 {name=l9 lab=VDD}
N 740 30 740 90 {lab=}
C {sky130_fd_pr/pfet_01v8.sym} 1080 0 0 0 {name=MPE_p2 L=0.4 W=8.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1100 0 1210 0 {lab=VDD}
C {devices/lab_pin.sym} 1210 0 0 1 {name=l10 lab=VDD}
N 1100 -30 1100 -60 {lab=VDD}
C {devices/lab_pin.sym} 1100 -60 0 0 {name=l11 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1080 120 0 0 {name=MPI_p2 L=0.15 W=8.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="0" ps="0" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1100 120 1210 120 {lab=VDD}
C {devices/lab_pin.sym} 1210 120 0 1 {name=l12 lab=VDD}
N 1100 30 1100 90 {lab=}
C {sky130_fd_pr/pfet_01v8.sym} 1440 0 0 0 {name=MPE_p3 L=0.4 W=16.0 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1460 0 1570 0 {lab=VDD}
C {devices/lab_pin.sym} 1570 0 0 1 {name=l13 lab=VDD}
N 1460 -30 1460 -60 {lab=VDD}
C {devices/lab_pin.sym} 1460 -60 0 0 {name=l14 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1440 120 0 0 {name=MPI_p3 L=0.15 W=16.0 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="0" ps="0" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1460 120 1570 120 {lab=VDD}
C {devices/lab_pin.sym} 1570 120 0 1 {name=l15 lab=VDD}
N 1460 30 1460 90 {lab=}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=MPE_p4 L=0.4 W=32.0 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1820 0 1930 0 {lab=VDD}
C {devices/lab_pin.sym} 1930 0 0 1 {name=l16 lab=VDD}
N 1820 -30 1820 -60 {lab=VDD}
C {devices/lab_pin.sym} 1820 -60 0 0 {name=l17 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1800 120 0 0 {name=MPI_p4 L=0.15 W=32.0 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="0" ps="0" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1820 120 1930 120 {lab=VDD}
C {devices/lab_pin.sym} 1930 120 0 1 {name=l18 lab=VDD}
N 1820 30 1820 90 {lab=}
C {sky130_fd_pr/pfet_01v8.sym} 2160 0 0 0 {name=MPE_p5 L=0.4 W=64.0 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2180 0 2290 0 {lab=VDD}
C {devices/lab_pin.sym} 2290 0 0 1 {name=l19 lab=VDD}
N 2180 -30 2180 -60 {lab=VDD}
C {devices/lab_pin.sym} 2180 -60 0 0 {name=l20 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2160 120 0 0 {name=MPI_p5 L=0.15 W=64.0 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="0" ps="0" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2180 120 2290 120 {lab=VDD}
C {devices/lab_pin.sym} 2290 120 0 1 {name=l21 lab=VDD}
N 2180 30 2180 90 {lab=}
C {sky130_fd_pr/pfet_01v8.sym} 2880 0 0 0 {name=MPE_lb L=0.4 W=22.0 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2900 0 3010 0 {lab=VDD}
C {devices/lab_pin.sym} 3010 0 0 1 {name=l22 lab=VDD}
N 2900 -30 2900 -60 {lab=VDD}
C {devices/lab_pin.sym} 2900 -60 0 0 {name=l23 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2880 120 0 0 {name=MPI_lb L=0.15 W=22.0 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="0" ps="0" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2900 120 3010 120 {lab=VDD}
C {devices/lab_pin.sym} 3010 120 0 1 {name=l24 lab=VDD}
N 2900 30 2900 90 {lab=}
C {sky130_fd_pr/pfet_01v8.sym} 3240 0 0 0 {name=MPE_l0 L=0.4 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 3260 0 3370 0 {lab=VDD}
C {devices/lab_pin.sym} 3370 0 0 1 {name=l25 lab=VDD}
N 3260 -30 3260 -60 {lab=VDD}
C {devices/lab_pin.sym} 3260 -60 0 0 {name=l26 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3240 120 0 0 {name=MPI_l0 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="0" ps="0" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 3260 120 3370 120 {lab=VDD}
C {devices/lab_pin.sym} 3370 120 0 1 {name=l27 lab=VDD}
N 3260 30 3260 90 {lab=}
C {sky130_fd_pr/pfet_01v8.sym} 3600 0 0 0 {name=MPE_l1 L=0.4 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 3620 0 3730 0 {lab=VDD}
C {devices/lab_pin.sym} 3730 0 0 1 {name=l28 lab=VDD}
N 3620 -30 3620 -60 {lab=VDD}
C {devices/lab_pin.sym} 3620 -60 0 0 {name=l29 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3600 120 0 0 {name=MPI_l1 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="0" ps="0" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 3620 120 3730 120 {lab=VDD}
C {devices/lab_pin.sym} 3730 120 0 1 {name=l30 lab=VDD}
N 3620 30 3620 90 {lab=}
C {sky130_fd_pr/pfet_01v8.sym} 3960 0 0 0 {name=MPE_l2 L=0.4 W=4.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 3980 0 4090 0 {lab=VDD}
C {devices/lab_pin.sym} 4090 0 0 1 {name=l31 lab=VDD}
N 3980 -30 3980 -60 {lab=VDD}
C {devices/lab_pin.sym} 3980 -60 0 0 {name=l32 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3960 120 0 0 {name=MPI_l2 L=0.15 W=4.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="0" ps="0" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 3980 120 4090 120 {lab=VDD}
C {devices/lab_pin.sym} 4090 120 0 1 {name=l33 lab=VDD}
N 3980 30 3980 90 {lab=}
C {sky130_fd_pr/pfet_01v8.sym} 4320 0 0 0 {name=MPE_l3 L=0.4 W=8.0 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 4340 0 4450 0 {lab=VDD}
C {devices/lab_pin.sym} 4450 0 0 1 {name=l34 lab=VDD}
N 4340 -30 4340 -60 {lab=VDD}
C {devices/lab_pin.sym} 4340 -60 0 0 {name=l35 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 4320 120 0 0 {name=MPI_l3 L=0.15 W=8.0 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="0" ps="0" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 4340 120 4450 120 {lab=VDD}
C {devices/lab_pin.sym} 4450 120 0 1 {name=l36 lab=VDD}
N 4340 30 4340 90 {lab=}
C {sky130_fd_pr/pfet_01v8.sym} 4680 0 0 0 {name=MPE_l4 L=0.4 W=16.0 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 4700 0 4810 0 {lab=VDD}
C {devices/lab_pin.sym} 4810 0 0 1 {name=l37 lab=VDD}
N 4700 -30 4700 -60 {lab=VDD}
C {devices/lab_pin.sym} 4700 -60 0 0 {name=l38 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 4680 120 0 0 {name=MPI_l4 L=0.15 W=16.0 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="0" ps="0" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 4700 120 4810 120 {lab=VDD}
C {devices/lab_pin.sym} 4810 120 0 1 {name=l39 lab=VDD}
N 4700 30 4700 90 {lab=}
C {sky130_fd_pr/pfet_01v8.sym} 5040 0 0 0 {name=MPE_l5 L=0.4 W=32.0 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 5060 0 5170 0 {lab=VDD}
C {devices/lab_pin.sym} 5170 0 0 1 {name=l40 lab=VDD}
N 5060 -30 5060 -60 {lab=VDD}
C {devices/lab_pin.sym} 5060 -60 0 0 {name=l41 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 5040 120 0 0 {name=MPI_l5 L=0.15 W=32.0 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="0" ps="0" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 5060 120 5170 120 {lab=VDD}
C {devices/lab_pin.sym} 5170 120 0 1 {name=l42 lab=VDD}
N 5060 30 5060 90 {lab=}
N 20 150 20 180 {lab=}
N 380 150 380 180 {lab=}
N 740 150 740 180 {lab=}
N 1100 150 1100 180 {lab=}
N 1460 150 1460 180 {lab=}
N 1820 150 1820 180 {lab=}
N 2180 150 2180 180 {lab=}
N 2900 150 2900 180 {lab=}
N 3260 150 3260 180 {lab=}
N 3620 150 3620 180 {lab=}
N 3980 150 3980 180 {lab=}
N 4340 150 4340 180 {lab=}
N 4700 150 4700 180 {lab=}
N 5060 150 5060 180 {lab=}
N 20 180 5060 180 {lab=}
C {sky130_fd_pr/nfet_01v8.sym} 0 240 0 0 {name=MNI_pb L=0.15 W=14.78 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="0" ps="0" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 20 240 130 240 {lab=VSS}
C {devices/lab_pin.sym} 130 240 0 1 {name=l43 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 360 0 0 {name=MNE_pb L=0.4 W=14.78 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 20 360 130 360 {lab=VSS}
C {devices/lab_pin.sym} 130 360 0 1 {name=l44 lab=VSS}
N 20 390 20 420 {lab=VSS}
C {devices/lab_pin.sym} 20 420 0 0 {name=l45 lab=VSS}
N 20 270 20 330 {lab=}
C {sky130_fd_pr/nfet_01v8.sym} 360 240 0 0 {name=MNI_p0 L=0.15 W=0.67 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="0" ps="0" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 380 240 490 240 {lab=VSS}
C {devices/lab_pin.sym} 490 240 0 1 {name=l46 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 360 360 0 0 {name=MNE_p0 L=0.4 W=0.67 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 380 360 490 360 {lab=VSS}
C {devices/lab_pin.sym} 490 360 0 1 {name=l47 lab=VSS}
N 380 390 380 420 {lab=VSS}
C {devices/lab_pin.sym} 380 420 0 0 {name=l48 lab=VSS}
N 380 270 380 330 {lab=}
C {sky130_fd_pr/nfet_01v8.sym} 720 240 0 0 {name=MNI_p1 L=0.15 W=1.34 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="0" ps="0" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 740 240 850 240 {lab=VSS}
C {devices/lab_pin.sym} 850 240 0 1 {name=l49 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 720 360 0 0 {name=MNE_p1 L=0.4 W=1.34 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 740 360 850 360 {lab=VSS}
C {devices/lab_pin.sym} 850 360 0 1 {name=l50 lab=VSS}
N 740 390 740 420 {lab=VSS}
C {devices/lab_pin.sym} 740 420 0 0 {name=l51 lab=VSS}
N 740 270 740 330 {lab=}
C {sky130_fd_pr/nfet_01v8.sym} 1080 240 0 0 {name=MNI_p2 L=0.15 W=2.69 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="0" ps="0" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1100 240 1210 240 {lab=VSS}
C {devices/lab_pin.sym} 1210 240 0 1 {name=l52 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1080 360 0 0 {name=MNE_p2 L=0.4 W=2.69 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1100 360 1210 360 {lab=VSS}
C {devices/lab_pin.sym} 1210 360 0 1 {name=l53 lab=VSS}
N 1100 390 1100 420 {lab=VSS}
C {devices/lab_pin.sym} 1100 420 0 0 {name=l54 lab=VSS}
N 1100 270 1100 330 {lab=}
C {sky130_fd_pr/nfet_01v8.sym} 1440 240 0 0 {name=MNI_p3 L=0.15 W=5.38 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="0" ps="0" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1460 240 1570 240 {lab=VSS}
C {devices/lab_pin.sym} 1570 240 0 1 {name=l55 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1440 360 0 0 {name=MNE_p3 L=0.4 W=5.38 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1460 360 1570 360 {lab=VSS}
C {devices/lab_pin.sym} 1570 360 0 1 {name=l56 lab=VSS}
N 1460 390 1460 420 {lab=VSS}
C {devices/lab_pin.sym} 1460 420 0 0 {name=l57 lab=VSS}
N 1460 270 1460 330 {lab=}
C {sky130_fd_pr/nfet_01v8.sym} 1800 240 0 0 {name=MNI_p4 L=0.15 W=10.75 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="0" ps="0" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1820 240 1930 240 {lab=VSS}
C {devices/lab_pin.sym} 1930 240 0 1 {name=l58 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 360 0 0 {name=MNE_p4 L=0.4 W=10.75 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1820 360 1930 360 {lab=VSS}
C {devices/lab_pin.sym} 1930 360 0 1 {name=l59 lab=VSS}
N 1820 390 1820 420 {lab=VSS}
C {devices/lab_pin.sym} 1820 420 0 0 {name=l60 lab=VSS}
N 1820 270 1820 330 {lab=}
C {sky130_fd_pr/nfet_01v8.sym} 2160 240 0 0 {name=MNI_p5 L=0.15 W=21.5 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="0" ps="0" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2180 240 2290 240 {lab=VSS}
C {devices/lab_pin.sym} 2290 240 0 1 {name=l61 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2160 360 0 0 {name=MNE_p5 L=0.4 W=21.5 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2180 360 2290 360 {lab=VSS}
C {devices/lab_pin.sym} 2290 360 0 1 {name=l62 lab=VSS}
N 2180 390 2180 420 {lab=VSS}
C {devices/lab_pin.sym} 2180 420 0 0 {name=l63 lab=VSS}
N 2180 270 2180 330 {lab=}
C {sky130_fd_pr/nfet_01v8.sym} 2880 240 0 0 {name=MNE_lb L=0.15 W=9.24 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="0" ps="0" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2900 240 3010 240 {lab=VSS}
C {devices/lab_pin.sym} 3010 240 0 1 {name=l64 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2880 360 0 0 {name=MNI_lb L=0.15 W=9.24 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2900 360 3010 360 {lab=VSS}
C {devices/lab_pin.sym} 3010 360 0 1 {name=l65 lab=VSS}
N 2900 390 2900 420 {lab=VSS}
C {devices/lab_pin.sym} 2900 420 0 0 {name=l66 lab=VSS}
N 2900 270 2900 330 {lab=}
C {sky130_fd_pr/nfet_01v8.sym} 3240 240 0 0 {name=MNE_l0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="0" ps="0" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 3260 240 3370 240 {lab=VSS}
C {devices/lab_pin.sym} 3370 240 0 1 {name=l67 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3240 360 0 0 {name=MNI_l0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 3260 360 3370 360 {lab=VSS}
C {devices/lab_pin.sym} 3370 360 0 1 {name=l68 lab=VSS}
N 3260 390 3260 420 {lab=VSS}
C {devices/lab_pin.sym} 3260 420 0 0 {name=l69 lab=VSS}
N 3260 270 3260 330 {lab=}
C {sky130_fd_pr/nfet_01v8.sym} 3600 240 0 0 {name=MNE_l1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="0" ps="0" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 3620 240 3730 240 {lab=VSS}
C {devices/lab_pin.sym} 3730 240 0 1 {name=l70 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3600 360 0 0 {name=MNI_l1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 3620 360 3730 360 {lab=VSS}
C {devices/lab_pin.sym} 3730 360 0 1 {name=l71 lab=VSS}
N 3620 390 3620 420 {lab=VSS}
C {devices/lab_pin.sym} 3620 420 0 0 {name=l72 lab=VSS}
N 3620 270 3620 330 {lab=}
C {sky130_fd_pr/nfet_01v8.sym} 3960 240 0 0 {name=MNE_l2 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="0" ps="0" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 3980 240 4090 240 {lab=VSS}
C {devices/lab_pin.sym} 4090 240 0 1 {name=l73 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3960 360 0 0 {name=MNI_l2 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 3980 360 4090 360 {lab=VSS}
C {devices/lab_pin.sym} 4090 360 0 1 {name=l74 lab=VSS}
N 3980 390 3980 420 {lab=VSS}
C {devices/lab_pin.sym} 3980 420 0 0 {name=l75 lab=VSS}
N 3980 270 3980 330 {lab=}
C {sky130_fd_pr/nfet_01v8.sym} 4320 240 0 0 {name=MNE_l3 L=0.15 W=3.36 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="0" ps="0" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 4340 240 4450 240 {lab=VSS}
C {devices/lab_pin.sym} 4450 240 0 1 {name=l76 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4320 360 0 0 {name=MNI_l3 L=0.15 W=3.36 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 4340 360 4450 360 {lab=VSS}
C {devices/lab_pin.sym} 4450 360 0 1 {name=l77 lab=VSS}
N 4340 390 4340 420 {lab=VSS}
C {devices/lab_pin.sym} 4340 420 0 0 {name=l78 lab=VSS}
N 4340 270 4340 330 {lab=}
C {sky130_fd_pr/nfet_01v8.sym} 4680 240 0 0 {name=MNE_l4 L=0.15 W=6.72 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="0" ps="0" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 4700 240 4810 240 {lab=VSS}
C {devices/lab_pin.sym} 4810 240 0 1 {name=l79 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4680 360 0 0 {name=MNI_l4 L=0.15 W=6.72 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 4700 360 4810 360 {lab=VSS}
C {devices/lab_pin.sym} 4810 360 0 1 {name=l80 lab=VSS}
N 4700 390 4700 420 {lab=VSS}
C {devices/lab_pin.sym} 4700 420 0 0 {name=l81 lab=VSS}
N 4700 270 4700 330 {lab=}
C {sky130_fd_pr/nfet_01v8.sym} 5040 240 0 0 {name=MNE_l5 L=0.15 W=13.44 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="0" ps="0" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 5060 240 5170 240 {lab=VSS}
C {devices/lab_pin.sym} 5170 240 0 1 {name=l82 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 5040 360 0 0 {name=MNI_l5 L=0.15 W=13.44 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 5060 360 5170 360 {lab=VSS}
C {devices/lab_pin.sym} 5170 360 0 1 {name=l83 lab=VSS}
N 5060 390 5060 420 {lab=VSS}
C {devices/lab_pin.sym} 5060 420 0 0 {name=l84 lab=VSS}
N 5060 270 5060 330 {lab=}
N 20 210 20 180 {lab=}
N 380 210 380 180 {lab=}
N 740 210 740 180 {lab=}
N 1100 210 1100 180 {lab=}
N 1460 210 1460 180 {lab=}
N 1820 210 1820 180 {lab=}
N 2180 210 2180 180 {lab=}
N 2900 210 2900 180 {lab=}
N 3260 210 3260 180 {lab=}
N 3620 210 3620 180 {lab=}
N 3980 210 3980 180 {lab=}
N 4340 210 4340 180 {lab=}
N 4700 210 4700 180 {lab=}
N 5060 210 5060 180 {lab=}
N 20 180 5060 180 {lab=}
N -20 120 -20 240 {lab=}
N 340 120 340 240 {lab=}
N 700 120 700 240 {lab=}
N 1060 120 1060 240 {lab=}
N 1420 120 1420 240 {lab=}
N 1780 120 1780 240 {lab=}
N 2140 120 2140 240 {lab=}
N -20 0 -60 0 {lab=BPB}
C {devices/lab_pin.sym} -60 0 0 0 {name=l85 lab=BPB}
N 340 0 300 0 {lab=ENPB0}
C {devices/lab_pin.sym} 300 0 0 0 {name=l86 lab=ENPB0}
N 700 0 660 0 {lab=ENPB1}
C {devices/lab_pin.sym} 660 0 0 0 {name=l87 lab=ENPB1}
N 1060 0 1020 0 {lab=ENPB2}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l88 lab=ENPB2}
N 1420 0 1380 0 {lab=ENPB3}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l89 lab=ENPB3}
N 1780 0 1740 0 {lab=ENPB4}
C {devices/lab_pin.sym} 1740 0 0 0 {name=l90 lab=ENPB4}
N 2140 0 2100 0 {lab=ENPB5}
C {devices/lab_pin.sym} 2100 0 0 0 {name=l91 lab=ENPB5}
N 2860 0 2820 0 {lab=BLB}
C {devices/lab_pin.sym} 2820 0 0 0 {name=l92 lab=BLB}
N 2860 120 2820 120 {lab=T16}
C {devices/lab_pin.sym} 2820 120 0 0 {name=l93 lab=T16}
N 3220 0 3180 0 {lab=ENLB0}
C {devices/lab_pin.sym} 3180 0 0 0 {name=l94 lab=ENLB0}
N 3220 120 3180 120 {lab=T16}
C {devices/lab_pin.sym} 3180 120 0 0 {name=l95 lab=T16}
N 3580 0 3540 0 {lab=ENLB1}
C {devices/lab_pin.sym} 3540 0 0 0 {name=l96 lab=ENLB1}
N 3580 120 3540 120 {lab=T16}
C {devices/lab_pin.sym} 3540 120 0 0 {name=l97 lab=T16}
N 3940 0 3900 0 {lab=ENLB2}
C {devices/lab_pin.sym} 3900 0 0 0 {name=l98 lab=ENLB2}
N 3940 120 3900 120 {lab=T16}
C {devices/lab_pin.sym} 3900 120 0 0 {name=l99 lab=T16}
N 4300 0 4260 0 {lab=ENLB3}
C {devices/lab_pin.sym} 4260 0 0 0 {name=l100 lab=ENLB3}
N 4300 120 4260 120 {lab=T16}
C {devices/lab_pin.sym} 4260 120 0 0 {name=l101 lab=T16}
N 4660 0 4620 0 {lab=ENLB4}
C {devices/lab_pin.sym} 4620 0 0 0 {name=l102 lab=ENLB4}
N 4660 120 4620 120 {lab=T16}
C {devices/lab_pin.sym} 4620 120 0 0 {name=l103 lab=T16}
N 5020 0 4980 0 {lab=ENLB5}
C {devices/lab_pin.sym} 4980 0 0 0 {name=l104 lab=ENLB5}
N 5020 120 4980 120 {lab=T16}
C {devices/lab_pin.sym} 4980 120 0 0 {name=l105 lab=T16}
N -20 360 -60 360 {lab=BP}
C {devices/lab_pin.sym} -60 360 0 0 {name=l106 lab=BP}
N 340 360 300 360 {lab=ENP0}
C {devices/lab_pin.sym} 300 360 0 0 {name=l107 lab=ENP0}
N 700 360 660 360 {lab=ENP1}
C {devices/lab_pin.sym} 660 360 0 0 {name=l108 lab=ENP1}
N 1060 360 1020 360 {lab=ENP2}
C {devices/lab_pin.sym} 1020 360 0 0 {name=l109 lab=ENP2}
N 1420 360 1380 360 {lab=ENP3}
C {devices/lab_pin.sym} 1380 360 0 0 {name=l110 lab=ENP3}
N 1780 360 1740 360 {lab=ENP4}
C {devices/lab_pin.sym} 1740 360 0 0 {name=l111 lab=ENP4}
N 2140 360 2100 360 {lab=ENP5}
C {devices/lab_pin.sym} 2100 360 0 0 {name=l112 lab=ENP5}
N 2860 240 2820 240 {lab=BL}
C {devices/lab_pin.sym} 2820 240 0 0 {name=l113 lab=BL}
N 2860 360 2820 360 {lab=T16}
C {devices/lab_pin.sym} 2820 360 0 0 {name=l114 lab=T16}
N 3220 240 3180 240 {lab=ENL0}
C {devices/lab_pin.sym} 3180 240 0 0 {name=l115 lab=ENL0}
N 3220 360 3180 360 {lab=T16}
C {devices/lab_pin.sym} 3180 360 0 0 {name=l116 lab=T16}
N 3580 240 3540 240 {lab=ENL1}
C {devices/lab_pin.sym} 3540 240 0 0 {name=l117 lab=ENL1}
N 3580 360 3540 360 {lab=T16}
C {devices/lab_pin.sym} 3540 360 0 0 {name=l118 lab=T16}
N 3940 240 3900 240 {lab=ENL2}
C {devices/lab_pin.sym} 3900 240 0 0 {name=l119 lab=ENL2}
N 3940 360 3900 360 {lab=T16}
C {devices/lab_pin.sym} 3900 360 0 0 {name=l120 lab=T16}
N 4300 240 4260 240 {lab=ENL3}
C {devices/lab_pin.sym} 4260 240 0 0 {name=l121 lab=ENL3}
N 4300 360 4260 360 {lab=T16}
C {devices/lab_pin.sym} 4260 360 0 0 {name=l122 lab=T16}
N 4660 240 4620 240 {lab=ENL4}
C {devices/lab_pin.sym} 4620 240 0 0 {name=l123 lab=ENL4}
N 4660 360 4620 360 {lab=T16}
C {devices/lab_pin.sym} 4620 360 0 0 {name=l124 lab=T16}
N 5020 240 4980 240 {lab=ENL5}
C {devices/lab_pin.sym} 4980 240 0 0 {name=l125 lab=ENL5}
N 5020 360 4980 360 {lab=T16}
C {devices/lab_pin.sym} 4980 360 0 0 {name=l126 lab=T16}
N -20 180 -60 180 {lab=P}
C {devices/lab_pin.sym} -60 180 0 0 {name=l127 lab=P}
N 340 120 300 120 {lab=P}
C {devices/lab_pin.sym} 300 120 0 0 {name=l128 lab=P}
N 700 120 660 120 {lab=P}
C {devices/lab_pin.sym} 660 120 0 0 {name=l129 lab=P}
N 1060 120 1020 120 {lab=P}
C {devices/lab_pin.sym} 1020 120 0 0 {name=l130 lab=P}
N 1420 120 1380 120 {lab=P}
C {devices/lab_pin.sym} 1380 120 0 0 {name=l131 lab=P}
N 1780 120 1740 120 {lab=P}
C {devices/lab_pin.sym} 1740 120 0 0 {name=l132 lab=P}
N 2140 120 2100 120 {lab=P}
C {devices/lab_pin.sym} 2100 120 0 0 {name=l133 lab=P}
N 5060 180 5120 180 {lab=OUT}
C {devices/lab_pin.sym} 5120 180 0 1 {name=l134 lab=OUT}
C {devices/lab_pin.sym} 20 60 0 1 {name=l135 lab=ppb}
C {devices/lab_pin.sym} 380 60 0 1 {name=l136 lab=pp0}
C {devices/lab_pin.sym} 740 60 0 1 {name=l137 lab=pp1}
C {devices/lab_pin.sym} 1100 60 0 1 {name=l138 lab=pp2}
C {devices/lab_pin.sym} 1460 60 0 1 {name=l139 lab=pp3}
C {devices/lab_pin.sym} 1820 60 0 1 {name=l140 lab=pp4}
C {devices/lab_pin.sym} 2180 60 0 1 {name=l141 lab=pp5}
C {devices/lab_pin.sym} 2900 60 0 1 {name=l142 lab=plb}
C {devices/lab_pin.sym} 3260 60 0 1 {name=l143 lab=pl0}
C {devices/lab_pin.sym} 3620 60 0 1 {name=l144 lab=pl1}
C {devices/lab_pin.sym} 3980 60 0 1 {name=l145 lab=pl2}
C {devices/lab_pin.sym} 4340 60 0 1 {name=l146 lab=pl3}
C {devices/lab_pin.sym} 4700 60 0 1 {name=l147 lab=pl4}
C {devices/lab_pin.sym} 5060 60 0 1 {name=l148 lab=pl5}
C {devices/lab_pin.sym} 20 300 0 1 {name=l149 lab=npb}
C {devices/lab_pin.sym} 380 300 0 1 {name=l150 lab=np0}
C {devices/lab_pin.sym} 740 300 0 1 {name=l151 lab=np1}
C {devices/lab_pin.sym} 1100 300 0 1 {name=l152 lab=np2}
C {devices/lab_pin.sym} 1460 300 0 1 {name=l153 lab=np3}
C {devices/lab_pin.sym} 1820 300 0 1 {name=l154 lab=np4}
C {devices/lab_pin.sym} 2180 300 0 1 {name=l155 lab=np5}
C {devices/lab_pin.sym} 2900 300 0 1 {name=l156 lab=nlb}
C {devices/lab_pin.sym} 3260 300 0 1 {name=l157 lab=nl0}
C {devices/lab_pin.sym} 3620 300 0 1 {name=l158 lab=nl1}
C {devices/lab_pin.sym} 3980 300 0 1 {name=l159 lab=nl2}
C {devices/lab_pin.sym} 4340 300 0 1 {name=l160 lab=nl3}
C {devices/lab_pin.sym} 4700 300 0 1 {name=l161 lab=nl4}
C {devices/lab_pin.sym} 5060 300 0 1 {name=l162 lab=nl5}
