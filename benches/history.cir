* history: Td of the first PRF edge after the operating point against an edge after a full PRF cycle, delay line loaded by the combiner
.param code=0

* SUPPLY AND INPUTS
* P rises at 0.5 ns, stays high 2 ns and low 9 ns, and rises again at
* 11.7 ns, so the second rising sweep follows a full low phase. The falling
* sweep follows the first rising one through the line at least four stages
* behind it.
Vdd VDD 0 {vdd}
Vp p_s 0 PULSE(0 {vdd} 0.5n 100p 100p 2n 11.2n)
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

* reltol 1e-4 read the first edge 0.32% faster than the running one at
* ff_cold, code 0, where reltol 3e-5 reads 0.016%, so it stays at 3e-5.
.option klu reltol=3e-5

.control
save v(t1) v(t15)
let supply = @vdd[dc]
set supply = $&supply
let half = $supply / 2
let worst = 0
let missing = 0

* Each run ends at least 1 ns after T15's second rise at ss_hot, which comes
* near 18.4 ns at code 0 and 14.5 ns at code 32. The low phase is static
* once the falling sweep has left the line, so the step may grow there.
foreach code 0 32 63
  let bit = 0
  foreach source vc0 vc1 vc2 vc3 vc4 vc5
    let level = $supply * (floor($code / 2^bit) - 2 * floor($code / 2^(bit + 1)))
    alter $source dc = $&level
    let bit = bit + 1
  end
  if $code = 0
    tran 20p 20n 0 200p
  else
    tran 20p 15.5n 0 200p
  end

  * A failed meas keeps its last value, so every one starts from -1.
  let first1 = -1
  let first15 = -1
  let running1 = -1
  let running15 = -1
  meas tran first1 when v(t1)=$&half rise=1
  meas tran first15 when v(t15)=$&half rise=1
  meas tran running1 when v(t1)=$&half rise=2
  meas tran running15 when v(t15)=$&half rise=2
  echo "# code $code"
  if first1 < 0 | first15 < 0 | running1 < 0 | running15 < 0
    echo "# history: code $code has no rising crossing of T1 or T15 on an edge"
    let missing = missing + 1
  else
    let td_first = (first15 - first1) / 14 * 1e12
    let td_running = (running15 - running1) / 14 * 1e12
    let shift = 100 * (td_first - td_running) / td_running
    echo "td_first_ps = $&td_first"
    echo "td_running_ps = $&td_running"
    echo "shift_pct = $&shift"
    if abs(shift) > worst
      let worst = abs(shift)
    end
  end
end
if missing = 0
  echo "history_pct = $&worst"
end
.endc
.end
