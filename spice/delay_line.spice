.subckt delay_line P RING STBY CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 VDD VSS

* CODE DRIVER
Xdrv CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 RING STBY EN0 EN1 EN2 EN3 EN4 EN5 ENB0 ENB1 ENB2 ENB3 ENB4 ENB5 ENP0 ENP1 ENP2 ENP3 ENP4 ENP5 ENPB0 ENPB1 ENPB2 ENPB3 ENPB4 ENPB5 ENL0 ENL1 ENL2 ENL3 ENL4 ENL5 ENLB0 ENLB1 ENLB2 ENLB3 ENLB4 ENLB5 BP BPB BL BLB VDD VSS code_drv

* MUX STAGE
XS0 P T16 T0 ENP0 ENP1 ENP2 ENP3 ENP4 ENP5 ENPB0 ENPB1 ENPB2 ENPB3 ENPB4 ENPB5 ENL0 ENL1 ENL2 ENL3 ENL4 ENL5 ENLB0 ENLB1 ENLB2 ENLB3 ENLB4 ENLB5 BP BPB BL BLB VDD VSS dl_mux_stage

* STAGES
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

* WIRE ESTIMATES
* Every tap runs the same length to its xor2 input or, for T16, to ring_buf.
Cw_T0 T0 VSS 5f
Cw_T1 T1 VSS 5f
Cw_T2 T2 VSS 5f
Cw_T3 T3 VSS 5f
Cw_T4 T4 VSS 5f
Cw_T5 T5 VSS 5f
Cw_T6 T6 VSS 5f
Cw_T7 T7 VSS 5f
Cw_T8 T8 VSS 5f
Cw_T9 T9 VSS 5f
Cw_T10 T10 VSS 5f
Cw_T11 T11 VSS 5f
Cw_T12 T12 VSS 5f
Cw_T13 T13 VSS 5f
Cw_T14 T14 VSS 5f
Cw_T15 T15 VSS 5f
Cw_T16 T16 VSS 5f
* Code lines run along the 17-stage row, about 180 um each.
Cw_EN0 EN0 VSS 25f
Cw_EN1 EN1 VSS 25f
Cw_EN2 EN2 VSS 25f
Cw_EN3 EN3 VSS 25f
Cw_EN4 EN4 VSS 25f
Cw_EN5 EN5 VSS 25f
Cw_ENB0 ENB0 VSS 25f
Cw_ENB1 ENB1 VSS 25f
Cw_ENB2 ENB2 VSS 25f
Cw_ENB3 ENB3 VSS 25f
Cw_ENB4 ENB4 VSS 25f
Cw_ENB5 ENB5 VSS 25f
.ends
