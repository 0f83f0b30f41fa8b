* pulse: whole macro at one code, a running rising PRF edge after a 9 ns low phase, supply split by block
.include "@HEADER@"
.include "@NETLIST@"
.include "@MACRO@"
.param code=@CODE@

* SUPPLY AND INPUTS
Vdd VDD 0 {vdd}
Vline VDD_LINE 0 {vdd}
Vcomb VDD_COMB 0 {vdd}
Vdrv VDD_DRV 0 {vdd}
* PRF is high in the operating point and falls at 0.2 ns, so the rising edge
* at 9.3 ns finds every stage as it is in operation.
Vprf prf_s 0 PWL(0 {vdd} 0.2n {vdd} 0.3n 0 9.3n 0 9.4n {vdd})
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

Xdut PRF CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 RING STBY OUT RING_CLK VDD VDD_LINE VDD_COMB VDD_DRV 0 hazel_pulse_blocks

* LOAD
* 0.5 pF of pad estimate, then the coupling capacitor into the antenna.
Cpad OUT 0 0.5p
Ccouple OUT LOAD 10p
Rant LOAD 0 50
Cclk RING_CLK 0 20f

* KLU at the 5 ps step: at tt, code 19, fc reads 0.015% low, swing 0.78%
* low and BW10 0.01% low against a 1 ps Sparse run, and the operating
* point converges in about 70 iterations where Sparse needs about 1600
* through gmin stepping.
* With STBY and RING low, the line-clean and arm latches hold either state
* in the operating point. The nodeset takes the running one, both set, with
* EN high and the last sweep's B lines up, so the window from PRF's fall
* holds both PRF edges of one period: EN's fall and the burst.
.option klu
.nodeset v(xdut.xgate.clean)={vdd} v(xdut.xgate.armed)={vdd}

.control
save v(load) v(xdut.en) v(xdut.@ENABLE_INPUT@) i(vdd) i(vline) i(vcomb) i(vdrv)
tran @STEP@ @STOP@ 0 @STEP@
write @RAW@ v(load) v(xdut.en) v(xdut.@ENABLE_INPUT@) i(vdd) i(vline) i(vcomb) i(vdrv)
.endc
.end
