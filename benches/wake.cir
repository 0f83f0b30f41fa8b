* wake: whole macro leaving standby and ring mode, PRF, STBY and RING as given
.include "@HEADER@"
.include "@NETLIST@"
.include "@MACRO@"
.param code=@CODE@

* SUPPLY AND INPUTS
Vdd VDD 0 {vdd}
Vprf prf_s 0 PWL(@PRF@)
Rprf prf_s PRF 50
Vstby stby_s 0 PWL(@STBY@)
Rstby stby_s STBY 50
Vring ring_s 0 PWL(@RING@)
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

* Gear integration: with the trapezoidal rule a wake at ss_hot once
* stopped with "timestep too small" at the STBY edge. trtol comes from the
* bench, 7 (the default) for the pulses and 14 for the default-step cases.
.option method=gear trtol=@TRTOL@

* KLU: the operating point converges in tens of iterations, where Sparse
* needs over a thousand through gmin stepping. Where STBY and RING are low
* in the operating point, the line-clean and arm latches hold either
* state; the bench's nodeset takes the running one, both set, as
* benches/pulse.cir does. Sparse landed on "not armed" there, so the case
* with RING rising 7 ns after a pulse had no pulse. Where STBY or RING is
* high, the latches have one state. A run that goes on from another's end
* holds every node at that end's voltage instead.
.option klu
@START@

.control
@CONTROL@
.endc
.end
