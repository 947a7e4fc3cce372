gigbuf_lv offset at one input level, normal and swapped, one mismatch sample
* every leaf, so that a configuration listing only some of them still has the rest
.include $ROOT/spice/gbl_bias.spice
.include $ROOT/spice/gbl_tmctl.spice
.include $ROOT/spice/gbl_core.spice
.include $ROOT/spice/gbl_fold.spice
.include $ROOT/spice/gbl_abctl.spice
.include $ROOT/spice/gbl_out.spice
.include $ROOT/spice/gbl_amp.spice
.include $ROOT/spice/gigbuf_lv.spice

* level -1, 0 and 1 put the input at 0.15 V, vdd/2 and vdd - 0.15 V
.param swapmode=0 edge={level} vin={vdd/2 + edge*(vdd/2 - 0.15)}
vdd vdd 0 {vdd}
vss vss 0 0
ibias vdd ibias 10u
vsrc src 0 {vin}
rsrc src in 1k
vswap swapsrc 0 {swapmode*vdd}
rswap swapsrc swap 1k
ven ensrc 0 {vdd}
ren ensrc en 1k

xdut vdd vss in out ibias swap en gigbuf_lv
rload out load 10k
cload out 0 20p
vload load 0 {vdd/2}

.options reltol=1e-5 gshunt=1e-10
.control
set num_threads=1
save v(in) v(out) @n.xdut.xamp.xcore.xmptail.nsg13_lv_pmos[ids] @n.xdut.xamp.xcore.xmntail.nsg13_lv_nmos[ids]
op
* which pairs conduct at this level
let ptail_ua = abs(@n.xdut.xamp.xcore.xmptail.nsg13_lv_pmos[ids])*1e6
let ntail_ua = abs(@n.xdut.xamp.xcore.xmntail.nsg13_lv_nmos[ids])*1e6
print ptail_ua ntail_ua
write offset_normal.raw v(in) v(out)
alterparam swapmode=1
reset
op
write offset_swapped.raw v(in) v(out)
.endc
.end
