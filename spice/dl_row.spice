.subckt dl_row P T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 RET EN0 EN1 EN2 EN3 EN4 EN5
+ ENB0 ENB1 ENB2 ENB3 ENB4 ENB5 ENP0 ENP1 ENP2 ENP3 ENP4 ENP5 ENPB0 ENPB1 ENPB2 ENPB3 ENPB4 ENPB5
+ ENL0 ENL1 ENL2 ENL3 ENL4 ENL5 ENLB0 ENLB1 ENLB2 ENLB3 ENLB4 ENLB5 BP BPB BL BLB VDD VSS
XS0 P RET T0 ENP0 ENP1 ENP2 ENP3 ENP4 ENP5 ENPB0 ENPB1 ENPB2 ENPB3 ENPB4 ENPB5 ENL0 ENL1 ENL2 ENL3 ENL4 ENL5
+ ENLB0 ENLB1 ENLB2 ENLB3 ENLB4 ENLB5 BP BPB BL BLB VDD VSS dl_mux_stage
XCHAIN T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 RET EN0 EN1 EN2 EN3 EN4 EN5
+ ENB0 ENB1 ENB2 ENB3 ENB4 ENB5 VDD VSS dl_chain
.ends dl_row

.subckt dl_chain T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 RET EN0 EN1 EN2 EN3 EN4 EN5 ENB0 ENB1 ENB2 ENB3 ENB4 ENB5 VDD VSS
XD0 VSS dummy_out0 EN0 EN1 EN2 EN3 EN4 EN5 ENB0 ENB1 ENB2 ENB3 ENB4 ENB5 VDD VSS dl_stage
XS1 T0 T1 EN0 EN1 EN2 EN3 EN4 EN5 ENB0 ENB1 ENB2 ENB3 ENB4 ENB5 VDD VSS dl_stage
XS2 T1 T2 EN0 EN1 EN2 EN3 EN4 EN5 ENB0 ENB1 ENB2 ENB3 ENB4 ENB5 VDD VSS dl_stage
XS3 T2 T3 EN0 EN1 EN2 EN3 EN4 EN5 ENB0 ENB1 ENB2 ENB3 ENB4 ENB5 VDD VSS dl_stage
XS4 T3 T4 EN0 EN1 EN2 EN3 EN4 EN5 ENB0 ENB1 ENB2 ENB3 ENB4 ENB5 VDD VSS dl_stage
XS5 T4 T5 EN0 EN1 EN2 EN3 EN4 EN5 ENB0 ENB1 ENB2 ENB3 ENB4 ENB5 VDD VSS dl_stage
XS6 T5 T6 EN0 EN1 EN2 EN3 EN4 EN5 ENB0 ENB1 ENB2 ENB3 ENB4 ENB5 VDD VSS dl_stage
XS7 T6 T7 EN0 EN1 EN2 EN3 EN4 EN5 ENB0 ENB1 ENB2 ENB3 ENB4 ENB5 VDD VSS dl_stage
XS8 T7 T8 EN0 EN1 EN2 EN3 EN4 EN5 ENB0 ENB1 ENB2 ENB3 ENB4 ENB5 VDD VSS dl_stage
XS9 T8 T9 EN0 EN1 EN2 EN3 EN4 EN5 ENB0 ENB1 ENB2 ENB3 ENB4 ENB5 VDD VSS dl_stage
XS10 T9 T10 EN0 EN1 EN2 EN3 EN4 EN5 ENB0 ENB1 ENB2 ENB3 ENB4 ENB5 VDD VSS dl_stage
XS11 T10 T11 EN0 EN1 EN2 EN3 EN4 EN5 ENB0 ENB1 ENB2 ENB3 ENB4 ENB5 VDD VSS dl_stage
XS12 T11 T12 EN0 EN1 EN2 EN3 EN4 EN5 ENB0 ENB1 ENB2 ENB3 ENB4 ENB5 VDD VSS dl_stage
XS13 T12 T13 EN0 EN1 EN2 EN3 EN4 EN5 ENB0 ENB1 ENB2 ENB3 ENB4 ENB5 VDD VSS dl_stage
XS14 T13 T14 EN0 EN1 EN2 EN3 EN4 EN5 ENB0 ENB1 ENB2 ENB3 ENB4 ENB5 VDD VSS dl_stage
XS15 T14 T15 EN0 EN1 EN2 EN3 EN4 EN5 ENB0 ENB1 ENB2 ENB3 ENB4 ENB5 VDD VSS dl_stage
XS16 T15 T16 EN0 EN1 EN2 EN3 EN4 EN5 ENB0 ENB1 ENB2 ENB3 ENB4 ENB5 VDD VSS dl_stage
* S17 and S18 close the loop after T16, so T16 is loaded like every other tap
XS17 T16 T17 EN0 EN1 EN2 EN3 EN4 EN5 ENB0 ENB1 ENB2 ENB3 ENB4 ENB5 VDD VSS dl_stage
XS18 T17 RET EN0 EN1 EN2 EN3 EN4 EN5 ENB0 ENB1 ENB2 ENB3 ENB4 ENB5 VDD VSS dl_stage
.ends dl_chain
