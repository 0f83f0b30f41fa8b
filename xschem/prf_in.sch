v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=PRF}
C {devices/ipin.sym} -400 60 0 0 {name=p2 lab=STBY}
C {devices/opin.sym} -400 120 0 0 {name=p3 lab=P}
C {devices/opin.sym} -400 180 0 0 {name=p4 lab=PU}
C {devices/iopin.sym} -400 240 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -400 300 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 0 0 0 {name=MP_rx L=0.15 W=3.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 20 30 0 0 {name=l8 lab=prfb}
C {devices/lab_pin.sym} -20 0 0 0 {name=l9 lab=PRF}
C {devices/lab_pin.sym} 20 0 0 0 {name=l10 lab=VDD}
T {receiver of P. With the PU receiver, PRF sees about 25 fF on its 50 ohm line. PMOS that are off in standby are high-threshold} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MN_rx L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l11 lab=prfb}
C {devices/lab_pin.sym} 320 30 0 0 {name=l12 lab=VSS}
C {devices/lab_pin.sym} 280 0 0 0 {name=l13 lab=PRF}
C {devices/lab_pin.sym} 320 0 0 0 {name=l14 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MP_g0 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="0" ps="0" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l23 lab=g_p0}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l24 lab=pg}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l25 lab=prfb}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l26 lab=VDD}
T {standby gate: stacked PMOS, the one on STBY high-threshold} 1240 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1500 0 0 0 {name=MP_g1 L=0.15 W=5.4 nf=1 mult=1 ad="0" pd="0" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l28 lab=g_p0}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l29 lab=STBY}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l30 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MN_g0 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l31 lab=pg}
C {devices/lab_pin.sym} 20 230 0 0 {name=l32 lab=VSS}
C {devices/lab_pin.sym} -20 200 0 0 {name=l33 lab=prfb}
C {devices/lab_pin.sym} 20 200 0 0 {name=l34 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=MN_g1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 170 0 0 {name=l35 lab=pg}
C {devices/lab_pin.sym} 320 230 0 0 {name=l36 lab=VSS}
C {devices/lab_pin.sym} 280 200 0 0 {name=l37 lab=STBY}
C {devices/lab_pin.sym} 320 200 0 0 {name=l38 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 200 0 0 {name=MP_b1 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 170 0 0 {name=l39 lab=VDD}
C {devices/lab_pin.sym} 620 230 0 0 {name=l40 lab=pgb}
C {devices/lab_pin.sym} 580 200 0 0 {name=l41 lab=pg}
C {devices/lab_pin.sym} 620 200 0 0 {name=l42 lab=VDD}
T {taper of 3 into S0 PRF bank (290 fF)} 640 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 200 0 0 {name=MN_b1 L=0.15 W=3.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 170 0 0 {name=l43 lab=pgb}
C {devices/lab_pin.sym} 920 230 0 0 {name=l44 lab=VSS}
C {devices/lab_pin.sym} 880 200 0 0 {name=l45 lab=pg}
C {devices/lab_pin.sym} 920 200 0 0 {name=l46 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1200 200 0 0 {name=MP_b2 L=0.15 W=32 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l47 lab=VDD}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l48 lab=P}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l49 lab=pgb}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l50 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1500 200 0 0 {name=MN_b2 L=0.15 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 170 0 0 {name=l51 lab=P}
C {devices/lab_pin.sym} 1520 230 0 0 {name=l52 lab=VSS}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l53 lab=pgb}
C {devices/lab_pin.sym} 1520 200 0 0 {name=l54 lab=VSS}
C {devices/capa.sym} 0 400 0 0 {name=Cw1 value=10f m=1}
C {devices/lab_pin.sym} 0 370 0 0 {name=l55 lab=P}
C {devices/lab_pin.sym} 0 430 0 0 {name=l56 lab=VSS}
T {wire estimate to S0} 40 340 0 0 0.2 0.2 {}
T {PU RECEIVER} 540 480 0 0 0.3 0.3 {}
T {PU has a receiver of its own, so the EN path loads neither prfb nor P. The 50 ohm line
drives its input. Each stage favours the edge that raises EN: NMOS first, then PMOS.
Both PMOS are hvt, since either may be off in standby} 540 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 600 600 0 0 {name=MP_ru L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 620 570 0 0 {name=l101 lab=VDD}
C {devices/lab_pin.sym} 620 600 0 0 {name=l102 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 720 0 0 {name=MN_ru L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 750 0 0 {name=l103 lab=VSS}
C {devices/lab_pin.sym} 620 720 0 0 {name=l104 lab=VSS}
N 580 600 580 720 {lab=PRF}
N 540 660 580 660 {lab=PRF}
C {devices/lab_pin.sym} 540 660 0 0 {name=l105 lab=PRF}
N 620 630 620 690 {lab=pub}
N 620 660 880 660 {lab=pub}
C {devices/lab_pin.sym} 750 660 0 0 {name=l106 lab=pub}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 900 600 0 0 {name=MP_pu L=0.15 W=32 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 920 570 0 0 {name=l107 lab=VDD}
C {devices/lab_pin.sym} 920 600 0 0 {name=l108 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 720 0 0 {name=MN_pu L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 750 0 0 {name=l109 lab=VSS}
C {devices/lab_pin.sym} 920 720 0 0 {name=l110 lab=VSS}
N 880 600 880 720 {lab=pub}
N 920 630 920 690 {lab=PU}
N 920 660 1000 660 {lab=PU}
C {devices/lab_pin.sym} 1000 660 0 0 {name=l111 lab=PU}
