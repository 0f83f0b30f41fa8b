v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {RING clears it, and PU or STBY high sets it once RING is low. The arm latch waits for it, so a PU low phase in which
RING fell never arms, because ring edges may still be in the line. PMOS are hvt.} -100 -137.0 0 0 0.2 0.2 {}
T {LINE CLEAN} -100 -165.0 0 0 0.3 0.3 {}
T {arm = not (STBY or RING or armb and (PU or cleanb)). It sets only while PU is low and the line is clean, and STBY or
RING clears it at once. STBY forces both latches, so an operating point in standby leaves neither metastable. armb and
armed buffer it into the NAND.} 2060 -150.5 0 0 0.2 0.2 {}
T {ARM} 2060 -178.5 0 0 0.3 0.3 {}
T {EN = PU and armed, into 17 tap_buf NAND inputs and the row, about 1.3 pF. armed is static by the time PU rises, so it
sits at the bottom of the stack. Both stages favour the edge that raises EN, which reaches 0.9 VDD at T1's end of the
row 85 ps ahead of T1 at ff_cold, code 63. MP_na, 48 um, drops EN 0.2 to 0.4 ns after RING or STBY rises. PMOS off in
standby are hvt.} 4580 196.0 0 0 0.2 0.2 {}
T {ENABLE} 4580 168.0 0 0 0.3 0.3 {}
T {Where two stacked devices share a diffusion, its area is counted once, on one of the two, and the other carries zero on that side.} -100 760 0 0 0.2 0.2 {}
C {devices/ipin.sym} -500 0 0 0 {name=p1 lab=PU}
C {devices/ipin.sym} -500 40 0 0 {name=p2 lab=STBY}
C {devices/ipin.sym} -500 80 0 0 {name=p3 lab=RING}
C {devices/opin.sym} -500 120 0 0 {name=p4 lab=EN}
C {devices/iopin.sym} -500 160 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -500 200 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 0 0 0 {name=MP_cs L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
N 20 0 130 0 {lab=VDD}
C {devices/lab_pin.sym} 130 0 0 1 {name=l1 lab=VDD}
N 20 -30 20 -60 {lab=VDD}
C {devices/lab_pin.sym} 20 -60 0 0 {name=l2 lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 120 0 0 {name=MP_cp L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as=0 ps=0 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
N 20 120 130 120 {lab=VDD}
C {devices/lab_pin.sym} 130 120 0 1 {name=l3 lab=VDD}
N 20 30 20 90 {lab=}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 240 0 0 {name=MP_cc L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as=0 ps=0 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
N 20 240 130 240 {lab=VDD}
C {devices/lab_pin.sym} 130 240 0 1 {name=l4 lab=VDD}
N 20 150 20 210 {lab=}
C {sky130_fd_pr/nfet_01v8.sym} 0 360 0 0 {name=MN_cc L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 20 360 130 360 {lab=VSS}
C {devices/lab_pin.sym} 130 360 0 1 {name=l5 lab=VSS}
N 20 390 20 420 {lab=VSS}
C {devices/lab_pin.sym} 20 420 0 0 {name=l6 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 360 360 0 0 {name=MN_cs L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 380 360 490 360 {lab=VSS}
C {devices/lab_pin.sym} 490 360 0 1 {name=l7 lab=VSS}
N 380 390 380 420 {lab=VSS}
C {devices/lab_pin.sym} 380 420 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 720 360 0 0 {name=MN_cp L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 740 360 850 360 {lab=VSS}
C {devices/lab_pin.sym} 850 360 0 1 {name=l9 lab=VSS}
N 740 390 740 420 {lab=VSS}
C {devices/lab_pin.sym} 740 420 0 0 {name=l10 lab=VSS}
N 20 330 20 300 {lab=}
N 380 330 380 300 {lab=}
N 740 330 740 300 {lab=}
N 20 300 740 300 {lab=}
N 20 270 20 300 {lab=}
N -20 240 -20 360 {lab=}
N -20 0 -60 0 {lab=STBY}
C {devices/lab_pin.sym} -60 0 0 0 {name=l11 lab=STBY}
N -20 120 -60 120 {lab=PU}
C {devices/lab_pin.sym} -60 120 0 0 {name=l12 lab=PU}
N 340 360 300 360 {lab=STBY}
C {devices/lab_pin.sym} 300 360 0 0 {name=l13 lab=STBY}
N 700 360 660 360 {lab=PU}
C {devices/lab_pin.sym} 660 360 0 0 {name=l14 lab=PU}
N -20 300 -60 300 {lab=clean}
C {devices/lab_pin.sym} -60 300 0 0 {name=l15 lab=clean}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1080 120 0 0 {name=MP_lr L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
N 1100 120 1210 120 {lab=VDD}
C {devices/lab_pin.sym} 1210 120 0 1 {name=l16 lab=VDD}
N 1100 90 1100 60 {lab=VDD}
C {devices/lab_pin.sym} 1100 60 0 0 {name=l17 lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1080 240 0 0 {name=MP_lb L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as=0 ps=0 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
N 1100 240 1210 240 {lab=VDD}
C {devices/lab_pin.sym} 1210 240 0 1 {name=l18 lab=VDD}
N 1100 150 1100 210 {lab=}
C {sky130_fd_pr/nfet_01v8.sym} 1080 360 0 0 {name=MN_lb L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1100 360 1210 360 {lab=VSS}
C {devices/lab_pin.sym} 1210 360 0 1 {name=l19 lab=VSS}
N 1100 390 1100 420 {lab=VSS}
C {devices/lab_pin.sym} 1100 420 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1440 360 0 0 {name=MN_lr L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1460 360 1570 360 {lab=VSS}
C {devices/lab_pin.sym} 1570 360 0 1 {name=l21 lab=VSS}
N 1460 390 1460 420 {lab=VSS}
C {devices/lab_pin.sym} 1460 420 0 0 {name=l22 lab=VSS}
N 1100 330 1100 300 {lab=}
N 1460 330 1460 300 {lab=}
N 1100 300 1460 300 {lab=}
N 1100 270 1100 300 {lab=}
N 1060 240 1060 360 {lab=}
N 1060 120 1020 120 {lab=RING}
C {devices/lab_pin.sym} 1020 120 0 0 {name=l23 lab=RING}
N 1420 360 1380 360 {lab=RING}
C {devices/lab_pin.sym} 1380 360 0 0 {name=l24 lab=RING}
N 740 300 1060 300 {lab=cleanb}
C {devices/lab_wire.sym} 840 300 0 0 {name=l25 sig_type=std_logic lab=cleanb}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2160 0 0 0 {name=MP_as L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
N 2180 0 2290 0 {lab=VDD}
C {devices/lab_pin.sym} 2290 0 0 1 {name=l26 lab=VDD}
N 2180 -30 2180 -60 {lab=VDD}
C {devices/lab_pin.sym} 2180 -60 0 0 {name=l27 lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2160 120 0 0 {name=MP_ar L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as=0 ps=0 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
N 2180 120 2290 120 {lab=VDD}
C {devices/lab_pin.sym} 2290 120 0 1 {name=l28 lab=VDD}
N 2180 30 2180 90 {lab=}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2160 240 0 0 {name=MP_ah L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as=0 ps=0 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
N 2180 240 2290 240 {lab=VDD}
C {devices/lab_pin.sym} 2290 240 0 1 {name=l29 lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2520 240 0 0 {name=MP_ap L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as=0 ps=0 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
N 2540 240 2650 240 {lab=VDD}
C {devices/lab_pin.sym} 2650 240 0 1 {name=l30 lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2520 360 0 0 {name=MP_ac L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as=0 ps=0 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
N 2540 360 2650 360 {lab=VDD}
C {devices/lab_pin.sym} 2650 360 0 1 {name=l31 lab=VDD}
N 2540 270 2540 330 {lab=}
N 2180 210 2180 180 {lab=}
N 2540 210 2540 180 {lab=}
N 2180 180 2540 180 {lab=}
N 2180 270 2180 420 {lab=}
N 2540 390 2540 420 {lab=}
N 2180 420 2540 420 {lab=}
N 2180 150 2180 180 {lab=}
C {sky130_fd_pr/nfet_01v8.sym} 2160 480 0 0 {name=MN_as L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2180 480 2290 480 {lab=VSS}
C {devices/lab_pin.sym} 2290 480 0 1 {name=l32 lab=VSS}
N 2180 510 2180 540 {lab=VSS}
C {devices/lab_pin.sym} 2180 540 0 0 {name=l33 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2520 480 0 0 {name=MN_ar L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2540 480 2650 480 {lab=VSS}
C {devices/lab_pin.sym} 2650 480 0 1 {name=l34 lab=VSS}
N 2540 510 2540 540 {lab=VSS}
C {devices/lab_pin.sym} 2540 540 0 0 {name=l35 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2880 480 0 0 {name=MN_ah L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2900 480 3010 480 {lab=VSS}
C {devices/lab_pin.sym} 3010 480 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2880 600 0 0 {name=MN_ap L=0.15 W=0.42 nf=1 mult=1 ad=0 pd=0 as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2900 600 3010 600 {lab=VSS}
C {devices/lab_pin.sym} 3010 600 0 1 {name=l37 lab=VSS}
N 2900 630 2900 660 {lab=VSS}
C {devices/lab_pin.sym} 2900 660 0 0 {name=l38 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3240 600 0 0 {name=MN_ac L=0.15 W=0.42 nf=1 mult=1 ad=0 pd=0 as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 3260 600 3370 600 {lab=VSS}
C {devices/lab_pin.sym} 3370 600 0 1 {name=l39 lab=VSS}
N 3260 630 3260 660 {lab=VSS}
C {devices/lab_pin.sym} 3260 660 0 0 {name=l40 lab=VSS}
N 2900 570 2900 540 {lab=}
N 3260 570 3260 540 {lab=}
N 2900 540 3260 540 {lab=}
N 2900 510 2900 540 {lab=}
N 2180 450 2180 420 {lab=}
N 2540 450 2540 420 {lab=}
N 2900 450 2900 420 {lab=}
N 2180 420 2900 420 {lab=}
N 2900 420 3260 420 {lab=}
N 2140 0 2100 0 {lab=STBY}
C {devices/lab_pin.sym} 2100 0 0 0 {name=l41 lab=STBY}
N 2140 120 2100 120 {lab=RING}
C {devices/lab_pin.sym} 2100 120 0 0 {name=l42 lab=RING}
N 2140 240 2100 240 {lab=armb}
C {devices/lab_pin.sym} 2100 240 0 0 {name=l43 lab=armb}
N 2500 240 2460 240 {lab=PU}
C {devices/lab_pin.sym} 2460 240 0 0 {name=l44 lab=PU}
N 2500 360 2460 360 {lab=cleanb}
C {devices/lab_pin.sym} 2460 360 0 0 {name=l45 lab=cleanb}
N 2140 480 2100 480 {lab=STBY}
C {devices/lab_pin.sym} 2100 480 0 0 {name=l46 lab=STBY}
N 2500 480 2460 480 {lab=RING}
C {devices/lab_pin.sym} 2460 480 0 0 {name=l47 lab=RING}
N 2860 480 2820 480 {lab=armb}
C {devices/lab_pin.sym} 2820 480 0 0 {name=l48 lab=armb}
N 2860 600 2820 600 {lab=PU}
C {devices/lab_pin.sym} 2820 600 0 0 {name=l49 lab=PU}
N 3220 600 3180 600 {lab=cleanb}
C {devices/lab_pin.sym} 3180 600 0 0 {name=l50 lab=cleanb}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3600 360 0 0 {name=MP_hold L=0.15 W=6.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
N 3620 360 3730 360 {lab=VDD}
C {devices/lab_pin.sym} 3730 360 0 1 {name=l51 lab=VDD}
N 3620 330 3620 300 {lab=VDD}
C {devices/lab_pin.sym} 3620 300 0 0 {name=l52 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3600 480 0 0 {name=MN_hold L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 3620 480 3730 480 {lab=VSS}
C {devices/lab_pin.sym} 3730 480 0 1 {name=l53 lab=VSS}
N 3620 510 3620 540 {lab=VSS}
C {devices/lab_pin.sym} 3620 540 0 0 {name=l54 lab=VSS}
N 3620 390 3620 450 {lab=}
N 3580 360 3580 480 {lab=}
N 3260 420 3580 420 {lab=arm}
C {devices/lab_wire.sym} 3360 420 0 0 {name=l55 sig_type=std_logic lab=arm}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3960 360 0 0 {name=MP_armed L=0.15 W=4.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
N 3980 360 4090 360 {lab=VDD}
C {devices/lab_pin.sym} 4090 360 0 1 {name=l56 lab=VDD}
N 3980 330 3980 300 {lab=VDD}
C {devices/lab_pin.sym} 3980 300 0 0 {name=l57 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3960 480 0 0 {name=MN_armed L=0.15 W=16.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 3980 480 4090 480 {lab=VSS}
C {devices/lab_pin.sym} 4090 480 0 1 {name=l58 lab=VSS}
N 3980 510 3980 540 {lab=VSS}
C {devices/lab_pin.sym} 3980 540 0 0 {name=l59 lab=VSS}
N 3980 390 3980 450 {lab=}
N 3940 360 3940 480 {lab=}
N 3620 420 3940 420 {lab=armb}
C {devices/lab_wire.sym} 3720 420 0 0 {name=l60 sig_type=std_logic lab=armb}
C {sky130_fd_pr/pfet_01v8.sym} 4680 360 0 0 {name=MP_np L=0.15 W=16.0 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 4700 360 4810 360 {lab=VDD}
C {devices/lab_pin.sym} 4810 360 0 1 {name=l61 lab=VDD}
N 4700 330 4700 300 {lab=VDD}
C {devices/lab_pin.sym} 4700 300 0 0 {name=l62 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 5040 360 0 0 {name=MP_na L=0.15 W=48.0 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 5060 360 5170 360 {lab=VDD}
C {devices/lab_pin.sym} 5170 360 0 1 {name=l63 lab=VDD}
N 5060 330 5060 300 {lab=VDD}
C {devices/lab_pin.sym} 5060 300 0 0 {name=l64 lab=VDD}
N 4700 390 4700 420 {lab=}
N 5060 390 5060 420 {lab=}
N 4700 420 5060 420 {lab=}
C {sky130_fd_pr/nfet_01v8.sym} 4680 480 0 0 {name=MN_np L=0.15 W=64.0 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 4700 480 4810 480 {lab=VSS}
C {devices/lab_pin.sym} 4810 480 0 1 {name=l65 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4680 600 0 0 {name=MN_na L=0.15 W=64.0 nf=8 mult=1 ad=0 pd=0 as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 4700 600 4810 600 {lab=VSS}
C {devices/lab_pin.sym} 4810 600 0 1 {name=l66 lab=VSS}
N 4700 630 4700 660 {lab=VSS}
C {devices/lab_pin.sym} 4700 660 0 0 {name=l67 lab=VSS}
N 4700 510 4700 570 {lab=}
N 4700 420 4700 450 {lab=}
N 4660 360 4660 480 {lab=}
N 5020 360 4980 360 {lab=armed}
C {devices/lab_pin.sym} 4980 360 0 0 {name=l68 lab=armed}
N 4660 600 4620 600 {lab=armed}
C {devices/lab_pin.sym} 4620 600 0 0 {name=l69 lab=armed}
N 4660 420 4620 420 {lab=PU}
C {devices/lab_pin.sym} 4620 420 0 0 {name=l70 lab=PU}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 5400 360 0 0 {name=MP_drive L=0.15 W=320.0 nf=32 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
N 5420 360 5530 360 {lab=VDD}
C {devices/lab_pin.sym} 5530 360 0 1 {name=l71 lab=VDD}
N 5420 330 5420 300 {lab=VDD}
C {devices/lab_pin.sym} 5420 300 0 0 {name=l72 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 5400 480 0 0 {name=MN_drive L=0.15 W=80.0 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 5420 480 5530 480 {lab=VSS}
C {devices/lab_pin.sym} 5530 480 0 1 {name=l73 lab=VSS}
N 5420 510 5420 540 {lab=VSS}
C {devices/lab_pin.sym} 5420 540 0 0 {name=l74 lab=VSS}
N 5420 390 5420 450 {lab=}
N 5380 360 5380 480 {lab=}
N 5060 420 5380 420 {lab=enb}
C {devices/lab_wire.sym} 5160 420 0 0 {name=l75 sig_type=std_logic lab=enb}
N 1460 300 1520 300 {lab=clean}
C {devices/lab_pin.sym} 1520 300 0 1 {name=l76 lab=clean}
N 3980 420 4040 420 {lab=armed}
C {devices/lab_pin.sym} 4040 420 0 1 {name=l77 lab=armed}
N 5420 420 5480 420 {lab=EN}
C {devices/lab_pin.sym} 5480 420 0 1 {name=l78 lab=EN}
C {devices/lab_pin.sym} 20 60 0 1 {name=l79 lab=clean_p1}
C {devices/lab_pin.sym} 20 180 0 1 {name=l80 lab=clean_p2}
C {devices/lab_pin.sym} 1100 180 0 1 {name=l81 lab=clean_q1}
C {devices/lab_pin.sym} 2180 60 0 1 {name=l82 lab=arm_p1}
C {devices/lab_pin.sym} 2540 300 0 1 {name=l83 lab=arm_q1}
C {devices/lab_pin.sym} 2180 165 0 1 {name=l84 lab=arm_top}
C {devices/lab_pin.sym} 2900 525 0 1 {name=l85 lab=arm_n}
C {devices/lab_pin.sym} 4700 540 0 1 {name=l86 lab=enable_n1}
