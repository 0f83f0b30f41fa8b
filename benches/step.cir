* step: tap delay over codes @FIRST@ to @LAST@, delay line loaded by the combiner
.include "@HEADER@"
.include "@NETLIST@"
.param code=@FIRST@

* SUPPLY AND INPUTS
Vdd VDD 0 {vdd}
Vp p_s 0 PULSE(0 {vdd} 0.5n 100p 100p 20n 40n)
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
.include "@MACRO@"
Xline P RING STBY CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 RET VDD 0 delay_line
Xcomb 0 T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 B1 B2 B3 B4 B5 B6 B7 B8 B9 B10 B11 B12 B13 B14 B15 B16 VDD 0 combiner
Xring RET RING RING_CLK VDD 0 ring_buf
Cclk RING_CLK 0 20f

* KLU with reltol 3e-5 at a 20 ps step gave Td within 0.05% of a 1 ps
* Sparse run at codes 0, 1, 15, 16, 31 and 32 at ss_hot and ff_cold, and
* up to code 63 at tt. The default reltol read Td(63) 0.13% long at tt.
.option klu reltol=3e-5

.control
save v(vdd) v(t1) v(t15)
let supply = @vdd[dc]
set supply = $&supply

* The first code runs @FIRST_STOP@. Every later code stops 10% past the
* span to the previous code's T15 crossing, which still measures a step of
* twice the row's limit in the wrong direction. The code sources are altered
* in place, because alterparam and reset parse the extracted row again for
* every code.
let stop = @FIRST_STOP@
let c = @FIRST@
while c <= @LAST@
  let bit = 0
  foreach source vc0 vc1 vc2 vc3 vc4 vc5
    let level = $supply * (floor(c / 2^bit) - 2 * floor(c / 2^(bit + 1)))
    alter $source dc = $&level
    let bit = bit + 1
  end
  tran 20p $&stop
  let half = v(vdd)[0] / 2
  meas tran t1 when v(t1)=$&half cross=1
  meas tran t15 when v(t15)=$&half cross=1
  let td_ps = (t15 - t1) / 14 * 1e12
  echo "td $&c $&td_ps"
  let stop = 0.5n + 1.1 * (t15 - 0.5n)
  let c = c + 1
end
write @RAW@ v(t1) v(t15)
.endc
.end
