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
Xline P RING STBY CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 VDD_LINE VSS delay_line

* COMBINER AND GATE
Xcomb T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 BURST VDD_COMB VSS combiner
Xgate P PU BURST STBY RING G VDD_COMB VSS gate_and

* DRIVER
Xdrv G STBY OUT VDD_DRV VSS pad_driver

* RING CLOCK
Xring T16 RING RING_CLK VDD_REST VSS ring_buf

* WIRE ESTIMATES
* The tree's root sits beside gate_and, and the driver at the pad.
Cw_burst BURST VSS 5f
Cw_g G VSS 20f
Cw_pu PU VSS 10f

.ends
