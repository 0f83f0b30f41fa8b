.subckt combiner EN T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 B1 B2 B3 B4 B5 B6 B7 B8 B9 B10 B11 B12 B13 B14 B15 B16 VDD VSS

* TAP BUFFERS
* T0's copy drives a dummy window gate so that T0 is loaded like every tap.
Xbuf0 T0 EN b0 VDD VSS tap_buf
Xbuf1 T1 EN B1 VDD VSS tap_buf
Xbuf2 T2 EN B2 VDD VSS tap_buf
Xbuf3 T3 EN B3 VDD VSS tap_buf
Xbuf4 T4 EN B4 VDD VSS tap_buf
Xbuf5 T5 EN B5 VDD VSS tap_buf
Xbuf6 T6 EN B6 VDD VSS tap_buf
Xbuf7 T7 EN B7 VDD VSS tap_buf
Xbuf8 T8 EN B8 VDD VSS tap_buf
Xbuf9 T9 EN B9 VDD VSS tap_buf
Xbuf10 T10 EN B10 VDD VSS tap_buf
Xbuf11 T11 EN B11 VDD VSS tap_buf
Xbuf12 T12 EN B12 VDD VSS tap_buf
Xbuf13 T13 EN B13 VDD VSS tap_buf
Xbuf14 T14 EN B14 VDD VSS tap_buf
Xbuf15 T15 EN B15 VDD VSS tap_buf
Xbuf16 T16 EN B16 VDD VSS tap_buf

* DUMMY WINDOW GATE
XMdummy VSS b0 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=110 nf=22 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0

* WIRE ESTIMATES
* Every B is routed to the pad at the length of the longest one. The pad sits
* beside the middle of the 530 um row, so that is about 300 um on met3 at
* 0.15 fF/um.
* EN runs the length of the row with a short stub to each buffer.
Cw_b0 b0 VSS 45f
Cw_b1 B1 VSS 45f
Cw_b2 B2 VSS 45f
Cw_b3 B3 VSS 45f
Cw_b4 B4 VSS 45f
Cw_b5 B5 VSS 45f
Cw_b6 B6 VSS 45f
Cw_b7 B7 VSS 45f
Cw_b8 B8 VSS 45f
Cw_b9 B9 VSS 45f
Cw_b10 B10 VSS 45f
Cw_b11 B11 VSS 45f
Cw_b12 B12 VSS 45f
Cw_b13 B13 VSS 45f
Cw_b14 B14 VSS 45f
Cw_b15 B15 VSS 45f
Cw_b16 B16 VSS 45f
Cw_en EN VSS 100f

.ends
