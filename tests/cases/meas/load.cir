* load edges: AC-coupled bursts with a known edge count

* BURSTS
* Eight low pulses of Td = 125 ps from a 50 ohm source, as the pad's
* windows give them, into the pad capacitance and the coupled antenna.
Vfull sfull 0 PULSE(1.8 0.9 1n 30p 30p 95p 250p 8)
Rfull sfull ofull 50
Cfull ofull 0 0.5p
Ckfull ofull lfull 10p
Rafull lfull 0 50

* The fourth pulse is missing, so its two edges are lost.
Vgap1 sgap1 0 PULSE(1.8 0.9 1n 30p 30p 95p 250p 3)
Vgap2 sgap sgap1 PULSE(0 -0.9 2n 30p 30p 95p 250p 4)
Rgap sgap ogap 50
Cgap ogap 0 0.5p
Ckgap ogap lgap 10p
Ragap lgap 0 50

* 40 mV at the source, inside the 50 mV hysteresis.
Vsmall ssmall 0 PULSE(1.8 1.76 1n 30p 30p 95p 250p 8)
Rsmall ssmall osmall 50
Csmall osmall 0 0.5p
Cksmall osmall lsmall 10p
Rasmall lsmall 0 50

.control
set num_threads=1
tran 1p 6n 0 1p
write load.raw v(lfull) v(lgap) v(lsmall)
.endc
.end
