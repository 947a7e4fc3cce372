gigbuf en high 5 us before the bench current arrives, 1.0 V in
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
ibias vdd ibias pwl(0 0 6u 0 6.002u 10u)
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
save v(out) v(vdd) v(xdut.xamp.rdy)
tran 5n 16u 0 5n

* without the bench current, out must stay where the load holds it
meas tran held_max max v(out) from=1u to=6u
meas tran held_min min v(out) from=1u to=6u
let held_error_mv = max(abs(held_max - 1.65), abs(held_min - 1.65))*1e3

* once it arrives, the wake must stay between 1.65 V and 1.0 V
meas tran late_max max v(out) from=6u to=16u
meas tran late_min min v(out) from=6u to=16u
let late_excursion_mv = max(max(late_max - 1.65, 1.0 - late_min), 0)*1e3
meas tran supply find v(vdd) at=1u
let half = supply/2
meas tran ready_at when v(xdut.xamp.rdy)=$&half rise=1
meas tran settled_at when v(out)=1.001 fall=last
let late_wake_us = (settled_at - 6u)*1e6
let ready_after_us = (ready_at - 6u)*1e6
meas tran vend find v(out) at=16u
let late_error_mv = abs(vend - 1.0)*1e3
print held_error_mv late_excursion_mv ready_after_us late_wake_us late_error_mv
.endc
.end
