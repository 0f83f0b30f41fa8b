.subckt hazel_pulse PRF CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 RING STBY OUT RING_CLK VDD VSS

* RECEIVER
Xrx PRF STBY P PU VDD VSS prf_in

* DELAY LINE
Xline P RING STBY CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 VDD VSS delay_line

* COMBINER AND GATE
Xcomb T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 BURST VDD VSS combiner
Xgate P PU BURST STBY RING G VDD VSS gate_and

* DRIVER
Xdrv G STBY OUT VDD VSS pad_driver

* RING CLOCK
Xring T16 RING RING_CLK VDD VSS ring_buf

* WIRE ESTIMATES
* The tree's root sits beside gate_and, and the driver at the pad.
Cw_burst BURST VSS 5f
Cw_g G VSS 20f
Cw_pu PU VSS 10f

.ends
