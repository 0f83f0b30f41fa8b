* digital edges and supply energy

* DIGITAL NODE
* Seven clean pulses, a glitch to 1.1 V, a rise that stalls at 1.0 V, and a
* dip to 0.8 V while high. Only the 16 full transitions cross 30% and 70% of 1.8 V.
VDIG dig 0 PWL(0 0
+ 1n 0 1.02n 1.8 1.2n 1.8 1.22n 0
+ 1.5n 0 1.52n 1.8 1.7n 1.8 1.72n 0
+ 2n 0 2.02n 1.8 2.2n 1.8 2.22n 0
+ 2.5n 0 2.52n 1.8 2.7n 1.8 2.72n 0
+ 3n 0 3.02n 1.8 3.2n 1.8 3.22n 0
+ 3.5n 0 3.52n 1.8 3.7n 1.8 3.72n 0
+ 4n 0 4.02n 1.8 4.2n 1.8 4.22n 0
+ 5.5n 0 5.52n 1.1 5.6n 1.1 5.62n 0
+ 6n 0 6.02n 1.0 6.12n 1.0 6.14n 1.8
+ 6.5n 1.8 6.52n 0.8 6.6n 0.8 6.62n 1.8
+ 7n 1.8 7.02n 0)
RDIG dig 0 1k

* SUPPLY
* 1.8 mA through R1 all the time plus 1 mA in I1 from 2 ns to 4.1 ns.
V1 vdd 0 1.8
R1 vdd 0 1k
I1 vdd 0 PWL(0 0 2n 0 2.1n 1m 4n 1m 4.1n 0)

.control
set num_threads=1
tran 1p 10n 0 1p
write supply.raw v(dig) i(v1)
.endc
.end
