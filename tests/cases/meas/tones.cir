* gated tones for the spectrum and swing measurements

* SPECTRUM TONES
B35 t35 0 V = (time >= 1n && time <= 3n) ? 0.3*sin(2*pi*3.5e9*(time-1n)) : 0
B40 t40 0 V = (time >= 1n && time <= 3n) ? 0.3*sin(2*pi*4.0e9*(time-1n)) : 0
B35N t35n 0 V = (time >= 1n && time <= 3n) ? -0.3*sin(2*pi*3.5e9*(time-1n)) : 0
B35O t35o 0 V = 0.9 + ((time >= 1n && time <= 3n) ? 0.3*sin(2*pi*3.5e9*(time-1n)) : 0)
B118 t118 0 V = (time >= 1n && time <= 1.847457627n) ? 0.3*sin(2*pi*11.8e9*(time-1n)) : 0
B12 t12 0 V = (time >= 1n && time <= 3.5n) ? 0.3*sin(2*pi*1.2e9*(time-1n)) : 0
BSTEP step 0 V = (time >= 1n && time <= 3n) ? 0.3*sin(2*pi*3.5e9*(time-1n)) : ((time > 3n) ? 0.05 : 0)

* TWO TONES OF UNEQUAL AMPLITUDE
BTWOA twoa 0 V = (time >= 1n && time <= 3n) ? 0.3*sin(2*pi*3.5e9*(time-1n)) : ((time > 3n && time <= 5n) ? 0.15*sin(2*pi*6e9*(time-3n)) : 0)
BTWOB twob 0 V = (time >= 1n && time <= 3n) ? 0.15*sin(2*pi*3.5e9*(time-1n)) : ((time > 3n && time <= 5n) ? 0.3*sin(2*pi*6e9*(time-3n)) : 0)

* SWING BURSTS
* Eight 4 GHz cycles from 1 ns to 3 ns, one cycle every 250 ps.
BSWE swe 0 V = (time >= 1n && time <= 3n) ? (0.3 - 0.1*(u(time-1.25n) - u(time-1.5n)))*sin(2*pi*4e9*(time-1n)) : 0
BSWL swl 0 V = (time >= 1n && time <= 3n) ? (0.3 - 0.1*(u(time-2.5n) - u(time-2.75n)))*sin(2*pi*4e9*(time-1n)) : 0
BSWX swx 0 V = (time >= 1n && time <= 3n) ? (0.3 - 0.2*(u(time-1n) - u(time-1.25n)) - 0.2*(u(time-2.75n) - u(time-3n)))*sin(2*pi*4e9*(time-1n)) : 0
BSWS sws 0 V = (time >= 1n && time <= 1.5n) ? 0.3*sin(2*pi*4e9*(time-1n)) : 0

.control
set num_threads=1
tran 1p 6n 0 1p
write tones.raw v(t35) v(t40) v(t35n) v(t35o) v(t118) v(t12) v(step) v(twoa) v(twob) v(swe) v(swl) v(swx) v(sws)
set filetype=ascii
write tones_ascii.raw v(t35) v(t40)
.endc
.end
