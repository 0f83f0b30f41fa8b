v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=IN}
C {devices/ipin.sym} -400 60 0 0 {name=p2 lab=RING}
C {devices/opin.sym} -400 120 0 0 {name=p3 lab=OUT}
C {devices/iopin.sym} -400 180 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -400 240 0 0 {name=p5 lab=VSS}
T {INPUT} -300 -160 0 0 0.3 0.3 {}
T {a tap buffer's input size, as on every tap} -300 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 0 0 0 {name=MP_s L=0.15 W=4.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 -30 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -220 0 0 0 {name=l2 lab=IN}
C {devices/lab_pin.sym} -180 30 0 0 {name=l3 lab=inb}
C {devices/lab_pin.sym} -180 0 0 0 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -200 120 0 0 {name=MN_s L=0.15 W=2.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 90 0 0 {name=l5 lab=inb}
C {devices/lab_pin.sym} -220 120 0 0 {name=l6 lab=IN}
C {devices/lab_pin.sym} -180 150 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} -180 120 0 0 {name=l8 lab=VSS}
N -220 0 -220 120 {lab=IN}
N -180 30 -180 90 {lab=inb}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 100 0 0 0 {name=MP_i L=0.15 W=2.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 120 -30 0 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 80 0 0 0 {name=l10 lab=inb}
C {devices/lab_pin.sym} 120 30 0 0 {name=l11 lab=int}
C {devices/lab_pin.sym} 120 0 0 0 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 100 120 0 0 {name=MN_i L=0.15 W=2.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 90 0 0 {name=l13 lab=int}
C {devices/lab_pin.sym} 80 120 0 0 {name=l14 lab=inb}
C {devices/lab_pin.sym} 120 150 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 120 120 0 0 {name=l16 lab=VSS}
N 80 0 80 120 {lab=inb}
N 120 30 120 90 {lab=int}
T {GATE BY RING} 400 -160 0 0 0.3 0.3 {}
T {low outside ring mode, so the counter sees no pulse-mode edges.
PMOS after the input are hvt and 1.35 times wider, since they are off in standby} 400 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 400 0 0 0 {name=MP_n0 L=0.15 W=2.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 380 0 0 0 {name=l18 lab=int}
C {devices/lab_pin.sym} 420 30 0 0 {name=l19 lab=nd}
C {devices/lab_pin.sym} 420 0 0 0 {name=l20 lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 650 0 0 0 {name=MP_n1 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 670 -30 0 0 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 630 0 0 0 {name=l22 lab=RING}
C {devices/lab_pin.sym} 670 30 0 0 {name=l23 lab=nd}
C {devices/lab_pin.sym} 670 0 0 0 {name=l24 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 240 0 0 {name=MN_n0 L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as=0 ps=0 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 210 0 0 {name=l25 lab=nd}
C {devices/lab_pin.sym} 380 240 0 0 {name=l26 lab=int}
C {devices/lab_pin.sym} 420 270 0 0 {name=l27 lab=ns}
C {devices/lab_pin.sym} 420 240 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 360 0 0 {name=MN_n1 L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 330 0 0 {name=l29 lab=ns}
C {devices/lab_pin.sym} 380 360 0 0 {name=l30 lab=RING}
C {devices/lab_pin.sym} 420 390 0 0 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 420 360 0 0 {name=l32 lab=VSS}
T {OUTPUT} 900 -160 0 0 0.3 0.3 {}
T {drives the counter's prescaler flop and about 20 fF of wire} 900 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1000 0 0 0 {name=MP_o L=0.15 W=4.9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 980 0 0 0 {name=l34 lab=nd}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l35 lab=OUT}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l36 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 120 0 0 {name=MN_o L=0.15 W=1.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 90 0 0 {name=l37 lab=OUT}
C {devices/lab_pin.sym} 980 120 0 0 {name=l38 lab=nd}
C {devices/lab_pin.sym} 1020 150 0 0 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 1020 120 0 0 {name=l40 lab=VSS}
N 980 0 980 120 {lab=nd}
N 1020 30 1020 90 {lab=OUT}
T {Written by xschem/cells.tcl. Change the script and run it again, not this file.} -400 -300 0 0 0.3 0.3 {}
