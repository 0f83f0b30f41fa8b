.subckt hazel_pulse PRF CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 RING STBY OUT RING_CLK VDD VSS
Xcore PRF CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 RING STBY OUT RING_CLK VDD VDD VDD VDD VSS hazel_pulse_blocks
.ends

* One supply pin per block group, so that a bench can split the supply
* current: line (delay_line), comb (combiner and gate_and), drv
* (pad_driver), rest (prf_in and ring_buf). The macro ties them together.
.subckt hazel_pulse_blocks PRF CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 RING STBY OUT RING_CLK VDD_REST VDD_LINE VDD_COMB VDD_DRV VSS

* RECEIVER
Xrx PRF STBY P PU VDD_REST VSS prf_in

* DELAY LINE
Xline P RING STBY CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 RET VDD_LINE VSS delay_line

* GATE AND COMBINER
Xgate PU STBY RING EN VDD_COMB VSS gate_and
Xcomb EN T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 B1 B2 B3 B4 B5 B6 B7 B8 B9 B10 B11 B12 B13 B14 B15 B16 VDD_COMB VSS combiner

* DRIVER
Xdrv B1 B2 B3 B4 B5 B6 B7 B8 B9 B10 B11 B12 B13 B14 B15 B16 OUT VDD_DRV VSS pad_driver

* RING CLOCK
Xring RET RING RING_CLK VDD_REST VSS ring_buf

* WIRE ESTIMATES
Cw_pu PU VSS 10f

.ends

* The drawn row and its schematic code driver. RET is the loop's return at
* S0, where ring_buf also sits.
.subckt delay_line P RING STBY CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 RET VDD VSS
Xdrv CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 RING STBY EN0 EN1 EN2 EN3 EN4 EN5 ENB0 ENB1 ENB2 ENB3 ENB4 ENB5
+ ENP0 ENP1 ENP2 ENP3 ENP4 ENP5 ENPB0 ENPB1 ENPB2 ENPB3 ENPB4 ENPB5 ENL0 ENL1 ENL2 ENL3 ENL4 ENL5
+ ENLB0 ENLB1 ENLB2 ENLB3 ENLB4 ENLB5 BP BPB BL BLB ACT ACTB VDD VSS code_drv
Xrow P T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 RET EN0 EN1 EN2 EN3 EN4 EN5
+ ENB0 ENB1 ENB2 ENB3 ENB4 ENB5 ENP0 ENP1 ENP2 ENP3 ENP4 ENP5 ENPB0 ENPB1 ENPB2 ENPB3 ENPB4 ENPB5
+ ENL0 ENL1 ENL2 ENL3 ENL4 ENL5 ENLB0 ENLB1 ENLB2 ENLB3 ENLB4 ENLB5 BP BPB BL BLB ACT ACTB VDD VSS dl_row
.ends
