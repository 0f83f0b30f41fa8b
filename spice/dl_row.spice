.subckt dl_row P T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 RET EN0 EN1 EN2 EN3 EN4 EN5
+ ENB0 ENB1 ENB2 ENB3 ENB4 ENB5 ENP0 ENP1 ENP2 ENP3 ENP4 ENP5 ENPB0 ENPB1 ENPB2 ENPB3 ENPB4 ENPB5
+ ENL0 ENL1 ENL2 ENL3 ENL4 ENL5 ENLB0 ENLB1 ENLB2 ENLB3 ENLB4 ENLB5 BP BPB BL BLB ACT ACTB VDD VSS
XS0 P RET T0 ENP0 ENP1 ENP2 ENP3 ENP4 ENP5 ENPB0 ENPB1 ENPB2 ENPB3 ENPB4 ENPB5 ENL0 ENL1 ENL2 ENL3 ENL4 ENL5
+ ENLB0 ENLB1 ENLB2 ENLB3 ENLB4 ENLB5 BP BPB BL BLB VDD VSS dl_mux_stage
XCHAIN P T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 RET EN0 EN1 EN2 EN3 EN4 EN5
+ ENB0 ENB1 ENB2 ENB3 ENB4 ENB5 ACT ACTB VDD VSS dl_chain
.ends dl_row

.subckt dl_chain P T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 RET EN0 EN1 EN2 EN3 EN4 EN5 ENB0 ENB1 ENB2 ENB3 ENB4 ENB5 ACT ACTB VDD VSS
XD0 VSS VSS VDD ACT ACTB EN0 EN1 EN2 EN3 EN4 EN5 ENB0 ENB1 ENB2 ENB3 ENB4 ENB5 dummy_out0 VDD VSS dl_stage
XS1 T0 P P ACT ACTB EN0 EN1 EN2 EN3 EN4 EN5 ENB0 ENB1 ENB2 ENB3 ENB4 ENB5 T1 VDD VSS dl_stage
XS2 T1 T0 T0 ACT ACTB EN0 EN1 EN2 EN3 EN4 EN5 ENB0 ENB1 ENB2 ENB3 ENB4 ENB5 T2 VDD VSS dl_stage
XS3 T2 T1 T1 ACT ACTB EN0 EN1 EN2 EN3 EN4 EN5 ENB0 ENB1 ENB2 ENB3 ENB4 ENB5 T3 VDD VSS dl_stage
XS4 T3 T2 T2 ACT ACTB EN0 EN1 EN2 EN3 EN4 EN5 ENB0 ENB1 ENB2 ENB3 ENB4 ENB5 T4 VDD VSS dl_stage
XS5 T4 T3 T3 ACT ACTB EN0 EN1 EN2 EN3 EN4 EN5 ENB0 ENB1 ENB2 ENB3 ENB4 ENB5 T5 VDD VSS dl_stage
XS6 T5 T4 T4 ACT ACTB EN0 EN1 EN2 EN3 EN4 EN5 ENB0 ENB1 ENB2 ENB3 ENB4 ENB5 T6 VDD VSS dl_stage
XS7 T6 T5 T5 ACT ACTB EN0 EN1 EN2 EN3 EN4 EN5 ENB0 ENB1 ENB2 ENB3 ENB4 ENB5 T7 VDD VSS dl_stage
XS8 T7 T6 T6 ACT ACTB EN0 EN1 EN2 EN3 EN4 EN5 ENB0 ENB1 ENB2 ENB3 ENB4 ENB5 T8 VDD VSS dl_stage
XS9 T8 T7 T7 ACT ACTB EN0 EN1 EN2 EN3 EN4 EN5 ENB0 ENB1 ENB2 ENB3 ENB4 ENB5 T9 VDD VSS dl_stage
XS10 T9 T8 T8 ACT ACTB EN0 EN1 EN2 EN3 EN4 EN5 ENB0 ENB1 ENB2 ENB3 ENB4 ENB5 T10 VDD VSS dl_stage
XS11 T10 T9 T9 ACT ACTB EN0 EN1 EN2 EN3 EN4 EN5 ENB0 ENB1 ENB2 ENB3 ENB4 ENB5 T11 VDD VSS dl_stage
XS12 T11 T10 T10 ACT ACTB EN0 EN1 EN2 EN3 EN4 EN5 ENB0 ENB1 ENB2 ENB3 ENB4 ENB5 T12 VDD VSS dl_stage
XS13 T12 T11 T11 ACT ACTB EN0 EN1 EN2 EN3 EN4 EN5 ENB0 ENB1 ENB2 ENB3 ENB4 ENB5 T13 VDD VSS dl_stage
XS14 T13 T12 T12 ACT ACTB EN0 EN1 EN2 EN3 EN4 EN5 ENB0 ENB1 ENB2 ENB3 ENB4 ENB5 T14 VDD VSS dl_stage
XS15 T14 T13 T13 ACT ACTB EN0 EN1 EN2 EN3 EN4 EN5 ENB0 ENB1 ENB2 ENB3 ENB4 ENB5 T15 VDD VSS dl_stage
XS16 T15 T14 T14 ACT ACTB EN0 EN1 EN2 EN3 EN4 EN5 ENB0 ENB1 ENB2 ENB3 ENB4 ENB5 T16 VDD VSS dl_stage
* S17 and S18 close the loop after T16, so T16 is loaded like every other tap.
* Each stage's holders take the tap two stages back, S1's take P and the
* dummy has none. In ring mode P is held, so one side of S1's holders stays
* on and its idle legs add a little drive on one edge of the loop.
XS17 T16 T15 T15 ACT ACTB EN0 EN1 EN2 EN3 EN4 EN5 ENB0 ENB1 ENB2 ENB3 ENB4 ENB5 T17 VDD VSS dl_stage
XS18 T17 T16 T16 ACT ACTB EN0 EN1 EN2 EN3 EN4 EN5 ENB0 ENB1 ENB2 ENB3 ENB4 ENB5 RET VDD VSS dl_stage
.ends dl_chain
