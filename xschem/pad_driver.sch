v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Always on, ratioed against one window. It also shunts the load, so a stronger pull-up loses swing, and a weaker one lets
OUT sink through the burst and shrinks the last cycles. 100 um is the best of 70 to 130 at ss_hot.} -100 -137.0 0 0 0.2 0.2 {}
T {PULL-UP} -100 -165.0 0 0 0.3 0.3 {}
T {Window k pulls OUT low while B(2k+1) and B(2k+2) are both high. The ground-side gate is already high when the OUT-side
gate rises, so every falling edge of OUT starts from a discharged middle node. 110 um holds the smallest cycle near 490
mV at ss_hot on both channels.} 620 -50.5 0 0 0.2 0.2 {}
T {WINDOWS} 620 -78.5 0 0 0.3 0.3 {}
T {Where two stacked devices share a diffusion, its area is counted once, on one of the two, and the other carries zero on that side.} -100 440 0 0 0.2 0.2 {}
C {devices/ipin.sym} -500 -200 0 0 {name=p1 lab=B1}
C {devices/ipin.sym} -500 -160 0 0 {name=p2 lab=B2}
C {devices/ipin.sym} -500 -120 0 0 {name=p3 lab=B3}
C {devices/ipin.sym} -500 -80 0 0 {name=p4 lab=B4}
C {devices/ipin.sym} -500 -40 0 0 {name=p5 lab=B5}
C {devices/ipin.sym} -500 0 0 0 {name=p6 lab=B6}
C {devices/ipin.sym} -500 40 0 0 {name=p7 lab=B7}
C {devices/ipin.sym} -500 80 0 0 {name=p8 lab=B8}
C {devices/ipin.sym} -500 120 0 0 {name=p9 lab=B9}
C {devices/ipin.sym} -500 160 0 0 {name=p10 lab=B10}
C {devices/ipin.sym} -500 200 0 0 {name=p11 lab=B11}
C {devices/ipin.sym} -500 240 0 0 {name=p12 lab=B12}
C {devices/ipin.sym} -500 280 0 0 {name=p13 lab=B13}
C {devices/ipin.sym} -500 320 0 0 {name=p14 lab=B14}
C {devices/ipin.sym} -500 360 0 0 {name=p15 lab=B15}
C {devices/ipin.sym} -500 400 0 0 {name=p16 lab=B16}
C {devices/opin.sym} -500 440 0 0 {name=p17 lab=OUT}
C {devices/iopin.sym} -500 480 0 0 {name=p18 lab=VDD}
C {devices/iopin.sym} -500 520 0 0 {name=p19 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP_up L=0.15 W=100 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 20 0 130 0 {lab=VDD}
C {devices/lab_pin.sym} 130 0 0 1 {name=l1 lab=VDD}
N 20 -30 20 -60 {lab=VDD}
C {devices/lab_pin.sym} 20 -60 0 0 {name=l2 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 120 0 0 {name=MN_w0t L=0.15 W=110 nf=22 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as=0 ps=0 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 20 120 130 120 {lab=VSS}
C {devices/lab_pin.sym} 130 120 0 1 {name=l3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 240 0 0 {name=MN_w0b L=0.15 W=110 nf=22 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 20 240 130 240 {lab=VSS}
C {devices/lab_pin.sym} 130 240 0 1 {name=l4 lab=VSS}
N 20 270 20 300 {lab=VSS}
C {devices/lab_pin.sym} 20 300 0 0 {name=l5 lab=VSS}
N 20 150 20 210 {lab=}
C {sky130_fd_pr/nfet_01v8.sym} 360 120 0 0 {name=MN_w1t L=0.15 W=110 nf=22 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as=0 ps=0 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 380 120 490 120 {lab=VSS}
C {devices/lab_pin.sym} 490 120 0 1 {name=l6 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 360 240 0 0 {name=MN_w1b L=0.15 W=110 nf=22 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 380 240 490 240 {lab=VSS}
C {devices/lab_pin.sym} 490 240 0 1 {name=l7 lab=VSS}
N 380 270 380 300 {lab=VSS}
C {devices/lab_pin.sym} 380 300 0 0 {name=l8 lab=VSS}
N 380 150 380 210 {lab=}
C {sky130_fd_pr/nfet_01v8.sym} 720 120 0 0 {name=MN_w2t L=0.15 W=110 nf=22 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as=0 ps=0 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 740 120 850 120 {lab=VSS}
C {devices/lab_pin.sym} 850 120 0 1 {name=l9 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 720 240 0 0 {name=MN_w2b L=0.15 W=110 nf=22 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 740 240 850 240 {lab=VSS}
C {devices/lab_pin.sym} 850 240 0 1 {name=l10 lab=VSS}
N 740 270 740 300 {lab=VSS}
C {devices/lab_pin.sym} 740 300 0 0 {name=l11 lab=VSS}
N 740 150 740 210 {lab=}
C {sky130_fd_pr/nfet_01v8.sym} 1080 120 0 0 {name=MN_w3t L=0.15 W=110 nf=22 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as=0 ps=0 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1100 120 1210 120 {lab=VSS}
C {devices/lab_pin.sym} 1210 120 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1080 240 0 0 {name=MN_w3b L=0.15 W=110 nf=22 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1100 240 1210 240 {lab=VSS}
C {devices/lab_pin.sym} 1210 240 0 1 {name=l13 lab=VSS}
N 1100 270 1100 300 {lab=VSS}
C {devices/lab_pin.sym} 1100 300 0 0 {name=l14 lab=VSS}
N 1100 150 1100 210 {lab=}
C {sky130_fd_pr/nfet_01v8.sym} 1440 120 0 0 {name=MN_w4t L=0.15 W=110 nf=22 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as=0 ps=0 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1460 120 1570 120 {lab=VSS}
C {devices/lab_pin.sym} 1570 120 0 1 {name=l15 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1440 240 0 0 {name=MN_w4b L=0.15 W=110 nf=22 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1460 240 1570 240 {lab=VSS}
C {devices/lab_pin.sym} 1570 240 0 1 {name=l16 lab=VSS}
N 1460 270 1460 300 {lab=VSS}
C {devices/lab_pin.sym} 1460 300 0 0 {name=l17 lab=VSS}
N 1460 150 1460 210 {lab=}
C {sky130_fd_pr/nfet_01v8.sym} 1800 120 0 0 {name=MN_w5t L=0.15 W=110 nf=22 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as=0 ps=0 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1820 120 1930 120 {lab=VSS}
C {devices/lab_pin.sym} 1930 120 0 1 {name=l18 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 240 0 0 {name=MN_w5b L=0.15 W=110 nf=22 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1820 240 1930 240 {lab=VSS}
C {devices/lab_pin.sym} 1930 240 0 1 {name=l19 lab=VSS}
N 1820 270 1820 300 {lab=VSS}
C {devices/lab_pin.sym} 1820 300 0 0 {name=l20 lab=VSS}
N 1820 150 1820 210 {lab=}
C {sky130_fd_pr/nfet_01v8.sym} 2160 120 0 0 {name=MN_w6t L=0.15 W=110 nf=22 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as=0 ps=0 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2180 120 2290 120 {lab=VSS}
C {devices/lab_pin.sym} 2290 120 0 1 {name=l21 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2160 240 0 0 {name=MN_w6b L=0.15 W=110 nf=22 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2180 240 2290 240 {lab=VSS}
C {devices/lab_pin.sym} 2290 240 0 1 {name=l22 lab=VSS}
N 2180 270 2180 300 {lab=VSS}
C {devices/lab_pin.sym} 2180 300 0 0 {name=l23 lab=VSS}
N 2180 150 2180 210 {lab=}
C {sky130_fd_pr/nfet_01v8.sym} 2520 120 0 0 {name=MN_w7t L=0.15 W=110 nf=22 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as=0 ps=0 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2540 120 2650 120 {lab=VSS}
C {devices/lab_pin.sym} 2650 120 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2520 240 0 0 {name=MN_w7b L=0.15 W=110 nf=22 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2540 240 2650 240 {lab=VSS}
C {devices/lab_pin.sym} 2650 240 0 1 {name=l25 lab=VSS}
N 2540 270 2540 300 {lab=VSS}
C {devices/lab_pin.sym} 2540 300 0 0 {name=l26 lab=VSS}
N 2540 150 2540 210 {lab=}
N 20 90 20 60 {lab=}
N 380 90 380 60 {lab=}
N 740 90 740 60 {lab=}
N 1100 90 1100 60 {lab=}
N 1460 90 1460 60 {lab=}
N 1820 90 1820 60 {lab=}
N 2180 90 2180 60 {lab=}
N 2540 90 2540 60 {lab=}
N 20 60 2540 60 {lab=}
N 20 30 20 60 {lab=}
N -20 0 -60 0 {lab=VSS}
C {devices/lab_pin.sym} -60 0 0 0 {name=l27 lab=VSS}
N -20 120 -60 120 {lab=B1}
C {devices/lab_pin.sym} -60 120 0 0 {name=l28 lab=B1}
N -20 240 -60 240 {lab=B2}
C {devices/lab_pin.sym} -60 240 0 0 {name=l29 lab=B2}
N 340 120 300 120 {lab=B3}
C {devices/lab_pin.sym} 300 120 0 0 {name=l30 lab=B3}
N 340 240 300 240 {lab=B4}
C {devices/lab_pin.sym} 300 240 0 0 {name=l31 lab=B4}
N 700 120 660 120 {lab=B5}
C {devices/lab_pin.sym} 660 120 0 0 {name=l32 lab=B5}
N 700 240 660 240 {lab=B6}
C {devices/lab_pin.sym} 660 240 0 0 {name=l33 lab=B6}
N 1060 120 1020 120 {lab=B7}
C {devices/lab_pin.sym} 1020 120 0 0 {name=l34 lab=B7}
N 1060 240 1020 240 {lab=B8}
C {devices/lab_pin.sym} 1020 240 0 0 {name=l35 lab=B8}
N 1420 120 1380 120 {lab=B9}
C {devices/lab_pin.sym} 1380 120 0 0 {name=l36 lab=B9}
N 1420 240 1380 240 {lab=B10}
C {devices/lab_pin.sym} 1380 240 0 0 {name=l37 lab=B10}
N 1780 120 1740 120 {lab=B11}
C {devices/lab_pin.sym} 1740 120 0 0 {name=l38 lab=B11}
N 1780 240 1740 240 {lab=B12}
C {devices/lab_pin.sym} 1740 240 0 0 {name=l39 lab=B12}
N 2140 120 2100 120 {lab=B13}
C {devices/lab_pin.sym} 2100 120 0 0 {name=l40 lab=B13}
N 2140 240 2100 240 {lab=B14}
C {devices/lab_pin.sym} 2100 240 0 0 {name=l41 lab=B14}
N 2500 120 2460 120 {lab=B15}
C {devices/lab_pin.sym} 2460 120 0 0 {name=l42 lab=B15}
N 2500 240 2460 240 {lab=B16}
C {devices/lab_pin.sym} 2460 240 0 0 {name=l43 lab=B16}
N 2540 60 2600 60 {lab=OUT}
C {devices/lab_pin.sym} 2600 60 0 1 {name=l44 lab=OUT}
C {devices/lab_pin.sym} 20 180 0 1 {name=l45 lab=m0}
C {devices/lab_pin.sym} 380 180 0 1 {name=l46 lab=m1}
C {devices/lab_pin.sym} 740 180 0 1 {name=l47 lab=m2}
C {devices/lab_pin.sym} 1100 180 0 1 {name=l48 lab=m3}
C {devices/lab_pin.sym} 1460 180 0 1 {name=l49 lab=m4}
C {devices/lab_pin.sym} 1820 180 0 1 {name=l50 lab=m5}
C {devices/lab_pin.sym} 2180 180 0 1 {name=l51 lab=m6}
C {devices/lab_pin.sym} 2540 180 0 1 {name=l52 lab=m7}
