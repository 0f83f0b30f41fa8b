.subckt combiner T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 Y VDD VSS

* LEVEL 1, TAP PAIRS
* Each pair's XOR idles high and drops for the interval between its two taps.
Xl1_0 T0 T1 s1_0 VDD VSS xor2
Xl1_1 T2 T3 s1_1 VDD VSS xor2
Xl1_2 T4 T5 s1_2 VDD VSS xor2
Xl1_3 T6 T7 s1_3 VDD VSS xor2
Xl1_4 T8 T9 s1_4 VDD VSS xor2
Xl1_5 T10 T11 s1_5 VDD VSS xor2
Xl1_6 T12 T13 s1_6 VDD VSS xor2
Xl1_7 T14 T15 s1_7 VDD VSS xor2

* LEVELS 2 TO 4
* The eight low pulses never overlap, so their XOR is their OR, which
* NAND2, NOR2 and NAND2 form without complements.
Xl2_0 s1_0 s1_1 s2_0 VDD VSS nand2
Xl2_1 s1_2 s1_3 s2_1 VDD VSS nand2
Xl2_2 s1_4 s1_5 s2_2 VDD VSS nand2
Xl2_3 s1_6 s1_7 s2_3 VDD VSS nand2
Xl3_0 s2_0 s2_1 s3_0 VDD VSS nor2
Xl3_1 s2_2 s2_3 s3_1 VDD VSS nor2
Xl4_0 s3_0 s3_1 Y VDD VSS nand2

* WIRE ESTIMATES
* The tree is placed along the tap row, so a net spans more of the row at every level.
Cw1_0 s1_0 VSS 2f
Cw1_1 s1_1 VSS 2f
Cw1_2 s1_2 VSS 2f
Cw1_3 s1_3 VSS 2f
Cw1_4 s1_4 VSS 2f
Cw1_5 s1_5 VSS 2f
Cw1_6 s1_6 VSS 2f
Cw1_7 s1_7 VSS 2f
Cw2_0 s2_0 VSS 3f
Cw2_1 s2_1 VSS 3f
Cw2_2 s2_2 VSS 3f
Cw2_3 s2_3 VSS 3f
Cw3_0 s3_0 VSS 5f
Cw3_1 s3_1 VSS 5f

.ends
