v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=P}
C {devices/ipin.sym} -400 60 0 0 {name=p2 lab=PU}
C {devices/ipin.sym} -400 120 0 0 {name=p3 lab=BURST}
C {devices/ipin.sym} -400 180 0 0 {name=p4 lab=STBY}
C {devices/ipin.sym} -400 240 0 0 {name=p5 lab=RING}
C {devices/opin.sym} -400 300 0 0 {name=p6 lab=G}
C {devices/iopin.sym} -400 360 0 0 {name=p7 lab=VDD}
C {devices/iopin.sym} -400 420 0 0 {name=p8 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 0 0 0 {name=MP_c0 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="0" ps="0" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l9 lab=c_p0}
C {devices/lab_pin.sym} 20 30 0 0 {name=l10 lab=clrb}
C {devices/lab_pin.sym} -20 0 0 0 {name=l11 lab=STBY}
C {devices/lab_pin.sym} 20 0 0 0 {name=l12 lab=VDD}
T {arm latch clear} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 300 0 0 0 {name=MP_c1 L=0.15 W=2 nf=1 mult=1 ad="0" pd="0" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 320 30 0 0 {name=l14 lab=c_p0}
C {devices/lab_pin.sym} 280 0 0 0 {name=l15 lab=RING}
C {devices/lab_pin.sym} 320 0 0 0 {name=l16 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MN_c0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l17 lab=clrb}
C {devices/lab_pin.sym} 620 30 0 0 {name=l18 lab=VSS}
C {devices/lab_pin.sym} 580 0 0 0 {name=l19 lab=STBY}
C {devices/lab_pin.sym} 620 0 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MN_c1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l21 lab=clrb}
C {devices/lab_pin.sym} 920 30 0 0 {name=l22 lab=VSS}
C {devices/lab_pin.sym} 880 0 0 0 {name=l23 lab=RING}
C {devices/lab_pin.sym} 920 0 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1200 0 0 0 {name=MP_clr L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l26 lab=clr}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l27 lab=clrb}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l28 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=MN_clr L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l29 lab=clr}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l30 lab=VSS}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l31 lab=clrb}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 200 0 0 {name=MP_set0 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="0" ps="0" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l33 lab=set_p0}
C {devices/lab_pin.sym} 20 230 0 0 {name=l34 lab=set}
C {devices/lab_pin.sym} -20 200 0 0 {name=l35 lab=PU}
C {devices/lab_pin.sym} 20 200 0 0 {name=l36 lab=VDD}
T {set only in a PRF low phase} 40 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 300 200 0 0 {name=MP_set1 L=0.15 W=2 nf=1 mult=1 ad="0" pd="0" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 320 170 0 0 {name=l37 lab=VDD}
C {devices/lab_pin.sym} 320 230 0 0 {name=l38 lab=set_p0}
C {devices/lab_pin.sym} 280 200 0 0 {name=l39 lab=clr}
C {devices/lab_pin.sym} 320 200 0 0 {name=l40 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=MN_set0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 170 0 0 {name=l41 lab=set}
C {devices/lab_pin.sym} 620 230 0 0 {name=l42 lab=VSS}
C {devices/lab_pin.sym} 580 200 0 0 {name=l43 lab=PU}
C {devices/lab_pin.sym} 620 200 0 0 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 200 0 0 {name=MN_set1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 170 0 0 {name=l45 lab=set}
C {devices/lab_pin.sym} 920 230 0 0 {name=l46 lab=VSS}
C {devices/lab_pin.sym} 880 200 0 0 {name=l47 lab=clr}
C {devices/lab_pin.sym} 920 200 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1200 200 0 0 {name=MP_q0 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="0" ps="0" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l49 lab=q_p0}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l50 lab=arm}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l51 lab=clr}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l52 lab=VDD}
T {NOR latch: clear wins at once, asynchronously} 1240 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1500 200 0 0 {name=MP_q1 L=0.15 W=2 nf=1 mult=1 ad="0" pd="0" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 170 0 0 {name=l53 lab=VDD}
C {devices/lab_pin.sym} 1520 230 0 0 {name=l54 lab=q_p0}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l55 lab=armb}
C {devices/lab_pin.sym} 1520 200 0 0 {name=l56 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MN_q0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 0 {name=l57 lab=arm}
C {devices/lab_pin.sym} 20 430 0 0 {name=l58 lab=VSS}
C {devices/lab_pin.sym} -20 400 0 0 {name=l59 lab=clr}
C {devices/lab_pin.sym} 20 400 0 0 {name=l60 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 400 0 0 {name=MN_q1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 370 0 0 {name=l61 lab=arm}
C {devices/lab_pin.sym} 320 430 0 0 {name=l62 lab=VSS}
C {devices/lab_pin.sym} 280 400 0 0 {name=l63 lab=armb}
C {devices/lab_pin.sym} 320 400 0 0 {name=l64 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 600 400 0 0 {name=MP_qb0 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="0" ps="0" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 620 370 0 0 {name=l65 lab=qb_p0}
C {devices/lab_pin.sym} 620 430 0 0 {name=l66 lab=armb}
C {devices/lab_pin.sym} 580 400 0 0 {name=l67 lab=set}
C {devices/lab_pin.sym} 620 400 0 0 {name=l68 lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 900 400 0 0 {name=MP_qb1 L=0.15 W=2 nf=1 mult=1 ad="0" pd="0" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 920 370 0 0 {name=l69 lab=VDD}
C {devices/lab_pin.sym} 920 430 0 0 {name=l70 lab=qb_p0}
C {devices/lab_pin.sym} 880 400 0 0 {name=l71 lab=arm}
C {devices/lab_pin.sym} 920 400 0 0 {name=l72 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=MN_qb0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 370 0 0 {name=l73 lab=armb}
C {devices/lab_pin.sym} 1220 430 0 0 {name=l74 lab=VSS}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l75 lab=set}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l76 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 400 0 0 {name=MN_qb1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 370 0 0 {name=l77 lab=armb}
C {devices/lab_pin.sym} 1520 430 0 0 {name=l78 lab=VSS}
C {devices/lab_pin.sym} 1480 400 0 0 {name=l79 lab=arm}
C {devices/lab_pin.sym} 1520 400 0 0 {name=l80 lab=VSS}
T {ENABLE} 40 500 0 0 0.2 0.2 {}
T {P and arm, static through a burst, so no stack on the burst path waits for them} 40 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 600 0 0 {name=MP_e0 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l201 lab=VDD}
C {devices/lab_pin.sym} -20 600 0 0 {name=l202 lab=P}
C {devices/lab_pin.sym} 20 630 0 0 {name=l203 lab=enb}
C {devices/lab_pin.sym} 20 600 0 0 {name=l204 lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 300 600 0 0 {name=MP_e1 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 320 570 0 0 {name=l205 lab=VDD}
C {devices/lab_pin.sym} 280 600 0 0 {name=l206 lab=arm}
C {devices/lab_pin.sym} 320 630 0 0 {name=l207 lab=enb}
C {devices/lab_pin.sym} 320 600 0 0 {name=l208 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=MN_e0 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="0" ps="0" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 570 0 0 {name=l209 lab=enb}
C {devices/lab_pin.sym} 580 600 0 0 {name=l210 lab=P}
C {devices/lab_pin.sym} 620 630 0 0 {name=l211 lab=e_n0}
C {devices/lab_pin.sym} 620 600 0 0 {name=l212 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 600 0 0 {name=MN_e1 L=0.15 W=1.0 nf=1 mult=1 ad="0" pd="0" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 570 0 0 {name=l213 lab=e_n0}
C {devices/lab_pin.sym} 880 600 0 0 {name=l214 lab=arm}
C {devices/lab_pin.sym} 920 630 0 0 {name=l215 lab=VSS}
C {devices/lab_pin.sym} 920 600 0 0 {name=l216 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1200 600 0 0 {name=MP_en L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l217 lab=VDD}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l218 lab=enb}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l219 lab=en}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l220 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1500 600 0 0 {name=MN_en L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 570 0 0 {name=l221 lab=en}
C {devices/lab_pin.sym} 1480 600 0 0 {name=l222 lab=enb}
C {devices/lab_pin.sym} 1520 630 0 0 {name=l223 lab=VSS}
C {devices/lab_pin.sym} 1520 600 0 0 {name=l224 lab=VSS}
T {GATE} 40 700 0 0 0.2 0.2 {}
T {BURST nearest the output. 5.0 against the 3.0 stack keeps the first pulse of a burst as wide as the others at G at tt.
A NAND3 with P and arm in its stack lost about 40 ps of the first pulse there} 40 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=MP_g0 L=0.15 W=5.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 0 {name=l225 lab=VDD}
C {devices/lab_pin.sym} -20 800 0 0 {name=l226 lab=BURST}
C {devices/lab_pin.sym} 20 830 0 0 {name=l227 lab=gb}
C {devices/lab_pin.sym} 20 800 0 0 {name=l228 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 800 0 0 {name=MP_g1 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 770 0 0 {name=l229 lab=VDD}
C {devices/lab_pin.sym} 280 800 0 0 {name=l230 lab=en}
C {devices/lab_pin.sym} 320 830 0 0 {name=l231 lab=gb}
C {devices/lab_pin.sym} 320 800 0 0 {name=l232 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 800 0 0 {name=MN_g0 L=0.15 W=3.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="0" ps="0" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 770 0 0 {name=l233 lab=gb}
C {devices/lab_pin.sym} 580 800 0 0 {name=l234 lab=BURST}
C {devices/lab_pin.sym} 620 830 0 0 {name=l235 lab=g_n0}
C {devices/lab_pin.sym} 620 800 0 0 {name=l236 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 800 0 0 {name=MN_g1 L=0.15 W=3.0 nf=1 mult=1 ad="0" pd="0" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 770 0 0 {name=l237 lab=g_n0}
C {devices/lab_pin.sym} 880 800 0 0 {name=l238 lab=en}
C {devices/lab_pin.sym} 920 830 0 0 {name=l239 lab=VSS}
C {devices/lab_pin.sym} 920 800 0 0 {name=l240 lab=VSS}
T {OUTPUT} 40 900 0 0 0.2 0.2 {}
T {hvt 10.3/2.5 into the predriver's 7.5/2.5 and 20 fF of wire. G is low in standby, so this
PMOS is off there. The latch and enable PMOS are hvt for the same reason} 40 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 1000 0 0 {name=MP_out L=0.15 W=10.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 0 {name=l241 lab=VDD}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l242 lab=gb}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l243 lab=G}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l244 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 1000 0 0 {name=MN_out L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 970 0 0 {name=l245 lab=G}
C {devices/lab_pin.sym} 280 1000 0 0 {name=l246 lab=gb}
C {devices/lab_pin.sym} 320 1030 0 0 {name=l247 lab=VSS}
C {devices/lab_pin.sym} 320 1000 0 0 {name=l248 lab=VSS}
