v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 60 0 0 {name=p1 lab=G}
C {devices/ipin.sym} -300 660 0 0 {name=p2 lab=STBY}
C {devices/opin.sym} 1360 200 0 0 {name=p3 lab=OUT}
C {devices/iopin.sym} -300 -160 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -300 -120 0 0 {name=p5 lab=VSS}
N -300 60 -20 60 {lab=G}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP_p1 L=0.15 W=7.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 20 0 0 0 {name=l2 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 120 0 0 {name=MN_p1 L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 150 0 0 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 20 120 0 0 {name=l4 lab=VSS}
N -20 0 -20 60 {lab=G}
N -20 60 -20 120 {lab=G}
N 20 30 20 60 {lab=pre1}
N 20 60 20 90 {lab=pre1}
C {devices/lab_pin.sym} 20 60 0 0 {name=l5 lab=pre1}
T {7.5/2.5: PMOS about three times the NMOS,
so a pulse keeps its width} -280 -20 0 0 0.2 0.2 {}
N 20 60 180 60 {lab=pre1}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 0 0 0 {name=MP_p2 L=0.15 W=16 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l6 lab=VDD}
C {devices/lab_pin.sym} 220 0 0 0 {name=l7 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 120 0 0 {name=MN_p2 L=0.15 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 150 0 0 {name=l8 lab=VSS}
C {devices/lab_pin.sym} 220 120 0 0 {name=l9 lab=VSS}
N 180 0 180 60 {lab=pre1}
N 180 60 180 120 {lab=pre1}
N 220 30 220 60 {lab=pre2}
N 220 60 220 90 {lab=pre2}
C {devices/lab_pin.sym} 220 60 0 0 {name=l10 lab=pre2}
T {taper of 2 to 3 a stage. Every PMOS is about three times its NMOS,
because a weaker rise lets the burst drift wide.
MP_p2, MP_pg, MP_ng and MP_sb are hvt because their
outputs are low in standby. The standard PMOS at L=0.15
leaks about 22 nA/um at ff, 80 C (hvt 0.05 nA/um)} 140 -200 0 0 0.2 0.2 {}
N 220 60 380 60 {lab=pre2}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MP_p3 L=0.15 W=36 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 420 0 0 0 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 120 0 0 {name=MN_p3 L=0.15 W=12 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 150 0 0 {name=l13 lab=VSS}
C {devices/lab_pin.sym} 420 120 0 0 {name=l14 lab=VSS}
N 380 0 380 60 {lab=pre2}
N 380 60 380 120 {lab=pre2}
N 420 30 420 60 {lab=pre3}
N 420 60 420 90 {lab=pre3}
C {devices/lab_pin.sym} 420 60 0 0 {name=l15 lab=pre3}
N 420 60 580 60 {lab=pre3}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 600 0 0 0 {name=MP_pg L=0.15 W=58 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l16 lab=VDD}
C {devices/lab_pin.sym} 620 0 0 0 {name=l17 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 120 0 0 {name=MN_pg L=0.15 W=15.5 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 150 0 0 {name=l18 lab=VSS}
C {devices/lab_pin.sym} 620 120 0 0 {name=l19 lab=VSS}
N 580 0 580 60 {lab=pre3}
N 580 60 580 120 {lab=pre3}
N 620 30 620 60 {lab=pgate}
N 620 60 620 90 {lab=pgate}
C {devices/lab_pin.sym} 620 60 0 0 {name=l20 lab=pgate}
T {36 against 12 balances the hvt stages on either side,
so the first pulse of a burst survives at tt} 540 -120 0 0 0.2 0.2 {}
N 580 120 580 300 {lab=pre3}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 600 300 0 0 {name=MP_ng L=0.15 W=27 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 620 270 0 0 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 620 300 0 0 {name=l22 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 420 0 0 {name=MN_ng L=0.15 W=9 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 450 0 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 620 420 0 0 {name=l24 lab=VSS}
N 580 300 580 360 {lab=pre3}
N 580 360 580 420 {lab=pre3}
N 620 330 620 360 {lab=ngate}
N 620 360 620 390 {lab=ngate}
C {devices/lab_pin.sym} 620 360 0 0 {name=l25 lab=ngate}
T {hvt 27 against 9, the same tilt as MP_pg} 540 200 0 0 0.2 0.2 {}
T {No STBY in the predriver. G is low in standby, so the pull-up
stays on and recharges the coupling capacitor after a late burst.} -60 300 0 0 0.2 0.2 {}
N 620 60 760 60 {lab=pgate}
N 760 60 860 60 {lab=pgate}
N 860 60 860 0 {lab=pgate}
N 860 0 880 0 {lab=pgate}
N 760 60 760 70 {lab=pgate}
C {devices/capa.sym} 760 100 0 0 {name=Cw_pg value=10f m=1}
C {devices/lab_pin.sym} 760 130 0 0 {name=l26 lab=VSS}
T {wire estimate along the pull-up fingers} 780 90 0 0 0.2 0.2 {}
N 620 360 760 360 {lab=ngate}
N 760 360 880 360 {lab=ngate}
C {devices/capa.sym} 760 390 0 0 {name=Cw_ng value=5f m=1}
C {devices/lab_pin.sym} 760 420 0 0 {name=l27 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MP_up L=0.15 W=114 nf=23 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l28 lab=VDD}
C {devices/lab_pin.sym} 920 0 0 0 {name=l29 lab=VDD}
T {26 ohm small-step at tt, 38 at ss_hot.
114 um keeps a burst near 40 pJ at tt} 940 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 360 0 0 {name=MN_dn L=0.15 W=46 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="0" ps="0" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 360 0 0 {name=l30 lab=VSS}
T {switched half of the stack} 940 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 480 0 0 {name=MN_en L=0.15 W=92 nf=19 mult=1 ad="0" pd="0" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 510 0 0 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 920 480 0 0 {name=l32 lab=VSS}
T {static, so it takes the larger share of the
22 ohm stack (tt) at no cost in gate charge} 940 510 0 0 0.2 0.2 {}
N 920 30 920 200 {lab=OUT}
N 920 200 920 330 {lab=OUT}
N 920 390 920 420 {lab=stack}
N 920 420 920 450 {lab=stack}
C {devices/lab_pin.sym} 920 420 0 0 {name=l33 lab=stack}
C {sky130_fd_pr/pfet_01v8.sym} 1160 0 0 0 {name=MP_keep L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 -30 0 0 {name=l34 lab=VDD}
C {devices/lab_pin.sym} 1140 0 0 0 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l36 lab=VDD}
T {weak keeper, 9.2 kohm at tt,
always on} 1200 -100 0 0 0.2 0.2 {}
N 1180 30 1180 200 {lab=OUT}
N 920 200 1180 200 {lab=OUT}
N 1180 200 1360 200 {lab=OUT}
N -300 660 580 660 {lab=STBY}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 600 600 0 0 {name=MP_sb L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 620 570 0 0 {name=l37 lab=VDD}
C {devices/lab_pin.sym} 620 600 0 0 {name=l38 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 720 0 0 {name=MN_sb L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 750 0 0 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 620 720 0 0 {name=l40 lab=VSS}
N 580 600 580 660 {lab=STBY}
N 580 660 580 720 {lab=STBY}
N 620 630 620 660 {lab=stbyb}
N 620 660 620 690 {lab=stbyb}
C {devices/lab_pin.sym} 620 660 0 0 {name=l41 lab=stbyb}
N 620 660 860 660 {lab=stbyb}
N 860 660 860 480 {lab=stbyb}
N 860 480 880 480 {lab=stbyb}
T {stack off in standby. MP_sb is hvt, and 2 um
enables the stack 1.5 ns after wake at ss_hot} 640 780 0 0 0.2 0.2 {}
