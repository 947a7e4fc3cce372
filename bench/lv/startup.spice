gigbuf_lv start-up from a 10 us supply ramp at vdd/2 in
* every leaf, so that a configuration listing only some of them still has the rest
.include $ROOT/spice/gbl_bias.spice
.include $ROOT/spice/gbl_tmctl.spice
.include $ROOT/spice/gbl_core.spice
.include $ROOT/spice/gbl_fold.spice
.include $ROOT/spice/gbl_abctl.spice
.include $ROOT/spice/gbl_out.spice
.include $ROOT/spice/gbl_amp.spice
.include $ROOT/spice/gigbuf_lv.spice

vdd vdd 0 pwl(0 0 10u {vdd})
vss vss 0 0
ibias vdd ibias pwl(0 0 10u 10u)
vsrc src 0 pwl(0 0 10u {vdd/2})
rsrc src in 1k
vswap swapsrc 0 0
rswap swapsrc swap 1k
ven ensrc 0 pwl(0 0 10u {vdd})
ren ensrc en 1k

xdut vdd vss in out ibias swap en gigbuf_lv
rload out load 10k
cload out 0 20p
vload load 0 pwl(0 0 10u {vdd/2})

.options reltol=1e-4 method=gear gshunt=1e-10
.control
set num_threads=1
save v(src) v(out) v(vdd)
tran 10n 30u 0 5n uic
meas tran vend find v(out) at=30u
meas tran vsrc_end find v(src) at=30u
let error_mv = abs(vend - vsrc_end)*1e3
print error_mv
.endc
.end
