* rest: delay line with PRF held, every tap at a rail
.param code=32 prf=0

Vdd VDD 0 {vdd}
Vp ps 0 {vdd*prf}
Rp ps P 50
Vring rs 0 0
Rring rs RING 50
Vstby ss 0 0
Rstby ss STBY 50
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

.control
save v(vdd) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11) v(t12) v(t13) v(t14) v(t15) v(t16)
let supply = @vdd[dc]
set supply = $&supply
let worst = 0

* The sources are altered in place, because alterparam and reset parse the
* extracted row again for every case.
foreach level 0 1
  let prf_level = $level * $supply
  alter vp dc = $&prf_level
  foreach code 0 32 63
    let bit = 0
    foreach source vc0 vc1 vc2 vc3 vc4 vc5
      let code_level = $supply * (floor($code / 2^bit) - 2 * floor($code / 2^(bit + 1)))
      alter $source dc = $&code_level
      let bit = bit + 1
    end
    tran 100p 20n
    let rail = v(vdd)
    foreach tap t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16
      let dev = vecmax(100 * (0.5 - abs(v($tap) / rail - 0.5)))
      if dev > worst
        let worst = dev
      end
    end
  end
end
echo "rest_dev_pct = $&worst"
.endc
.end
