* lobes and envelope: gated tones and bursts with known levels

* LOBES
* Every tone has the same 5 ns Hann window from 1 ns and sits on a multiple
* of 400 MHz, so at each tone the others and their images fall in a null of
* the window and their sidelobes are 48 dB down. The main tone is 4.0 GHz,
* 0.3 V. At half its amplitude a lobe stands 6.02 dB under it, at 0.4 of it
* 7.96 dB, at 0.2 of it 13.98 dB.
BLOBEA lobea 0 V = (time >= 1n && time <= 6n) ? 0.5*(1-cos(2*pi*(time-1n)/5n))*(0.3*sin(2*pi*4.0e9*(time-1n)) + 0.15*sin(2*pi*3.2e9*(time-1n)) + 0.075*sin(2*pi*4.8e9*(time-1n)) + 0.12*sin(2*pi*0.8e9*(time-1n)) + 0.06*sin(2*pi*1.6e9*(time-1n))) : 0
BLOBEB lobeb 0 V = (time >= 1n && time <= 6n) ? 0.5*(1-cos(2*pi*(time-1n)/5n))*(0.3*sin(2*pi*4.0e9*(time-1n)) + 0.075*sin(2*pi*3.2e9*(time-1n)) + 0.15*sin(2*pi*4.8e9*(time-1n)) + 0.06*sin(2*pi*0.8e9*(time-1n)) + 0.12*sin(2*pi*1.6e9*(time-1n))) : 0

* ENVELOPE
* Eight 4 GHz triangle cycles on a 0.9 V rest level. enva's troughs run from
* -700 to -350 mV and its peaks from -50 to +250 mV, then a +400 mV
* overshoot decays. envb has the same extremes in the other order, its
* smallest peak the last but one.
VENVA enva 0 PWL(0n 0.900 1n 0.900 1.125n 0.200 1.25n 0.850 1.375n 0.250 1.5n 0.900 1.625n 0.300 1.75n 0.950 1.875n 0.350 2n 1.000 2.125n 0.400 2.25n 1.050 2.375n 0.450 2.5n 1.100 2.625n 0.500 2.75n 1.150 2.875n 0.550 3n 1.300 3.5n 1.050 4n 0.955 4.5n 0.920 5n 0.900 7.5n 0.900)
VENVB envb 0 PWL(0n 0.900 1n 0.900 1.125n 0.550 1.25n 1.300 1.375n 0.500 1.5n 1.150 1.625n 0.450 1.75n 1.100 1.875n 0.400 2n 1.050 2.125n 0.350 2.25n 1.000 2.375n 0.300 2.5n 0.950 2.625n 0.250 2.75n 0.850 2.875n 0.200 3n 0.900 5n 0.900 7.5n 0.900)
Rlobea lobea 0 1k
Rlobeb lobeb 0 1k
Renva enva 0 1k
Renvb envb 0 1k

.control
set num_threads=1
tran 1p 7.5n 0 1p
write lobes.raw v(lobea) v(lobeb) v(enva) v(envb)
.endc
.end
