* step: tap delay over codes @CODES@ on running edges, delay line loaded by the combiner
.include "@HEADER@"
.include "@NETLIST@"

* SUPPLY AND INPUTS
* Each code has its own slot: the code sources move at the slot's start,
* P rises after the code has settled and falls again, and the next slot
* starts once T15 has risen, so one operating point serves every code.
Vdd VDD 0 {vdd}
Vp p_s 0 PWL(@PRF@)
Rp p_s P 50
Vring ring_s 0 0
Rring ring_s RING 50
Vstby stby_s 0 0
Rstby stby_s STBY 50
Vc0 c0 0 PWL(@CODE0@)
Vc1 c1 0 PWL(@CODE1@)
Vc2 c2 0 PWL(@CODE2@)
Vc3 c3 0 PWL(@CODE3@)
Vc4 c4 0 PWL(@CODE4@)
Vc5 c5 0 PWL(@CODE5@)
Rc0 c0 CODE0 50
Rc1 c1 CODE1 50
Rc2 c2 CODE2 50
Rc3 c3 CODE3 50
Rc4 c4 CODE4 50
Rc5 c5 CODE5 50

* DELAY LINE, COMBINER AND RING CLOCK
.include "@MACRO@"
Xline P RING STBY CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 RET VDD 0 delay_line
Xcomb 0 T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 B1 B2 B3 B4 B5 B6 B7 B8 B9 B10 B11 B12 B13 B14 B15 B16 VDD 0 combiner
Xring RET RING RING_CLK VDD 0 ring_buf
Cclk RING_CLK 0 20f

* KLU with reltol 1e-4, the default trtol and device bypass. On this
* schedule at tt a 1 ps Sparse run of codes 0 and 1 (ref01) gave a step of
* 4.6840%, and three repeats of the pair (tr7) read 4.6791 to 4.6815%. With
* trtol 14 four repeats (n_1e4) spread from 4.6705 to 4.7425%, because Td(0)
* moved with the time steps, for 20% fewer iterations. The whole bench at
* tt then read 4.6795%. Static stretches may take 200 ps steps.
.option klu reltol=1e-4 bypass=1

.control
save v(t1) v(t15)
tran 20p @STOP@ 0 200p
write @RAW@ v(t1) v(t15)
.endc
.end
