gigbuf_lv supply current at rest, input and output at vdd/2
* every leaf, so that a configuration listing only some of them still has the rest
.include $ROOT/spice/gbl_bias.spice
.include $ROOT/spice/gbl_tmctl.spice
.include $ROOT/spice/gbl_core.spice
.include $ROOT/spice/gbl_fold.spice
.include $ROOT/spice/gbl_abctl.spice
.include $ROOT/spice/gbl_out.spice
.include $ROOT/spice/gbl_amp.spice
.include $ROOT/spice/gigbuf_lv.spice

vdd vdd 0 {vdd}
vss vss 0 0
ibias vdd ibias 10u
vswap swapsrc 0 0
rswap swapsrc swap 1k
ven ensrc 0 {vdd}
ren ensrc en 1k
vsrc src 0 {vdd/2}
rsrc src in 1k
xdut vdd vss in out ibias swap en gigbuf_lv
rload out load 10k
cload out 0 20p
vload load 0 {vdd/2}

.options reltol=1e-4 method=gear gshunt=1e-10
.control
set num_threads=1
save i(vdd)
tran 10n 20u
meas tran idd avg i(vdd) from=15u to=20u
let idd_ua = -idd*1e6
print idd_ua
.endc
.end
