v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=A}
C {devices/ipin.sym} -400 60 0 0 {name=p2 lab=B}
C {devices/opin.sym} -400 120 0 0 {name=p3 lab=Y}
C {devices/iopin.sym} -400 180 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -400 240 0 0 {name=p5 lab=VSS}
T {INPUT} -300 -160 0 0 0.3 0.3 {}
T {A tap's edge is slower than the tap spacing, so each input is squared up by a
inverter before it is split. 4.0/2.2 puts its threshold where the delay line's
slower rising taps and faster falling taps give equal pulse widths at tt} -300 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 0 0 0 {name=MP_sa L=0.15 W=4.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 -30 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -220 0 0 0 {name=l2 lab=A}
C {devices/lab_pin.sym} -180 30 0 0 {name=l3 lab=xa}
C {devices/lab_pin.sym} -180 0 0 0 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -200 120 0 0 {name=MN_sa L=0.15 W=2.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 90 0 0 {name=l5 lab=xa}
C {devices/lab_pin.sym} -220 120 0 0 {name=l6 lab=A}
C {devices/lab_pin.sym} -180 150 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} -180 120 0 0 {name=l8 lab=VSS}
N -220 0 -220 120 {lab=A}
N -180 30 -180 90 {lab=xa}
C {sky130_fd_pr/pfet_01v8.sym} -200 360 0 0 {name=MP_sb L=0.15 W=4.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 330 0 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} -220 360 0 0 {name=l10 lab=B}
C {devices/lab_pin.sym} -180 390 0 0 {name=l11 lab=xb}
C {devices/lab_pin.sym} -180 360 0 0 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -200 480 0 0 {name=MN_sb L=0.15 W=2.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 450 0 0 {name=l13 lab=xb}
C {devices/lab_pin.sym} -220 480 0 0 {name=l14 lab=B}
C {devices/lab_pin.sym} -180 510 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} -180 480 0 0 {name=l16 lab=VSS}
N -220 360 -220 480 {lab=B}
N -180 390 -180 450 {lab=xb}
T {SPLIT} 100 -160 0 0 0.3 0.3 {}
T {the inverter's NMOS is the wider so that its falling edge keeps pace with the
pass gate. True and complement then reach the core within a few ps} 100 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 0 0 0 {name=MP_ia L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -30 0 0 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 80 0 0 0 {name=l18 lab=xa}
C {devices/lab_pin.sym} 120 30 0 0 {name=l19 lab=at}
C {devices/lab_pin.sym} 120 0 0 0 {name=l20 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 100 120 0 0 {name=MN_ia L=0.15 W=2.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 90 0 0 {name=l21 lab=at}
C {devices/lab_pin.sym} 80 120 0 0 {name=l22 lab=xa}
C {devices/lab_pin.sym} 120 150 0 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 120 120 0 0 {name=l24 lab=VSS}
N 80 0 80 120 {lab=xa}
N 120 30 120 90 {lab=at}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MN_ta L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l25 lab=xa}
C {devices/lab_pin.sym} 280 0 0 0 {name=l26 lab=VDD}
C {devices/lab_pin.sym} 320 30 0 0 {name=l27 lab=ac}
C {devices/lab_pin.sym} 320 0 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 500 0 0 0 {name=MP_ta L=0.15 W=1.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l29 lab=xa}
C {devices/lab_pin.sym} 480 0 0 0 {name=l30 lab=VSS}
C {devices/lab_pin.sym} 520 30 0 0 {name=l31 lab=ac}
C {devices/lab_pin.sym} 520 0 0 0 {name=l32 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 100 360 0 0 {name=MP_ib L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 330 0 0 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 80 360 0 0 {name=l34 lab=xb}
C {devices/lab_pin.sym} 120 390 0 0 {name=l35 lab=bt}
C {devices/lab_pin.sym} 120 360 0 0 {name=l36 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 100 480 0 0 {name=MN_ib L=0.15 W=2.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 450 0 0 {name=l37 lab=bt}
C {devices/lab_pin.sym} 80 480 0 0 {name=l38 lab=xb}
C {devices/lab_pin.sym} 120 510 0 0 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 120 480 0 0 {name=l40 lab=VSS}
N 80 360 80 480 {lab=xb}
N 120 390 120 450 {lab=bt}
C {sky130_fd_pr/nfet_01v8.sym} 300 360 0 0 {name=MN_tb L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 330 0 0 {name=l41 lab=xb}
C {devices/lab_pin.sym} 280 360 0 0 {name=l42 lab=VDD}
C {devices/lab_pin.sym} 320 390 0 0 {name=l43 lab=bc}
C {devices/lab_pin.sym} 320 360 0 0 {name=l44 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 500 360 0 0 {name=MP_tb L=0.15 W=1.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 330 0 0 {name=l45 lab=xb}
C {devices/lab_pin.sym} 480 360 0 0 {name=l46 lab=VSS}
C {devices/lab_pin.sym} 520 390 0 0 {name=l47 lab=bc}
C {devices/lab_pin.sym} 520 360 0 0 {name=l48 lab=VDD}
T {XNOR CORE} 800 -160 0 0 0.3 0.3 {}
T {every stack is repeated in the other order at the same width, so the device that
switches is on top in one copy and below in the other, whatever the input and its partner do.
The PMOS are hvt because half of them are off in standby (2.7 keeps the drive of 2.0 standard)} 800 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 800 0 0 0 {name=MP_u0t L=0.15 W=2.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l49 lab=VDD}
C {devices/lab_pin.sym} 780 0 0 0 {name=l50 lab=ac}
C {devices/lab_pin.sym} 820 30 0 0 {name=l51 lab=pu0}
C {devices/lab_pin.sym} 820 0 0 0 {name=l52 lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 800 120 0 0 {name=MP_u0b L=0.15 W=2.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 820 90 0 0 {name=l53 lab=pu0}
C {devices/lab_pin.sym} 780 120 0 0 {name=l54 lab=bc}
C {devices/lab_pin.sym} 820 150 0 0 {name=l55 lab=z}
C {devices/lab_pin.sym} 820 120 0 0 {name=l56 lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1050 0 0 0 {name=MP_u1t L=0.15 W=2.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1070 -30 0 0 {name=l57 lab=VDD}
C {devices/lab_pin.sym} 1030 0 0 0 {name=l58 lab=bc}
C {devices/lab_pin.sym} 1070 30 0 0 {name=l59 lab=pu1}
C {devices/lab_pin.sym} 1070 0 0 0 {name=l60 lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1050 120 0 0 {name=MP_u1b L=0.15 W=2.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1070 90 0 0 {name=l61 lab=pu1}
C {devices/lab_pin.sym} 1030 120 0 0 {name=l62 lab=ac}
C {devices/lab_pin.sym} 1070 150 0 0 {name=l63 lab=z}
C {devices/lab_pin.sym} 1070 120 0 0 {name=l64 lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1300 0 0 0 {name=MP_u2t L=0.15 W=2.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 -30 0 0 {name=l65 lab=VDD}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l66 lab=at}
C {devices/lab_pin.sym} 1320 30 0 0 {name=l67 lab=pu2}
C {devices/lab_pin.sym} 1320 0 0 0 {name=l68 lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1300 120 0 0 {name=MP_u2b L=0.15 W=2.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 90 0 0 {name=l69 lab=pu2}
C {devices/lab_pin.sym} 1280 120 0 0 {name=l70 lab=bt}
C {devices/lab_pin.sym} 1320 150 0 0 {name=l71 lab=z}
C {devices/lab_pin.sym} 1320 120 0 0 {name=l72 lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1550 0 0 0 {name=MP_u3t L=0.15 W=2.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1570 -30 0 0 {name=l73 lab=VDD}
C {devices/lab_pin.sym} 1530 0 0 0 {name=l74 lab=bt}
C {devices/lab_pin.sym} 1570 30 0 0 {name=l75 lab=pu3}
C {devices/lab_pin.sym} 1570 0 0 0 {name=l76 lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1550 120 0 0 {name=MP_u3b L=0.15 W=2.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1570 90 0 0 {name=l77 lab=pu3}
C {devices/lab_pin.sym} 1530 120 0 0 {name=l78 lab=at}
C {devices/lab_pin.sym} 1570 150 0 0 {name=l79 lab=z}
C {devices/lab_pin.sym} 1570 120 0 0 {name=l80 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 360 0 0 {name=MN_d0t L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 330 0 0 {name=l81 lab=z}
C {devices/lab_pin.sym} 780 360 0 0 {name=l82 lab=at}
C {devices/lab_pin.sym} 820 390 0 0 {name=l83 lab=nd0}
C {devices/lab_pin.sym} 820 360 0 0 {name=l84 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 480 0 0 {name=MN_d0b L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 450 0 0 {name=l85 lab=nd0}
C {devices/lab_pin.sym} 780 480 0 0 {name=l86 lab=bc}
C {devices/lab_pin.sym} 820 510 0 0 {name=l87 lab=VSS}
C {devices/lab_pin.sym} 820 480 0 0 {name=l88 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1050 360 0 0 {name=MN_d1t L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1070 330 0 0 {name=l89 lab=z}
C {devices/lab_pin.sym} 1030 360 0 0 {name=l90 lab=bc}
C {devices/lab_pin.sym} 1070 390 0 0 {name=l91 lab=nd1}
C {devices/lab_pin.sym} 1070 360 0 0 {name=l92 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1050 480 0 0 {name=MN_d1b L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1070 450 0 0 {name=l93 lab=nd1}
C {devices/lab_pin.sym} 1030 480 0 0 {name=l94 lab=at}
C {devices/lab_pin.sym} 1070 510 0 0 {name=l95 lab=VSS}
C {devices/lab_pin.sym} 1070 480 0 0 {name=l96 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 360 0 0 {name=MN_d2t L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 330 0 0 {name=l97 lab=z}
C {devices/lab_pin.sym} 1280 360 0 0 {name=l98 lab=bt}
C {devices/lab_pin.sym} 1320 390 0 0 {name=l99 lab=nd2}
C {devices/lab_pin.sym} 1320 360 0 0 {name=l100 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 480 0 0 {name=MN_d2b L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 450 0 0 {name=l101 lab=nd2}
C {devices/lab_pin.sym} 1280 480 0 0 {name=l102 lab=ac}
C {devices/lab_pin.sym} 1320 510 0 0 {name=l103 lab=VSS}
C {devices/lab_pin.sym} 1320 480 0 0 {name=l104 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1550 360 0 0 {name=MN_d3t L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1570 330 0 0 {name=l105 lab=z}
C {devices/lab_pin.sym} 1530 360 0 0 {name=l106 lab=ac}
C {devices/lab_pin.sym} 1570 390 0 0 {name=l107 lab=nd3}
C {devices/lab_pin.sym} 1570 360 0 0 {name=l108 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1550 480 0 0 {name=MN_d3b L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1570 450 0 0 {name=l109 lab=nd3}
C {devices/lab_pin.sym} 1530 480 0 0 {name=l110 lab=bt}
C {devices/lab_pin.sym} 1570 510 0 0 {name=l111 lab=VSS}
C {devices/lab_pin.sym} 1570 480 0 0 {name=l112 lab=VSS}
T {OUTPUT} 1900 -160 0 0 0.3 0.3 {}
T {3.6/1.6 into a nand2 input and 2 fF. The eight input cases lie within
13 ps of each other at tt, with sharp inputs} 1900 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=MP_o L=0.15 W=3.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l113 lab=VDD}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l114 lab=z}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l115 lab=Y}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l116 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 120 0 0 {name=MN_o L=0.15 W=1.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 90 0 0 {name=l117 lab=Y}
C {devices/lab_pin.sym} 1980 120 0 0 {name=l118 lab=z}
C {devices/lab_pin.sym} 2020 150 0 0 {name=l119 lab=VSS}
C {devices/lab_pin.sym} 2020 120 0 0 {name=l120 lab=VSS}
N 1980 0 1980 120 {lab=z}
N 2020 30 2020 90 {lab=Y}
T {Written by xschem/cells.tcl. Change the script and run it again, not this file.} -400 -300 0 0 0.3 0.3 {}
