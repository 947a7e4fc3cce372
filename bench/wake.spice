gigbuf wake from power-down at 1.0 V in, en rising through 1 kOhm
.include $ROOT/spice/gb_amp.spice
.include $ROOT/spice/gigbuf.spice

vdd vdd 0 {vdd}
vss vss 0 0
ibias vdd ibias 10u
vsrc src 0 1.0
rsrc src in 1k
vswap swapsrc 0 0
rswap swapsrc swap 1k
ven ensrc 0 pwl(0 0 1u 0 1.002u {vdd})
ren ensrc en 1k

xdut vdd vss in out ibias swap en gigbuf
rload out load 10k
cload out 0 20p
vload load 0 1.65

.options reltol=1e-4 abstol=1e-12 method=gear gshunt=1e-10
.control
set num_threads=1
save v(ensrc) v(out) v(xdut.xamp.nsink)
tran 5n 30u 0 5n
write wake.raw v(ensrc) v(out) v(xdut.xamp.nsink)
.endc
.end
