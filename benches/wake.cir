* wake: leaving standby and ring mode, first pulse against a settled one
.param code=20
.param prf0=0 tp1=1e-9 tp2=10e-9 tp3=21e-9 tp4=30e-9
.param stby0=0 ts1=1 ts2=2
.param tr1=1

.include $ROOT/spice/hazel_pulse.spice

* SUPPLY AND INPUTS
Vdd VDD 0 {vdd}
Vprf prf_s 0 PWL(0 {vdd*prf0} {tp1} {vdd*prf0} {tp1+100p} {vdd*(1-prf0)} {tp2} {vdd*(1-prf0)} {tp2+100p} {vdd*prf0}
+ {tp3} {vdd*prf0} {tp3+100p} {vdd*(1-prf0)} {tp4} {vdd*(1-prf0)} {tp4+100p} {vdd*prf0})
Rprf prf_s PRF 50
Vstby stby_s 0 PWL(0 {vdd*stby0} {ts1} {vdd*stby0} {ts1+100p} {vdd*(1-stby0)} {ts2} {vdd*(1-stby0)} {ts2+100p} {vdd*stby0})
Rstby stby_s STBY 50
Vring ring_s 0 PWL(0 0 {tr1} 0 {tr1+100p} {vdd})
Rring ring_s RING 50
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

Xdut PRF CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 RING STBY OUT RING_CLK VDD 0 hazel_pulse

* LOAD
Cpad OUT 0 0.5p
Ccouple OUT LOAD 10p
Rant LOAD 0 50
Cclk RING_CLK 0 20f

* Gear integration: with the default trapezoidal rule the 30 ns wake at
* ss_hot stopped with "timestep too small" at the STBY edge.
.option method=gear

.control
set code_ch1 = 20
alterparam code = $code_ch1
save v(vdd) v(out) v(load) v(xdut.xcore.g)
let worst = 0
let tend = 0
let wake = 0
let stop = 0
let dev = 0
let short = 0

* SETTLED PULSE
* Pulse mode from the start, PRF rising at 1 ns, at a fixed 1 ps step.
reset
tran 1p 8n 0 1p
write wake_settled.raw v(load) v(xdut.xcore.g)
let half = v(vdd)[0] / 2
meas tran last_fall when v(xdut.xcore.g)=$&half fall=8
let tend = last_fall

* STANDBY ENDS WITH PRF LOW
* STBY falls at 0.5 ns and the first PRF edge follows 10 ns later.
alterparam stby0 = 1
alterparam ts1 = 0.5e-9
alterparam tp1 = 10.5e-9
alterparam tp2 = 19.5e-9
alterparam tp3 = 30.5e-9
alterparam tp4 = 39.5e-9
reset
tran 1p 17.5n 0 1p
write wake_first.raw v(load) v(xdut.xcore.g)
meas tran low min v(out) from=0.5n to=10.5n
meas tran high max v(out) from=0.5n to=10.5n
let dev = 1000 * (v(vdd)[0] - low)
if 1000 * (high - v(vdd)[0]) > dev
  let dev = 1000 * (high - v(vdd)[0])
end
echo "# STBY falls with PRF low"
echo "case_dev_mv = $&dev"
if dev > worst
  let worst = dev
end

* STANDBY ENDS WITH PRF HIGH
* Nothing may leave before the first rising edge after a low phase (16 ns).
alterparam prf0 = 1
alterparam ts1 = 1e-9
alterparam tp1 = 6e-9
alterparam tp2 = 16e-9
alterparam tp3 = 26e-9
alterparam tp4 = 36e-9
reset
tran 10p 16n
meas tran low min v(out) from=1n to=16n
meas tran high max v(out) from=1n to=16n
let dev = 1000 * (v(vdd)[0] - low)
if 1000 * (high - v(vdd)[0]) > dev
  let dev = 1000 * (high - v(vdd)[0])
end
echo "# STBY falls with PRF high"
echo "case_dev_mv = $&dev"
if dev > worst
  let worst = dev
end

* RING RISES WITH PRF HIGH
* A pulse at 1 ns, RING at 8 ns while PRF is still high, and a PRF edge
* at 21 ns in ring mode.
alterparam prf0 = 0
alterparam stby0 = 0
alterparam ts1 = 1
alterparam tp1 = 1e-9
alterparam tp2 = 10e-9
alterparam tp3 = 21e-9
alterparam tp4 = 30e-9
alterparam tr1 = 8e-9
reset
tran 10p 25n
meas tran low min v(out) from=8n to=25n
meas tran high max v(out) from=8n to=25n
let dev = 1000 * (v(vdd)[0] - low)
if 1000 * (high - v(vdd)[0]) > dev
  let dev = 1000 * (high - v(vdd)[0])
end
echo "# RING rises with PRF high"
echo "case_dev_mv = $&dev"
if dev > worst
  let worst = dev
end

* STANDBY FROM THE END OF A BURST
* STBY rises as the last gated pulse ends and falls 10 ns, then 30 ns,
* later, both times with PRF low.
alterparam tr1 = 1
foreach gap 10e-9 30e-9
  let wake = tend + $gap
  alterparam ts1 = $&tend
  alterparam ts2 = $&wake
  reset
  let stop = wake + 6e-9
  tran 10p $&stop
  meas tran low min v(out) from=$&wake to=$&stop
  meas tran high max v(out) from=$&wake to=$&stop
  meas tran at_wake find v(out) at=$&wake
  let dev = 1000 * (v(vdd)[0] - low)
if 1000 * (high - v(vdd)[0]) > dev
  let dev = 1000 * (high - v(vdd)[0])
end
  let short = 1000 * (v(vdd)[0] - at_wake)
  echo "# STBY from the end of a burst, falling $gap s later"
  echo "out_below_vdd_at_wake_mv = $&short"
  echo "case_dev_mv = $&dev"
  if dev > worst
    let worst = dev
  end
end

echo "pad_dev_mv = $&worst"
.endc
.end
