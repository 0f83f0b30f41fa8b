v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=PU}
C {devices/ipin.sym} -400 60 0 0 {name=p2 lab=STBY}
C {devices/ipin.sym} -400 120 0 0 {name=p3 lab=RING}
C {devices/opin.sym} -400 180 0 0 {name=p4 lab=EN}
C {devices/iopin.sym} -400 240 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -400 300 0 0 {name=p6 lab=VSS}
T {LINE CLEAN} -300 -260 0 0 0.3 0.3 {}
T {RING clears it, and PU or STBY high sets it once RING is low. The arm latch
waits for it, so a PU low phase in which RING fell never arms: ring edges may still be in the line} -300 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} -200 0 0 0 {name=MP_cs L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} -180 -30 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -220 0 0 0 {name=l2 lab=STBY}
C {devices/lab_pin.sym} -180 30 0 0 {name=l3 lab=clean_p1}
C {devices/lab_pin.sym} -180 0 0 0 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} -200 120 0 0 {name=MP_cp L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as=0 ps=0 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} -180 90 0 0 {name=l5 lab=clean_p1}
C {devices/lab_pin.sym} -220 120 0 0 {name=l6 lab=PU}
C {devices/lab_pin.sym} -180 150 0 0 {name=l7 lab=clean_p2}
C {devices/lab_pin.sym} -180 120 0 0 {name=l8 lab=VDD}
N -180 30 -180 90 {lab=clean_p1}
C {sky130_fd_pr/pfet_01v8_hvt.sym} -200 240 0 0 {name=MP_cc L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as=0 ps=0 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} -180 210 0 0 {name=l9 lab=clean_p2}
C {devices/lab_pin.sym} -220 240 0 0 {name=l10 lab=clean}
C {devices/lab_pin.sym} -180 270 0 0 {name=l11 lab=cleanb}
C {devices/lab_pin.sym} -180 240 0 0 {name=l12 lab=VDD}
N -180 150 -180 210 {lab=clean_p2}
C {sky130_fd_pr/nfet_01v8.sym} -200 480 0 0 {name=MN_cs L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 450 0 0 {name=l13 lab=cleanb}
C {devices/lab_pin.sym} -220 480 0 0 {name=l14 lab=STBY}
C {devices/lab_pin.sym} -180 510 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} -180 480 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 50 480 0 0 {name=MN_cp L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 70 450 0 0 {name=l17 lab=cleanb}
C {devices/lab_pin.sym} 30 480 0 0 {name=l18 lab=PU}
C {devices/lab_pin.sym} 70 510 0 0 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 70 480 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 480 0 0 {name=MN_cc L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 450 0 0 {name=l21 lab=cleanb}
C {devices/lab_pin.sym} 280 480 0 0 {name=l22 lab=clean}
C {devices/lab_pin.sym} 320 510 0 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 320 480 0 0 {name=l24 lab=VSS}
N -180 450 320 450 {lab=cleanb}
N -180 270 -180 450 {lab=cleanb}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 550 0 0 0 {name=MP_lr L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 570 -30 0 0 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 530 0 0 0 {name=l26 lab=RING}
C {devices/lab_pin.sym} 570 30 0 0 {name=l27 lab=clean_q1}
C {devices/lab_pin.sym} 570 0 0 0 {name=l28 lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 550 120 0 0 {name=MP_lb L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as=0 ps=0 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 570 90 0 0 {name=l29 lab=clean_q1}
C {devices/lab_pin.sym} 530 120 0 0 {name=l30 lab=cleanb}
C {devices/lab_pin.sym} 570 150 0 0 {name=l31 lab=clean}
C {devices/lab_pin.sym} 570 120 0 0 {name=l32 lab=VDD}
N 570 30 570 90 {lab=clean_q1}
C {sky130_fd_pr/nfet_01v8.sym} 550 360 0 0 {name=MN_lr L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 570 330 0 0 {name=l33 lab=clean}
C {devices/lab_pin.sym} 530 360 0 0 {name=l34 lab=RING}
C {devices/lab_pin.sym} 570 390 0 0 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 570 360 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 360 0 0 {name=MN_lb L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 330 0 0 {name=l37 lab=clean}
C {devices/lab_pin.sym} 780 360 0 0 {name=l38 lab=cleanb}
C {devices/lab_pin.sym} 820 390 0 0 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 820 360 0 0 {name=l40 lab=VSS}
N 570 150 570 330 {lab=clean}
N 570 330 820 330 {lab=clean}
T {ARM} 1100 -260 0 0 0.3 0.3 {}
T {arm = not (STBY or RING or armb and (PU or cleanb)). It sets only while PU is low and
the line is clean, and STBY or RING clears it at once. STBY forces both latches, so an operating
point in standby leaves neither metastable. armb and armed buffer it into the NAND} 1100 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1200 0 0 0 {name=MP_as L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l42 lab=STBY}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l43 lab=arm_p1}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l44 lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1200 120 0 0 {name=MP_ar L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as=0 ps=0 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 90 0 0 {name=l45 lab=arm_p1}
C {devices/lab_pin.sym} 1180 120 0 0 {name=l46 lab=RING}
C {devices/lab_pin.sym} 1220 150 0 0 {name=l47 lab=arm_top}
C {devices/lab_pin.sym} 1220 120 0 0 {name=l48 lab=VDD}
N 1220 30 1220 90 {lab=arm_p1}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1200 240 0 0 {name=MP_ah L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as=0 ps=0 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 210 0 0 {name=l49 lab=arm_top}
C {devices/lab_pin.sym} 1180 240 0 0 {name=l50 lab=armb}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l51 lab=arm}
C {devices/lab_pin.sym} 1220 240 0 0 {name=l52 lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1450 240 0 0 {name=MP_ap L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as=0 ps=0 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1470 210 0 0 {name=l53 lab=arm_top}
C {devices/lab_pin.sym} 1430 240 0 0 {name=l54 lab=PU}
C {devices/lab_pin.sym} 1470 270 0 0 {name=l55 lab=arm_q1}
C {devices/lab_pin.sym} 1470 240 0 0 {name=l56 lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1450 360 0 0 {name=MP_ac L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as=0 ps=0 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1470 330 0 0 {name=l57 lab=arm_q1}
C {devices/lab_pin.sym} 1430 360 0 0 {name=l58 lab=cleanb}
C {devices/lab_pin.sym} 1470 390 0 0 {name=l59 lab=arm}
C {devices/lab_pin.sym} 1470 360 0 0 {name=l60 lab=VDD}
N 1470 270 1470 330 {lab=arm_q1}
N 1220 210 1470 210 {lab=arm_top}
N 1220 270 1220 450 {lab=arm}
N 1220 450 1470 450 {lab=arm}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=MN_as L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l61 lab=arm}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l62 lab=STBY}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l64 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1450 600 0 0 {name=MN_ar L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1470 570 0 0 {name=l65 lab=arm}
C {devices/lab_pin.sym} 1430 600 0 0 {name=l66 lab=RING}
C {devices/lab_pin.sym} 1470 630 0 0 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 1470 600 0 0 {name=l68 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1700 600 0 0 {name=MN_ah L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 570 0 0 {name=l69 lab=arm}
C {devices/lab_pin.sym} 1680 600 0 0 {name=l70 lab=armb}
C {devices/lab_pin.sym} 1720 630 0 0 {name=l71 lab=arm_n}
C {devices/lab_pin.sym} 1720 600 0 0 {name=l72 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1700 720 0 0 {name=MN_ap L=0.15 W=0.42 nf=1 mult=1 ad=0 pd=0 as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 690 0 0 {name=l73 lab=arm_n}
C {devices/lab_pin.sym} 1680 720 0 0 {name=l74 lab=PU}
C {devices/lab_pin.sym} 1720 750 0 0 {name=l75 lab=VSS}
C {devices/lab_pin.sym} 1720 720 0 0 {name=l76 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1950 720 0 0 {name=MN_ac L=0.15 W=0.42 nf=1 mult=1 ad=0 pd=0 as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1970 690 0 0 {name=l77 lab=arm_n}
C {devices/lab_pin.sym} 1930 720 0 0 {name=l78 lab=cleanb}
C {devices/lab_pin.sym} 1970 750 0 0 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 1970 720 0 0 {name=l80 lab=VSS}
N 1220 570 1720 570 {lab=arm}
N 1720 630 1720 690 {lab=arm_n}
N 1720 690 1970 690 {lab=arm_n}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2200 0 0 0 {name=MP_hold L=0.15 W=6.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 2220 -30 0 0 {name=l81 lab=VDD}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l82 lab=arm}
C {devices/lab_pin.sym} 2220 30 0 0 {name=l83 lab=armb}
C {devices/lab_pin.sym} 2220 0 0 0 {name=l84 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2200 120 0 0 {name=MN_hold L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 90 0 0 {name=l85 lab=armb}
C {devices/lab_pin.sym} 2180 120 0 0 {name=l86 lab=arm}
C {devices/lab_pin.sym} 2220 150 0 0 {name=l87 lab=VSS}
C {devices/lab_pin.sym} 2220 120 0 0 {name=l88 lab=VSS}
N 2180 0 2180 120 {lab=arm}
N 2220 30 2220 90 {lab=armb}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2200 360 0 0 {name=MP_armed L=0.15 W=4.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 2220 330 0 0 {name=l89 lab=VDD}
C {devices/lab_pin.sym} 2180 360 0 0 {name=l90 lab=armb}
C {devices/lab_pin.sym} 2220 390 0 0 {name=l91 lab=armed}
C {devices/lab_pin.sym} 2220 360 0 0 {name=l92 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2200 480 0 0 {name=MN_armed L=0.15 W=16.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 450 0 0 {name=l93 lab=armed}
C {devices/lab_pin.sym} 2180 480 0 0 {name=l94 lab=armb}
C {devices/lab_pin.sym} 2220 510 0 0 {name=l95 lab=VSS}
C {devices/lab_pin.sym} 2220 480 0 0 {name=l96 lab=VSS}
N 2180 360 2180 480 {lab=armb}
N 2220 390 2220 450 {lab=armed}
T {ENABLE} 2500 -260 0 0 0.3 0.3 {}
T {EN = PU and armed into 17 tap_buf NAND inputs and the row, about 1.3 pF. armed is
static by the time PU rises, so it sits at the bottom of the stack. Both stages favour the edge that
raises EN, which reaches 0.9 VDD at T1's end of the row 85 ps ahead of T1 at ff_cold, code 63.
MP_na, 48 um, drops EN 0.2 to 0.4 ns after RING or STBY rises. PMOS off in standby are hvt} 2500 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 0 0 0 {name=MP_np L=0.15 W=16.0 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 -30 0 0 {name=l97 lab=VDD}
C {devices/lab_pin.sym} 2580 0 0 0 {name=l98 lab=PU}
C {devices/lab_pin.sym} 2620 30 0 0 {name=l99 lab=enb}
C {devices/lab_pin.sym} 2620 0 0 0 {name=l100 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2850 0 0 0 {name=MP_na L=0.15 W=48.0 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2870 -30 0 0 {name=l101 lab=VDD}
C {devices/lab_pin.sym} 2830 0 0 0 {name=l102 lab=armed}
C {devices/lab_pin.sym} 2870 30 0 0 {name=l103 lab=enb}
C {devices/lab_pin.sym} 2870 0 0 0 {name=l104 lab=VDD}
N 2620 30 2870 30 {lab=enb}
C {sky130_fd_pr/nfet_01v8.sym} 2600 240 0 0 {name=MN_np L=0.15 W=64.0 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 210 0 0 {name=l105 lab=enb}
C {devices/lab_pin.sym} 2580 240 0 0 {name=l106 lab=PU}
C {devices/lab_pin.sym} 2620 270 0 0 {name=l107 lab=enable_n1}
C {devices/lab_pin.sym} 2620 240 0 0 {name=l108 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2600 360 0 0 {name=MN_na L=0.15 W=64.0 nf=8 mult=1 ad=0 pd=0 as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 330 0 0 {name=l109 lab=enable_n1}
C {devices/lab_pin.sym} 2580 360 0 0 {name=l110 lab=armed}
C {devices/lab_pin.sym} 2620 390 0 0 {name=l111 lab=VSS}
C {devices/lab_pin.sym} 2620 360 0 0 {name=l112 lab=VSS}
N 2620 270 2620 330 {lab=enable_n1}
N 2620 30 2620 210 {lab=enb}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3100 0 0 0 {name=MP_drive L=0.15 W=320.0 nf=32 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 3120 -30 0 0 {name=l113 lab=VDD}
C {devices/lab_pin.sym} 3080 0 0 0 {name=l114 lab=enb}
C {devices/lab_pin.sym} 3120 30 0 0 {name=l115 lab=EN}
C {devices/lab_pin.sym} 3120 0 0 0 {name=l116 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3100 120 0 0 {name=MN_drive L=0.15 W=80.0 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3120 90 0 0 {name=l117 lab=EN}
C {devices/lab_pin.sym} 3080 120 0 0 {name=l118 lab=enb}
C {devices/lab_pin.sym} 3120 150 0 0 {name=l119 lab=VSS}
C {devices/lab_pin.sym} 3120 120 0 0 {name=l120 lab=VSS}
N 3080 0 3080 120 {lab=enb}
N 3120 30 3120 90 {lab=EN}
T {Written by xschem/cells.tcl. Change the script and run it again, not this file.} -400 -300 0 0 0.3 0.3 {}
