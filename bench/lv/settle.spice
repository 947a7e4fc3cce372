gigbuf_lv 0.25 V to vdd - 0.25 V step and return through 1 kOhm
* every leaf, so that a configuration listing only some of them still has the rest
.include $ROOT/spice/gbl_bias.spice
.include $ROOT/spice/gbl_tmctl.spice
.include $ROOT/spice/gbl_core.spice
.include $ROOT/spice/gbl_fold.spice
.include $ROOT/spice/gbl_abctl.spice
.include $ROOT/spice/gbl_out.spice
.include $ROOT/spice/gbl_amp.spice
.include $ROOT/spice/gigbuf_lv.spice

.param lo=0.25 hi={vdd - 0.25}
vdd vdd 0 {vdd}
vss vss 0 0
ibias vdd ibias 10u
vsrc src 0 pwl(0 {lo} 0.5u {lo} 0.502u {hi} 3u {hi} 3.002u {lo})
rsrc src in 1k
vswap swapsrc 0 0
rswap swapsrc swap 1k
ven ensrc 0 {vdd}
ren ensrc en 1k

xdut vdd vss in out ibias swap en gigbuf_lv
rload out load 10k
cload out 0 20p
vload load 0 {vdd/2}

.options reltol=1e-4 abstol=1e-12 method=gear gshunt=1e-10
.control
set num_threads=1
save v(src) v(out)
tran 1n 5.5u 0 1n
write settle.raw v(src) v(out)
.endc
.end
