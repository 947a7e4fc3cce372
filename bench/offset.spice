gigbuf offset at 1.0 V in, normal and swapped, one mismatch sample
* every leaf, so that a configuration listing only some of them still has the rest
.include $ROOT/spice/gb_bias.spice
.include $ROOT/spice/gb_tmctl.spice
.include $ROOT/spice/gb_core.spice
.include $ROOT/spice/gb_fold.spice
.include $ROOT/spice/gb_abctl.spice
.include $ROOT/spice/gb_out.spice
.include $ROOT/spice/gb_amp.spice
.include $ROOT/spice/gigbuf.spice

.param swapmode=0
vdd vdd 0 {vdd}
vss vss 0 0
ibias vdd ibias 10u
vsrc src 0 1.0
rsrc src in 1k
vswap swapsrc 0 {swapmode*vdd}
rswap swapsrc swap 1k
ven ensrc 0 {vdd}
ren ensrc en 1k

xdut vdd vss in out ibias swap en gigbuf
rload out load 10k
cload out 0 20p
vload load 0 1.65

.options reltol=1e-5 gshunt=1e-10
.control
set num_threads=1
save v(in) v(out)
op
write offset_normal.raw v(in) v(out)
alterparam swapmode=1
reset
op
write offset_swapped.raw v(in) v(out)
.endc
.end
