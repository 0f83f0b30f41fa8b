* taps_row: tap intervals at the nominal codes on the drawn row, with code_drv and the combiner as schematic
.param code=18

* SUPPLY AND INPUTS
Vdd VDD 0 {vdd}
Vp p_s 0 PULSE(0 {vdd} 0.5n 100p 100p 7.9n 40n)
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

* The row is the drawn cell; the code driver and the loads stay schematic.
.include $ROOT/build/netlists/code_drv.spice
.include $ROOT/build/netlists/xor2.spice
.include $ROOT/build/netlists/nand2.spice
.include $ROOT/build/netlists/nor2.spice
.include $ROOT/build/netlists/ring_buf.spice
.include $ROOT/spice/combiner.spice

Xdrv CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 RING STBY EN0 EN1 EN2 EN3 EN4 EN5 ENB0 ENB1 ENB2 ENB3 ENB4 ENB5 ENP0 ENP1 ENP2 ENP3 ENP4 ENP5 ENPB0 ENPB1 ENPB2 ENPB3 ENPB4 ENPB5 ENL0 ENL1 ENL2 ENL3 ENL4 ENL5 ENLB0 ENLB1 ENLB2 ENLB3 ENLB4 ENLB5 BP BPB BL BLB VDD 0 code_drv
Xline P T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 EN0 EN1 EN2 EN3 EN4 EN5 ENB0 ENB1 ENB2 ENB3 ENB4 ENB5 ENP0 ENP1 ENP2 ENP3 ENP4 ENP5 ENPB0 ENPB1 ENPB2 ENPB3 ENPB4 ENPB5 ENL0 ENL1 ENL2 ENL3 ENL4 ENL5 ENLB0 ENLB1 ENLB2 ENLB3 ENLB4 ENLB5 BP BPB BL BLB VDD 0 dl_row
Xcomb T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 Y VDD 0 combiner
Xring T16 RING RING_CLK VDD 0 ring_buf
Cclk RING_CLK 0 20f

.control
set code_ch1 = 18
set code_ch2 = 24
save v(vdd) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11) v(t12) v(t13) v(t14) v(t15) v(t16)
foreach code $code_ch1 $code_ch2
  alterparam code = $code
  reset
  tran 2p 16n
  let half = v(vdd)[0] / 2

* Both PRF edges, so every stage is timed in both directions. An
* interval takes the direction of the edge at its later tap, and odd taps
* rise after a rising PRF edge because every stage inverts.
  let rise = vector(32)
  let fall = vector(32)
  let nrise = 0
  let nfall = 0
  foreach edge 1 2
    meas tran tp when v(t0)=$&half cross=$edge
    let k = 1
    foreach tap t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16
      meas tran tn when v($tap)=$&half cross=$edge
      let interval = tn - tp
      let direction = k - 2 * floor(k / 2)
      if $edge = 2
        let direction = 1 - direction
      end
      if direction = 1
        let rise[nrise] = interval
        let nrise = nrise + 1
      else
        let fall[nfall] = interval
        let nfall = nfall + 1
      end
      let tp = tn
      let k = k + 1
    end
  end

  let mean_rise = 0
  let mean_fall = 0
  let k = 0
  while k < nrise
    let mean_rise = mean_rise + rise[k] / nrise
    let k = k + 1
  end
  let k = 0
  while k < nfall
    let mean_fall = mean_fall + fall[k] / nfall
    let k = k + 1
  end
  let worst = 0
  let k = 0
  while k < nrise
    let dev = 100 * abs(rise[k] - mean_rise) / mean_rise
    if dev > worst
      let worst = dev
    end
    let k = k + 1
  end
  let k = 0
  while k < nfall
    let dev = 100 * abs(fall[k] - mean_fall) / mean_fall
    if dev > worst
      let worst = dev
    end
    let k = k + 1
  end
  let rise_ps = mean_rise * 1e12
  let fall_ps = mean_fall * 1e12
  echo "# code $code"
  echo "td_rise_ps = $&rise_ps"
  echo "td_fall_ps = $&fall_ps"
  echo "mismatch_pct = $&worst"
end
.endc
.end
