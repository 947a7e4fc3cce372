gigbuf start-up from a 10 us supply ramp at 1.0 V in
* every leaf, so that a configuration listing only some of them still has the rest
.include $ROOT/spice/gb_bias.spice
.include $ROOT/spice/gb_tmctl.spice
.include $ROOT/spice/gb_core.spice
.include $ROOT/spice/gb_fold.spice
.include $ROOT/spice/gb_abctl.spice
.include $ROOT/spice/gb_out.spice
.include $ROOT/spice/gb_amp.spice
.include $ROOT/spice/gigbuf.spice

vdd vdd 0 pwl(0 0 10u {vdd})
vss vss 0 0
ibias vdd ibias pwl(0 0 10u 10u)
vsrc src 0 1.0
rsrc src in 1k
vswap swapsrc 0 0
rswap swapsrc swap 1k
ven ensrc 0 pwl(0 0 10u {vdd})
ren ensrc en 1k

xdut vdd vss in out ibias swap en gigbuf
rload out load 10k
cload out 0 20p
vload load 0 1.65

.options reltol=1e-4 method=gear gshunt=1e-10
.control
set num_threads=1
save v(src) v(out) v(vdd)
* With 20 ns steps the extracted core stopped on 'timestep too small' at tt, just after the
* wake sequence released the loop at 1.2 V of supply. 5 ns steps pass it.
tran 10n 30u 0 5n uic
meas tran vend find v(out) at=30u
let error_mv = abs(vend - 1.0)*1e3
print error_mv
.endc
.end
