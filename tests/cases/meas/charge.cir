* supply step into an RC load, raw file written with ngspice -r
V1 vdd 0 PWL(0 0 0.1n 0 0.101n 1.8)
R1 vdd out 100
C1 out 0 1p
.save v(out) i(v1)
.tran 1p 2.5n 0 1p

.control
set num_threads=1
run
.endc
.end
