gigbuf input noise from 10 Hz to 10 MHz
.include $ROOT/spice/gb_amp.spice
.include $ROOT/spice/gigbuf.spice

vdd vdd 0 {vdd}
vss vss 0 0
ibias vdd ibias 10u
vsrc src 0 dc 1.0 ac 1
* source resistor kept out of the noise, as in the noise bench
rsrc src in 1k noisy=0
vswap swapsrc 0 0
rswap swapsrc swap 1k noisy=0
ven ensrc 0 {vdd}
ren ensrc en 1k noisy=0

xdut vdd vss in out ibias swap en gigbuf
rload out load 10k
cload out 0 20p
vload load 0 1.65

.options reltol=1e-4 gshunt=1e-10
.control
set num_threads=1
* ngspice's .noise refuses the KLU solver that the sign-off configurations ask for
option sparse
noise v(out) vsrc dec 10 10 10meg
setplot noise1
* ngspice measures no noise plot, so the points are taken by index, ten a decade from 10 Hz
let en_1k_nv = inoise_spectrum[20]*1e9
let en_10k_nv = inoise_spectrum[30]*1e9
print en_1k_nv en_10k_nv
write noise_sweep.raw inoise_spectrum onoise_spectrum
.endc
.end
