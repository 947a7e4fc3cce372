gigbuf_lv input range where both pairs conduct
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
* the input as a share of vdd, so that one sweep fits every corner
vshare share 0 0.5
bsrc in 0 v = v(share)*{vdd}
vswap swapsrc 0 0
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
dc vshare 0.04 0.96 0.001
let ip = abs(@n.xdut.xamp.xcore.xmptail.nsg13_lv_pmos[ids])
let in = abs(@n.xdut.xamp.xcore.xmntail.nsg13_lv_nmos[ids])

* a pair conducts while its tail carries at least half of its full current
let half_p = 0.5*maximum(ip)
let half_n = 0.5*maximum(in)
meas dc overlap_low_v when in=half_n rise=1
meas dc overlap_high_v when ip=half_p fall=1
let overlap_mv = (overlap_high_v - overlap_low_v)*1e3
let ptail_max_ua = maximum(ip)*1e6
let ntail_max_ua = maximum(in)*1e6
print overlap_mv ptail_max_ua ntail_max_ua
.endc
.end
