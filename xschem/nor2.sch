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
T {NOR2} -300 -160 0 0 0.3 0.3 {}
T {both orders of the PMOS stack, as in nand2. 3.0 against 1.2 holds the width of
a low pulse into the last nand2} -300 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP_0t L=0.15 W=3.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=A}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=p0}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 120 0 0 {name=MP_0b L=0.15 W=3.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 90 0 0 {name=l5 lab=p0}
C {devices/lab_pin.sym} -20 120 0 0 {name=l6 lab=B}
C {devices/lab_pin.sym} 20 150 0 0 {name=l7 lab=Y}
C {devices/lab_pin.sym} 20 120 0 0 {name=l8 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 250 0 0 0 {name=MP_1t L=0.15 W=3.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 -30 0 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 230 0 0 0 {name=l10 lab=B}
C {devices/lab_pin.sym} 270 30 0 0 {name=l11 lab=p1}
C {devices/lab_pin.sym} 270 0 0 0 {name=l12 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 250 120 0 0 {name=MP_1b L=0.15 W=3.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 90 0 0 {name=l13 lab=p1}
C {devices/lab_pin.sym} 230 120 0 0 {name=l14 lab=A}
C {devices/lab_pin.sym} 270 150 0 0 {name=l15 lab=Y}
C {devices/lab_pin.sym} 270 120 0 0 {name=l16 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 360 0 0 {name=MN_a L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 330 0 0 {name=l17 lab=Y}
C {devices/lab_pin.sym} -20 360 0 0 {name=l18 lab=A}
C {devices/lab_pin.sym} 20 390 0 0 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 20 360 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 250 360 0 0 {name=MN_b L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 330 0 0 {name=l21 lab=Y}
C {devices/lab_pin.sym} 230 360 0 0 {name=l22 lab=B}
C {devices/lab_pin.sym} 270 390 0 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 270 360 0 0 {name=l24 lab=VSS}
T {Written by xschem/cells.tcl. Change the script and run it again, not this file.} -400 -300 0 0 0.3 0.3 {}
