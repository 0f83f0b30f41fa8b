v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=B1}
C {devices/ipin.sym} -400 60 0 0 {name=p2 lab=B2}
C {devices/ipin.sym} -400 120 0 0 {name=p3 lab=B3}
C {devices/ipin.sym} -400 180 0 0 {name=p4 lab=B4}
C {devices/ipin.sym} -400 240 0 0 {name=p5 lab=B5}
C {devices/ipin.sym} -400 300 0 0 {name=p6 lab=B6}
C {devices/ipin.sym} -400 360 0 0 {name=p7 lab=B7}
C {devices/ipin.sym} -400 420 0 0 {name=p8 lab=B8}
C {devices/ipin.sym} -400 480 0 0 {name=p9 lab=B9}
C {devices/ipin.sym} -400 540 0 0 {name=p10 lab=B10}
C {devices/ipin.sym} -400 600 0 0 {name=p11 lab=B11}
C {devices/ipin.sym} -400 660 0 0 {name=p12 lab=B12}
C {devices/ipin.sym} -400 720 0 0 {name=p13 lab=B13}
C {devices/ipin.sym} -400 780 0 0 {name=p14 lab=B14}
C {devices/ipin.sym} -400 840 0 0 {name=p15 lab=B15}
C {devices/ipin.sym} -400 900 0 0 {name=p16 lab=B16}
C {devices/opin.sym} -400 960 0 0 {name=p17 lab=OUT}
C {devices/iopin.sym} -400 1020 0 0 {name=p18 lab=VDD}
C {devices/iopin.sym} -400 1080 0 0 {name=p19 lab=VSS}
T {PULL-UP} -300 -160 0 0 0.3 0.3 {}
T {always on, ratioed against one window. It also shunts the load, so a
stronger pull-up loses swing, and a weaker one lets OUT sink through the
burst and shrinks the last cycles. 100 um is the best of 70 to 130 at ss_hot} -300 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 0 0 0 {name=MP_up L=0.15 W=100 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 -30 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -220 0 0 0 {name=l2 lab=VSS}
C {devices/lab_pin.sym} -180 30 0 0 {name=l3 lab=OUT}
C {devices/lab_pin.sym} -180 0 0 0 {name=l4 lab=VDD}
T {WINDOWS} 100 -160 0 0 0.3 0.3 {}
T {window k pulls OUT low while B(2k+1) and B(2k+2) are both high. The
ground-side gate is already high when the OUT-side gate rises, so every
falling edge of OUT starts from a discharged middle node. 110 um holds the
smallest cycle near 490 mV at ss_hot on both channels} 100 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 240 0 0 {name=MN_w0t L=0.15 W=110 nf=22 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as=0 ps=0 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 210 0 0 {name=l5 lab=OUT}
C {devices/lab_pin.sym} 180 240 0 0 {name=l6 lab=B1}
C {devices/lab_pin.sym} 220 270 0 0 {name=l7 lab=m0}
C {devices/lab_pin.sym} 220 240 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 360 0 0 {name=MN_w0b L=0.15 W=110 nf=22 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 330 0 0 {name=l9 lab=m0}
C {devices/lab_pin.sym} 180 360 0 0 {name=l10 lab=B2}
C {devices/lab_pin.sym} 220 390 0 0 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 220 360 0 0 {name=l12 lab=VSS}
N 220 270 220 330 {lab=m0}
C {sky130_fd_pr/nfet_01v8.sym} 450 240 0 0 {name=MN_w1t L=0.15 W=110 nf=22 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as=0 ps=0 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 470 210 0 0 {name=l13 lab=OUT}
C {devices/lab_pin.sym} 430 240 0 0 {name=l14 lab=B3}
C {devices/lab_pin.sym} 470 270 0 0 {name=l15 lab=m1}
C {devices/lab_pin.sym} 470 240 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 450 360 0 0 {name=MN_w1b L=0.15 W=110 nf=22 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 470 330 0 0 {name=l17 lab=m1}
C {devices/lab_pin.sym} 430 360 0 0 {name=l18 lab=B4}
C {devices/lab_pin.sym} 470 390 0 0 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 470 360 0 0 {name=l20 lab=VSS}
N 470 270 470 330 {lab=m1}
C {sky130_fd_pr/nfet_01v8.sym} 700 240 0 0 {name=MN_w2t L=0.15 W=110 nf=22 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as=0 ps=0 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 210 0 0 {name=l21 lab=OUT}
C {devices/lab_pin.sym} 680 240 0 0 {name=l22 lab=B5}
C {devices/lab_pin.sym} 720 270 0 0 {name=l23 lab=m2}
C {devices/lab_pin.sym} 720 240 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 360 0 0 {name=MN_w2b L=0.15 W=110 nf=22 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 330 0 0 {name=l25 lab=m2}
C {devices/lab_pin.sym} 680 360 0 0 {name=l26 lab=B6}
C {devices/lab_pin.sym} 720 390 0 0 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 720 360 0 0 {name=l28 lab=VSS}
N 720 270 720 330 {lab=m2}
C {sky130_fd_pr/nfet_01v8.sym} 950 240 0 0 {name=MN_w3t L=0.15 W=110 nf=22 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as=0 ps=0 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 970 210 0 0 {name=l29 lab=OUT}
C {devices/lab_pin.sym} 930 240 0 0 {name=l30 lab=B7}
C {devices/lab_pin.sym} 970 270 0 0 {name=l31 lab=m3}
C {devices/lab_pin.sym} 970 240 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 950 360 0 0 {name=MN_w3b L=0.15 W=110 nf=22 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 970 330 0 0 {name=l33 lab=m3}
C {devices/lab_pin.sym} 930 360 0 0 {name=l34 lab=B8}
C {devices/lab_pin.sym} 970 390 0 0 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 970 360 0 0 {name=l36 lab=VSS}
N 970 270 970 330 {lab=m3}
C {sky130_fd_pr/nfet_01v8.sym} 1200 240 0 0 {name=MN_w4t L=0.15 W=110 nf=22 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as=0 ps=0 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 210 0 0 {name=l37 lab=OUT}
C {devices/lab_pin.sym} 1180 240 0 0 {name=l38 lab=B9}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l39 lab=m4}
C {devices/lab_pin.sym} 1220 240 0 0 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 360 0 0 {name=MN_w4b L=0.15 W=110 nf=22 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l41 lab=m4}
C {devices/lab_pin.sym} 1180 360 0 0 {name=l42 lab=B10}
C {devices/lab_pin.sym} 1220 390 0 0 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 1220 360 0 0 {name=l44 lab=VSS}
N 1220 270 1220 330 {lab=m4}
C {sky130_fd_pr/nfet_01v8.sym} 1450 240 0 0 {name=MN_w5t L=0.15 W=110 nf=22 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as=0 ps=0 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1470 210 0 0 {name=l45 lab=OUT}
C {devices/lab_pin.sym} 1430 240 0 0 {name=l46 lab=B11}
C {devices/lab_pin.sym} 1470 270 0 0 {name=l47 lab=m5}
C {devices/lab_pin.sym} 1470 240 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1450 360 0 0 {name=MN_w5b L=0.15 W=110 nf=22 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1470 330 0 0 {name=l49 lab=m5}
C {devices/lab_pin.sym} 1430 360 0 0 {name=l50 lab=B12}
C {devices/lab_pin.sym} 1470 390 0 0 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 1470 360 0 0 {name=l52 lab=VSS}
N 1470 270 1470 330 {lab=m5}
C {sky130_fd_pr/nfet_01v8.sym} 1700 240 0 0 {name=MN_w6t L=0.15 W=110 nf=22 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as=0 ps=0 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 210 0 0 {name=l53 lab=OUT}
C {devices/lab_pin.sym} 1680 240 0 0 {name=l54 lab=B13}
C {devices/lab_pin.sym} 1720 270 0 0 {name=l55 lab=m6}
C {devices/lab_pin.sym} 1720 240 0 0 {name=l56 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1700 360 0 0 {name=MN_w6b L=0.15 W=110 nf=22 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 330 0 0 {name=l57 lab=m6}
C {devices/lab_pin.sym} 1680 360 0 0 {name=l58 lab=B14}
C {devices/lab_pin.sym} 1720 390 0 0 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 1720 360 0 0 {name=l60 lab=VSS}
N 1720 270 1720 330 {lab=m6}
C {sky130_fd_pr/nfet_01v8.sym} 1950 240 0 0 {name=MN_w7t L=0.15 W=110 nf=22 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as=0 ps=0 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1970 210 0 0 {name=l61 lab=OUT}
C {devices/lab_pin.sym} 1930 240 0 0 {name=l62 lab=B15}
C {devices/lab_pin.sym} 1970 270 0 0 {name=l63 lab=m7}
C {devices/lab_pin.sym} 1970 240 0 0 {name=l64 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1950 360 0 0 {name=MN_w7b L=0.15 W=110 nf=22 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1970 330 0 0 {name=l65 lab=m7}
C {devices/lab_pin.sym} 1930 360 0 0 {name=l66 lab=B16}
C {devices/lab_pin.sym} 1970 390 0 0 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 1970 360 0 0 {name=l68 lab=VSS}
N 1970 270 1970 330 {lab=m7}
T {Written by xschem/cells.tcl. Change the script and run it again, not this file.} -400 -300 0 0 0.3 0.3 {}
