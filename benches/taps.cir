* taps: tap intervals at codes 7 and 55, delay line loaded by the combiner
.param code=7

* SUPPLY AND INPUTS
Vdd VDD 0 {vdd}
Vp p_s 0 PULSE({vdd} 0 0.2n 100p 100p 9n 40n)
Rp p_s P 50
Vring ring_s 0 0
Rring ring_s RING 50
Vstby stby_s 0 0
Rstby stby_s STBY 50
Vc0 c0 0 {vdd*(code-2*floor(code/2))}
Vc1 c1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vc2 c2 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vc3 c3 0 {vdd*(floor(code/8)-2*floor(code/16))}
Vc4 c4 0 {vdd*(floor(code/16)-2*floor(code/32))}
Vc5 c5 0 {vdd*(floor(code/32)-2*floor(code/64))}
Rc0 c0 CODE0 50
Rc1 c1 CODE1 50
Rc2 c2 CODE2 50
Rc3 c3 CODE3 50
Rc4 c4 CODE4 50
Rc5 c5 CODE5 50

* DELAY LINE, COMBINER AND RING CLOCK
.include $ROOT/spice/hazel_pulse.spice
Xline P RING STBY CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 RET VDD 0 delay_line
Xcomb 0 T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 B1 B2 B3 B4 B5 B6 B7 B8 B9 B10 B11 B12 B13 B14 B15 B16 VDD 0 combiner
Xring RET RING RING_CLK VDD 0 ring_buf
Cclk RING_CLK 0 20f

* Tap intervals, shared with the other taps bench
.include $ROOT/benches/taps_intervals.inc
.end
