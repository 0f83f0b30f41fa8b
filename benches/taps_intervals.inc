* Tighten reltol to 1e-5 at the 10 ps step, because at 1e-4 the rising Td
* reads up to 0.17% long against a 1 ps Sparse run.
.option klu reltol=1e-5

.control
set code_ch1 = 20
set code_ch2 = 26
let supply = @vdd[dc]
set supply = $&supply
save v(vdd) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11) v(t12) v(t13) v(t14) v(t15) v(t16)
foreach code $code_ch1 $code_ch2
  let bit = 0
  foreach source vc0 vc1 vc2 vc3 vc4 vc5
    let level = $supply * (floor($code / 2^bit) - 2 * floor($code / 2^(bit + 1)))
    alter $source dc = $&level
    let bit = bit + 1
  end

* The run ends 0.5 ns after T16's third crossing at ss_hot, the slowest
* case.
  tran 10p 13.5n
  let half = v(vdd)[0] / 2

* The second and third PRF edges, so every stage is timed in both
* directions. The first edge is skipped because it finds the idle legs'
* stack nodes at their leakage level, which only the first pulse after a
* long rest sees. An interval takes the direction of the edge at its later
* tap, and odd taps rise after a rising PRF edge because every stage
* inverts.
  let rise = vector(32)
  let fall = vector(32)
  let nrise = 0
  let nfall = 0
  foreach edge 2 3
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
