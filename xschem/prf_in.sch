v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Receiver of P. With the PU receiver, PRF sees about 25 fF on its 50 ohm line. PMOS that are off in standby are hvt.} -100 -123.5 0 0 0.2 0.2 {}
T {RECEIVER} -100 -151.5 0 0 0.3 0.3 {}
T {Stacked PMOS, the one on STBY hvt.} 620 -123.5 0 0 0.2 0.2 {}
T {STANDBY GATE} 620 -151.5 0 0 0.3 0.3 {}
T {A taper of 3 into S0's PRF bank (290 fF). Cw1 is the wire estimate to S0.} 980 -123.5 0 0 0.2 0.2 {}
T {BUFFER TO S0} 980 -151.5 0 0 0.3 0.3 {}
T {PU has a receiver of its own, so the EN path loads neither prfb nor P. The 50 ohm line drives its input. Each stage
favours the edge that raises EN, NMOS first, then PMOS. Both PMOS are hvt, since either may be off in standby.} -100 583.0 0 0 0.2 0.2 {}
T {PU RECEIVER} -100 555.0 0 0 0.3 0.3 {}
T {Where two stacked devices share a diffusion, its area is counted once, on one of the two, and the other carries zero on that side.} 260 520 0 0 0.2 0.2 {}
C {devices/ipin.sym} -500 0 0 0 {name=p1 lab=PRF}
C {devices/ipin.sym} -500 40 0 0 {name=p2 lab=STBY}
C {devices/opin.sym} -500 80 0 0 {name=p3 lab=P}
C {devices/opin.sym} -500 120 0 0 {name=p4 lab=PU}
C {devices/iopin.sym} -500 160 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -500 200 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 120 0 0 {name=MP_rx L=0.15 W=3.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
N 20 120 130 120 {lab=VDD}
C {devices/lab_pin.sym} 130 120 0 1 {name=l1 lab=VDD}
N 20 90 20 60 {lab=VDD}
C {devices/lab_pin.sym} 20 60 0 0 {name=l2 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 240 0 0 {name=MN_rx L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 20 240 130 240 {lab=VSS}
C {devices/lab_pin.sym} 130 240 0 1 {name=l3 lab=VSS}
N 20 270 20 300 {lab=VSS}
C {devices/lab_pin.sym} 20 300 0 0 {name=l4 lab=VSS}
N 20 150 20 210 {lab=}
N -20 120 -20 240 {lab=}
N -20 180 -60 180 {lab=PRF}
C {devices/lab_pin.sym} -60 180 0 0 {name=l5 lab=PRF}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 360 0 0 0 {name=MP_g1 L=0.15 W=5.4 nf=1 mult=1 ad="0" pd="0" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
N 380 0 490 0 {lab=VDD}
C {devices/lab_pin.sym} 490 0 0 1 {name=l6 lab=VDD}
N 380 -30 380 -60 {lab=VDD}
C {devices/lab_pin.sym} 380 -60 0 0 {name=l7 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 360 120 0 0 {name=MP_g0 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="0" ps="0" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 380 120 490 120 {lab=VDD}
C {devices/lab_pin.sym} 490 120 0 1 {name=l8 lab=VDD}
N 380 30 380 90 {lab=}
C {sky130_fd_pr/nfet_01v8.sym} 360 240 0 0 {name=MN_g0 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 380 240 490 240 {lab=VSS}
C {devices/lab_pin.sym} 490 240 0 1 {name=l9 lab=VSS}
N 380 270 380 300 {lab=VSS}
C {devices/lab_pin.sym} 380 300 0 0 {name=l10 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 720 240 0 0 {name=MN_g1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 740 240 850 240 {lab=VSS}
C {devices/lab_pin.sym} 850 240 0 1 {name=l11 lab=VSS}
N 740 270 740 300 {lab=VSS}
C {devices/lab_pin.sym} 740 300 0 0 {name=l12 lab=VSS}
N 380 210 380 180 {lab=}
N 740 210 740 180 {lab=}
N 380 180 740 180 {lab=}
N 380 150 380 180 {lab=}
N 340 120 340 240 {lab=}
N 340 0 300 0 {lab=STBY}
C {devices/lab_pin.sym} 300 0 0 0 {name=l13 lab=STBY}
N 700 240 660 240 {lab=STBY}
C {devices/lab_pin.sym} 660 240 0 0 {name=l14 lab=STBY}
N 20 180 340 180 {lab=prfb}
C {devices/lab_wire.sym} 120 180 0 0 {name=l15 sig_type=std_logic lab=prfb}
C {sky130_fd_pr/pfet_01v8.sym} 1080 120 0 0 {name=MP_b1 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1100 120 1210 120 {lab=VDD}
C {devices/lab_pin.sym} 1210 120 0 1 {name=l16 lab=VDD}
N 1100 90 1100 60 {lab=VDD}
C {devices/lab_pin.sym} 1100 60 0 0 {name=l17 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1080 240 0 0 {name=MN_b1 L=0.15 W=3.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1100 240 1210 240 {lab=VSS}
C {devices/lab_pin.sym} 1210 240 0 1 {name=l18 lab=VSS}
N 1100 270 1100 300 {lab=VSS}
C {devices/lab_pin.sym} 1100 300 0 0 {name=l19 lab=VSS}
N 1100 150 1100 210 {lab=}
N 1060 120 1060 240 {lab=}
N 740 180 1060 180 {lab=pg}
C {devices/lab_wire.sym} 840 180 0 0 {name=l20 sig_type=std_logic lab=pg}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1440 120 0 0 {name=MP_b2 L=0.15 W=32 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
N 1460 120 1570 120 {lab=VDD}
C {devices/lab_pin.sym} 1570 120 0 1 {name=l21 lab=VDD}
N 1460 90 1460 60 {lab=VDD}
C {devices/lab_pin.sym} 1460 60 0 0 {name=l22 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1440 240 0 0 {name=MN_b2 L=0.15 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1460 240 1570 240 {lab=VSS}
C {devices/lab_pin.sym} 1570 240 0 1 {name=l23 lab=VSS}
N 1460 270 1460 300 {lab=VSS}
C {devices/lab_pin.sym} 1460 300 0 0 {name=l24 lab=VSS}
N 1460 150 1460 210 {lab=}
N 1420 120 1420 240 {lab=}
N 1100 180 1420 180 {lab=pgb}
C {devices/lab_wire.sym} 1200 180 0 0 {name=l25 sig_type=std_logic lab=pgb}
N 1460 180 1660 180 {lab=P}
C {devices/capa.sym} 1660 210 0 0 {name=Cw1 value=10f m=1}
N 1660 240 1660 270 {lab=VSS}
C {devices/lab_pin.sym} 1660 270 0 0 {name=l26 lab=VSS}
N 1660 180 1740 180 {lab=P}
C {devices/lab_pin.sym} 1740 180 0 1 {name=l27 lab=P}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 360 720 0 0 {name=MP_ru L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
N 380 720 490 720 {lab=VDD}
C {devices/lab_pin.sym} 490 720 0 1 {name=l28 lab=VDD}
N 380 690 380 660 {lab=VDD}
C {devices/lab_pin.sym} 380 660 0 0 {name=l29 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 360 840 0 0 {name=MN_ru L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 380 840 490 840 {lab=VSS}
C {devices/lab_pin.sym} 490 840 0 1 {name=l30 lab=VSS}
N 380 870 380 900 {lab=VSS}
C {devices/lab_pin.sym} 380 900 0 0 {name=l31 lab=VSS}
N 380 750 380 810 {lab=}
N 340 720 340 840 {lab=}
N 340 780 300 780 {lab=PRF}
C {devices/lab_pin.sym} 300 780 0 0 {name=l32 lab=PRF}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 720 720 0 0 {name=MP_pu L=0.15 W=32 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
N 740 720 850 720 {lab=VDD}
C {devices/lab_pin.sym} 850 720 0 1 {name=l33 lab=VDD}
N 740 690 740 660 {lab=VDD}
C {devices/lab_pin.sym} 740 660 0 0 {name=l34 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 720 840 0 0 {name=MN_pu L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 740 840 850 840 {lab=VSS}
C {devices/lab_pin.sym} 850 840 0 1 {name=l35 lab=VSS}
N 740 870 740 900 {lab=VSS}
C {devices/lab_pin.sym} 740 900 0 0 {name=l36 lab=VSS}
N 740 750 740 810 {lab=}
N 700 720 700 840 {lab=}
N 380 780 700 780 {lab=pub}
C {devices/lab_wire.sym} 480 780 0 0 {name=l37 sig_type=std_logic lab=pub}
N 740 780 800 780 {lab=PU}
C {devices/lab_pin.sym} 800 780 0 1 {name=l38 lab=PU}
C {devices/lab_pin.sym} 380 60 0 1 {name=l39 lab=g_p0}
