gigbuf input noise at 10 kHz, estimated from .noise
* every leaf, so that a configuration listing only some of them still has the rest
.include $ROOT/spice/gb_bias.spice
.include $ROOT/spice/gb_tmctl.spice
.include $ROOT/spice/gb_core.spice
.include $ROOT/spice/gb_fold.spice
.include $ROOT/spice/gb_abctl.spice
.include $ROOT/spice/gb_out.spice
.include $ROOT/spice/gb_amp.spice
.include $ROOT/spice/gigbuf.spice

vdd vdd 0 {vdd}
vss vss 0 0
ibias vdd ibias 10u
vsrc src 0 dc 1.0 ac 1
* source resistor kept out of the noise, so the figure is the buffer's own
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
noise v(out) vsrc lin 1 10k 10k 1
setplot noise1
let en_10k_nv = inoise_spectrum*1e9
print en_10k_nv
write noise.raw
.endc
.end
