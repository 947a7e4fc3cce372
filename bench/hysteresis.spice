gigbuf en thresholds, en ramped up over 20 us and down over 19 us with 1.0 V in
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
vsrc src 0 1.0
rsrc src in 1k
vswap swapsrc 0 0
rswap swapsrc swap 1k
* With a 20 us fall, ngspice stopped on 'timestep too small' at tt just as the trigger
* regenerated at its falling threshold, whatever its tolerances and iteration limits were.
ven ensrc 0 pwl(0 0 1u 0 21u {vdd} 31u {vdd} 50u 0 56u 0)
ren ensrc en 1k

xdut vdd vss in out ibias swap en gigbuf
rload out load 10k
cload out 0 20p
vload load 0 1.65

.options reltol=1e-4 abstol=1e-12 method=gear gshunt=1e-10
.control
set num_threads=1
save v(en) v(vdd) v(xdut.xamp.off) i(vdd)
tran 10n 56u
write hysteresis.raw i(vdd)
meas tran supply find v(vdd) at=1u
let half = supply/2
meas tran rising_v find v(en) when v(xdut.xamp.off)=$&half fall=1
meas tran falling_v find v(en) when v(xdut.xamp.off)=$&half rise=1
meas tran ion avg i(vdd) from=29u to=31u
meas tran ipeak min i(vdd) from=1u to=51u
let hysteresis_v = rising_v - falling_v
let supply_peak_ua = -ipeak*1e6
let supply_on_ua = -ion*1e6
print hysteresis_v supply_peak_ua supply_on_ua
.endc
.end
