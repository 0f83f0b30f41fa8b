* pulse: whole macro at the nominal codes, PRF at 50 MHz with a 9 ns high phase, supply split by block
.param code=20

.include $ROOT/spice/hazel_pulse.spice

* SUPPLY AND INPUTS
Vdd VDD 0 {vdd}
Vline VDD_LINE 0 {vdd}
Vcomb VDD_COMB 0 {vdd}
Vdrv VDD_DRV 0 {vdd}
Vprf prf_s 0 PULSE(0 {vdd} 1n 100p 100p 8.9n 20n)
Rprf prf_s PRF 50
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

* The macro's body with one source per block group, all at VDD.
Xdut PRF CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 RING STBY OUT RING_CLK VDD VDD_LINE VDD_COMB VDD_DRV 0 hazel_pulse_blocks

* LOAD
* 0.5 pF of pad estimate, then the coupling capacitor into the antenna.
Cpad OUT 0 0.5p
Ccouple OUT LOAD 10p
Rant LOAD 0 50
Cclk RING_CLK 0 20f

.control
set code_ch1 = 20
set code_ch2 = 26
save v(load) v(xdut.g) i(vdd) i(vline) i(vcomb) i(vdrv)
let supply = @vdd[dc]
set supply = $&supply
foreach ch 1 2
  if $ch = 1
    set code = $code_ch1
  else
    set code = $code_ch2
  end
  let bit = 0
  foreach source vc0 vc1 vc2 vc3 vc4 vc5
    let level = $supply * (floor($code / 2^bit) - 2 * floor($code / 2^(bit + 1)))
    alter $source dc = $&level
    let bit = bit + 1
  end

* The burst alone at a fixed 1 ps step, for the spectrum and swing.
  tran 1p 8n 0 1p
  write pulse_burst_ch{$ch}.raw v(load)

* One whole PRF period at the default step, for edges and energy.
  tran 5p 21n
  write pulse_period_ch{$ch}.raw v(xdut.g) i(vdd) i(vline) i(vcomb) i(vdrv)
end
.endc
.end
