gigbuf_lv en ramped up and down over 20 us, out against the span between the load's level and the input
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
.param edge={level} vin={vdd/2 + edge*(vdd/2 - 0.15)}
vdd vdd 0 {vdd}
vss vss 0 0
ibias vdd ibias 10u
vsrc src 0 {vin}
rsrc src in 1k
vswap swapsrc 0 0
rswap swapsrc swap 1k
ven ensrc 0 pwl(0 0 5u 0 25u {vdd} 40u {vdd} 60u 0 70u 0)
ren ensrc en 1k

xdut vdd vss in out ibias swap en gigbuf_lv
rload out load 10k
cload out 0 20p
vload load 0 {vdd/2}

.options reltol=1e-4 method=gear gshunt=1e-10
.control
set num_threads=1
save v(out) v(src) v(load) i(vdd)
tran 10n 70u
let span_high = (v(src) + v(load) + abs(v(src) - v(load)))/2
let span_low = (v(src) + v(load) - abs(v(src) - v(load)))/2
let above = v(out) - span_high
let below = span_low - v(out)
let excursion_up_mv = maximum(above)*1e3
let excursion_down_mv = maximum(below)*1e3
meas tran idd_on avg i(vdd) from=35u to=40u

* off, beyond the 10 uA bench current that the ibias switch takes to vss
meas tran idd_off avg i(vdd) from=1u to=4u
let off_supply_na = (-idd_off - 10e-6)*1e9
let supply_peak_ua = -minimum(i(vdd))*1e6
let supply_on_ua = -idd_on*1e6
print excursion_up_mv excursion_down_mv supply_peak_ua supply_on_ua off_supply_na
.endc
.end
