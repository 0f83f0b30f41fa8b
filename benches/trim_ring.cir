* trim ring: whole macro in ring mode from 0.2 ns, PRF held at a level, kept loaded for a series of runs
.include "@HEADER@"
.include "@NETLIST@"
.include "@MACRO@"
.param code=@CODE@

* SUPPLY AND INPUTS
Vdd VDD 0 {vdd}
Vprf prf_s 0 0
Rprf prf_s PRF 50
Vring ring_s 0 PWL(@RING@)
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

Xdut PRF CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 RING STBY OUT RING_CLK VDD 0 hazel_pulse

* LOAD
Cpad OUT 0 0.5p
Ccouple OUT LOAD 10p
Rant LOAD 0 50
Cclk RING_CLK 0 20f

* KLU with gmin stepping. With PRF high at tt on the history-free row,
* source stepping (gminsteps=0) failed and the transient operating point took
* about 650 s a run; gmin stepping took 63 s and put RING_CLK's first rise
* within 0.4 ps of it.
.option klu

.save v(ring_clk) v(xdut.xcore.ret)
.end
