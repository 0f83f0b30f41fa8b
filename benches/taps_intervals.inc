* KLU at reltol 1e-4 with a 200 ps largest step read 1.08 and 2.45% at
* codes 7 and 55 at tt, against 1.53 and 2.37% in a 1 ps Sparse run at
* reltol 1e-5, so the printed worst is 0.07 points high. A 20 ps step read
* 1.16 and 2.44% in 15% more CPU, and the default reltol 1.13 and 3.38%.
.option klu reltol=1e-4

.control
let supply = @vdd[dc]
set supply = $&supply
let half = $supply / 2
let low = 0.1 * $supply
save v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11) v(t12) v(t13) v(t14) v(t15) v(t16)

* Codes 7 and 55 bound the nominal codes of every corner.
foreach code 7 55
  let bit = 0
  foreach source vc0 vc1 vc2 vc3 vc4 vc5
    let level = $supply * (floor($code / 2^bit) - 2 * floor($code / 2^(bit + 1)))
    alter $source dc = $&level
    let bit = bit + 1
  end

* PRF is high in the operating point, falls at 0.2 ns and rises after 9 ns
* low, as in the pulse bench. The run stops once T16 has fallen after that
* rise, so it ends soon after the last crossing at any code and corner. The
* 30 ns bound is reached only by a dead line.
  delete all
  stop when time gt 9.5n
  tran 20p 30n 0 200p
  delete all
  stop when v(t16) lt $&low
  resume
  delete all

* The falling PRF edge and the rising one after it, so every stage is timed
* in both directions, each from the state it has in operation. An interval
* takes the direction of the edge at its later tap, and odd taps rise after
* a rising PRF edge because every stage inverts. Each time is cleared before
* its meas, because a failed meas keeps the previous value.
  let rise = vector(16)
  let fall = vector(16)
  let rise_tap = vector(16)
  let fall_tap = vector(16)
  let nrise = 0
  let nfall = 0
  foreach edge 1 2
    let tp = -1
    meas tran tp when v(t0)=$&half cross=$edge
    if tp < 0
      echo "error: code $code: T0 has no crossing for PRF edge $edge"
      quit 1
    end
    let k = 1
    foreach tap t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16
      let tn = -1
      meas tran tn when v($tap)=$&half cross=$edge
      if tn < 0
        echo "error: code $code: $tap has no crossing for PRF edge $edge"
        quit 1
      end
      let interval = tn - tp
      let direction = k - 2 * floor(k / 2)
      if $edge = 1
        let direction = 1 - direction
      end
      if direction = 1
        let rise[nrise] = interval
        let rise_tap[nrise] = k
        let nrise = nrise + 1
      else
        let fall[nfall] = interval
        let fall_tap[nfall] = k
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
  let worst_tap = 0
  let worst_rise = 0
  let k = 0
  while k < nrise
    let dev = 100 * abs(rise[k] - mean_rise) / mean_rise
    if dev > worst
      let worst = dev
      let worst_tap = rise_tap[k]
      let worst_rise = 1
    end
    let k = k + 1
  end
  let k = 0
  while k < nfall
    let dev = 100 * abs(fall[k] - mean_fall) / mean_fall
    if dev > worst
      let worst = dev
      let worst_tap = fall_tap[k]
      let worst_rise = 0
    end
    let k = k + 1
  end
  let rise_ps = mean_rise * 1e12
  let fall_ps = mean_fall * 1e12
  let worst_from = worst_tap - 1
  echo "# code $code, worst interval T$&worst_from to T$&worst_tap, rising $&worst_rise"
  echo "td_rise_ps = $&rise_ps"
  echo "td_fall_ps = $&fall_ps"
  echo "mismatch_pct = $&worst"
end
.endc
