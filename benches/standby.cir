* standby: supply current of the whole macro in standby, from a transient, split by block
.param code=26 prf=0

.include $ROOT/spice/hazel_pulse.spice

* SUPPLY AND INPUTS
Vdd VDD 0 {vdd}
Vline VDD_LINE 0 {vdd}
Vcomb VDD_COMB 0 {vdd}
Vdrv VDD_DRV 0 {vdd}
Vprf prf_s 0 {vdd*prf}
Rprf prf_s PRF 50
Vring ring_s 0 0
Rring ring_s RING 50
Vstby stby_s 0 {vdd}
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

* The macro's body with one source per block group, all at VDD.
Xdut PRF CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 RING STBY OUT RING_CLK VDD VDD_LINE VDD_COMB VDD_DRV 0 hazel_pulse_blocks

* LOAD
Cpad OUT 0 0.5p
Ccouple OUT LOAD 10p
Rant LOAD 0 50
Cclk RING_CLK 0 20f

.control
save i(vdd) i(vline) i(vcomb) i(vdrv)
let worst = 0

* The operating point can fail silently and leave a latch metastable, so
* the current is averaged late in a transient, with PRF held at each level.
foreach level 0 1
  alterparam prf = $level
  reset
  tran 100p 200n
  meas tran idd_rest avg i(vdd) from=150n to=200n
  meas tran idd_line avg i(vline) from=150n to=200n
  meas tran idd_comb avg i(vcomb) from=150n to=200n
  meas tran idd_drv avg i(vdrv) from=150n to=200n
  let ua = abs(idd_rest + idd_line + idd_comb + idd_drv) * 1e6
  if ua > worst
    let worst = ua
  end
  echo "# PRF held at $level"
  echo "idd_prf_ua = $&ua"
  let line_ua = abs(idd_line) * 1e6
  let comb_ua = abs(idd_comb) * 1e6
  let drv_ua = abs(idd_drv) * 1e6
  let rest_ua = abs(idd_rest) * 1e6
  echo "idd_line_ua = $&line_ua"
  echo "idd_comb_ua = $&comb_ua"
  echo "idd_drv_ua = $&drv_ua"
  echo "idd_rest_ua = $&rest_ua"
end
echo "idd_ua = $&worst"
.endc
.end
