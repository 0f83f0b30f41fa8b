v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {A tap buffer's input size, as on every tap.} -100 -123.5 0 0 0.2 0.2 {}
T {INPUT} -100 -151.5 0 0 0.3 0.3 {}
T {Low outside ring mode, so the counter sees no pulse-mode edges. PMOS after the input are hvt and 1.35 times wider, since
they are off in standby.} 620 -137.0 0 0 0.2 0.2 {}
T {GATE BY RING} 620 -165.0 0 0 0.3 0.3 {}
T {Drives the counter's prescaler flop and about 20 fF of wire.} 1340 -123.5 0 0 0.2 0.2 {}
T {OUTPUT} 1340 -151.5 0 0 0.3 0.3 {}
T {Where two stacked devices share a diffusion, its area is counted once, on one of the two, and the other carries zero on that side.} 620 470 0 0 0.2 0.2 {}
C {devices/ipin.sym} -500 0 0 0 {name=p1 lab=IN}
C {devices/ipin.sym} -500 40 0 0 {name=p2 lab=RING}
C {devices/opin.sym} -500 80 0 0 {name=p3 lab=OUT}
C {devices/iopin.sym} -500 120 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -500 160 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP_s L=0.15 W=4.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 20 0 130 0 {lab=VDD}
C {devices/lab_pin.sym} 130 0 0 1 {name=l1 lab=VDD}
N 20 -30 20 -60 {lab=VDD}
C {devices/lab_pin.sym} 20 -60 0 0 {name=l2 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 120 0 0 {name=MN_s L=0.15 W=2.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 20 120 130 120 {lab=VSS}
C {devices/lab_pin.sym} 130 120 0 1 {name=l3 lab=VSS}
N 20 150 20 180 {lab=VSS}
C {devices/lab_pin.sym} 20 180 0 0 {name=l4 lab=VSS}
N 20 30 20 90 {lab=}
N -20 0 -20 120 {lab=}
N -20 60 -60 60 {lab=IN}
C {devices/lab_pin.sym} -60 60 0 0 {name=l5 lab=IN}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 360 0 0 0 {name=MP_i L=0.15 W=2.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
N 380 0 490 0 {lab=VDD}
C {devices/lab_pin.sym} 490 0 0 1 {name=l6 lab=VDD}
N 380 -30 380 -60 {lab=VDD}
C {devices/lab_pin.sym} 380 -60 0 0 {name=l7 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 360 120 0 0 {name=MN_i L=0.15 W=2.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 380 120 490 120 {lab=VSS}
C {devices/lab_pin.sym} 490 120 0 1 {name=l8 lab=VSS}
N 380 150 380 180 {lab=VSS}
C {devices/lab_pin.sym} 380 180 0 0 {name=l9 lab=VSS}
N 380 30 380 90 {lab=}
N 340 0 340 120 {lab=}
N 20 60 340 60 {lab=inb}
C {devices/lab_wire.sym} 120 60 0 0 {name=l10 sig_type=std_logic lab=inb}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 720 0 0 0 {name=MP_n0 L=0.15 W=2.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
N 740 0 850 0 {lab=VDD}
C {devices/lab_pin.sym} 850 0 0 1 {name=l11 lab=VDD}
N 740 -30 740 -60 {lab=VDD}
C {devices/lab_pin.sym} 740 -60 0 0 {name=l12 lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1080 0 0 0 {name=MP_n1 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
N 1100 0 1210 0 {lab=VDD}
C {devices/lab_pin.sym} 1210 0 0 1 {name=l13 lab=VDD}
N 1100 -30 1100 -60 {lab=VDD}
C {devices/lab_pin.sym} 1100 -60 0 0 {name=l14 lab=VDD}
N 740 30 740 60 {lab=}
N 1100 30 1100 60 {lab=}
N 740 60 1100 60 {lab=}
C {sky130_fd_pr/nfet_01v8.sym} 720 120 0 0 {name=MN_n0 L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as=0 ps=0 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 740 120 850 120 {lab=VSS}
C {devices/lab_pin.sym} 850 120 0 1 {name=l15 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 720 240 0 0 {name=MN_n1 L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 740 240 850 240 {lab=VSS}
C {devices/lab_pin.sym} 850 240 0 1 {name=l16 lab=VSS}
N 740 270 740 300 {lab=VSS}
C {devices/lab_pin.sym} 740 300 0 0 {name=l17 lab=VSS}
N 740 150 740 210 {lab=}
N 740 60 740 90 {lab=}
N 700 0 700 120 {lab=}
N 1060 0 1020 0 {lab=RING}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l18 lab=RING}
N 700 240 660 240 {lab=RING}
C {devices/lab_pin.sym} 660 240 0 0 {name=l19 lab=RING}
N 380 60 700 60 {lab=int}
C {devices/lab_wire.sym} 480 60 0 0 {name=l20 sig_type=std_logic lab=int}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1440 0 0 0 {name=MP_o L=0.15 W=4.9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
N 1460 0 1570 0 {lab=VDD}
C {devices/lab_pin.sym} 1570 0 0 1 {name=l21 lab=VDD}
N 1460 -30 1460 -60 {lab=VDD}
C {devices/lab_pin.sym} 1460 -60 0 0 {name=l22 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1440 120 0 0 {name=MN_o L=0.15 W=1.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1460 120 1570 120 {lab=VSS}
C {devices/lab_pin.sym} 1570 120 0 1 {name=l23 lab=VSS}
N 1460 150 1460 180 {lab=VSS}
C {devices/lab_pin.sym} 1460 180 0 0 {name=l24 lab=VSS}
N 1460 30 1460 90 {lab=}
N 1420 0 1420 120 {lab=}
N 1100 60 1420 60 {lab=nd}
C {devices/lab_wire.sym} 1200 60 0 0 {name=l25 sig_type=std_logic lab=nd}
N 1460 60 1520 60 {lab=OUT}
C {devices/lab_pin.sym} 1520 60 0 1 {name=l26 lab=OUT}
C {devices/lab_pin.sym} 740 180 0 1 {name=l27 lab=ns}
