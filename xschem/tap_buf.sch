v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=T}
C {devices/ipin.sym} -400 60 0 0 {name=p2 lab=EN}
C {devices/opin.sym} -400 120 0 0 {name=p3 lab=B}
C {devices/iopin.sym} -400 180 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -400 240 0 0 {name=p5 lab=VSS}
T {INPUT} -300 -160 0 0 0.3 0.3 {}
T {the tap's only load. 4.0/2.2 is the load the taps carried before, so the
line's Td is unchanged. Both first stages have an off PMOS in standby
in half the copies, so they are hvt} -300 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} -200 0 0 0 {name=MP_s L=0.15 W=4.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} -180 -30 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -220 0 0 0 {name=l2 lab=T}
C {devices/lab_pin.sym} -180 30 0 0 {name=l3 lab=sq}
C {devices/lab_pin.sym} -180 0 0 0 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -200 120 0 0 {name=MN_s L=0.15 W=2.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 90 0 0 {name=l5 lab=sq}
C {devices/lab_pin.sym} -220 120 0 0 {name=l6 lab=T}
C {devices/lab_pin.sym} -180 150 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} -180 120 0 0 {name=l8 lab=VSS}
N -220 0 -220 120 {lab=T}
N -180 30 -180 90 {lab=sq}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 100 0 0 0 {name=MP_i L=0.15 W=8.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 120 -30 0 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 80 0 0 0 {name=l10 lab=sq}
C {devices/lab_pin.sym} 120 30 0 0 {name=l11 lab=tn}
C {devices/lab_pin.sym} 120 0 0 0 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 100 120 0 0 {name=MN_i L=0.15 W=4.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 90 0 0 {name=l13 lab=tn}
C {devices/lab_pin.sym} 80 120 0 0 {name=l14 lab=sq}
C {devices/lab_pin.sym} 120 150 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 120 120 0 0 {name=l16 lab=VSS}
N 80 0 80 120 {lab=sq}
N 120 30 120 90 {lab=tn}
T {GATE BY EN} 400 -160 0 0 0.3 0.3 {}
T {EN is static through a burst and sits next to ground. In standby the
output is high, so these PMOS see no drain voltage and stay standard} 400 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MP_ga L=0.15 W=12.0 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 380 0 0 0 {name=l18 lab=tn}
C {devices/lab_pin.sym} 420 30 0 0 {name=l19 lab=gb}
C {devices/lab_pin.sym} 420 0 0 0 {name=l20 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 650 0 0 0 {name=MP_gb L=1.0 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 670 -30 0 0 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 630 0 0 0 {name=l22 lab=EN}
C {devices/lab_pin.sym} 670 30 0 0 {name=l23 lab=gb}
C {devices/lab_pin.sym} 670 0 0 0 {name=l24 lab=VDD}
T {MP_gb is weak on purpose. When EN falls with PRF, every odd B is high,
and a fast EN would drop all eight OUT-side window gates at once and kick the
load by about 110 mV at tt. A weak MP_gb leaves them to fall with their own taps} 650 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 240 0 0 {name=MN_gt L=0.15 W=14.0 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as=0 ps=0 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 210 0 0 {name=l25 lab=gb}
C {devices/lab_pin.sym} 380 240 0 0 {name=l26 lab=tn}
C {devices/lab_pin.sym} 420 270 0 0 {name=l27 lab=gm}
C {devices/lab_pin.sym} 420 240 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 360 0 0 {name=MN_gb L=0.15 W=14.0 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 330 0 0 {name=l29 lab=gm}
C {devices/lab_pin.sym} 380 360 0 0 {name=l30 lab=EN}
C {devices/lab_pin.sym} 420 390 0 0 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 420 360 0 0 {name=l32 lab=VSS}
N 420 270 420 330 {lab=gm}
N 420 30 420 210 {lab=gb}
T {WINDOW GATE} 900 -160 0 0 0.3 0.3 {}
T {drives one 110 um window gate and about 45 fF of wire, near 0.3 pF.
64/32 gives B edges near 100 ps at ss_hot, and a slower B costs the
window most of its Td. B is low in standby, so the PMOS is hvt} 900 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1000 0 0 0 {name=MP_o L=0.15 W=64 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 980 0 0 0 {name=l34 lab=gb}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l35 lab=B}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l36 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 120 0 0 {name=MN_o L=0.15 W=32 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 90 0 0 {name=l37 lab=B}
C {devices/lab_pin.sym} 980 120 0 0 {name=l38 lab=gb}
C {devices/lab_pin.sym} 1020 150 0 0 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 1020 120 0 0 {name=l40 lab=VSS}
N 980 0 980 120 {lab=gb}
N 1020 30 1020 90 {lab=B}
T {Written by xschem/cells.tcl. Change the script and run it again, not this file.} -400 -300 0 0 0.3 0.3 {}
