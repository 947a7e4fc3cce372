gigbuf open-loop gain at {vout}, AC drive in series with the inm gate
* every leaf, so that a configuration listing only some of them still has the rest
.include $ROOT/spice/gb_bias.spice
.include $ROOT/spice/gb_tmctl.spice
.include $ROOT/spice/gb_core.spice
.include $ROOT/spice/gb_fold.spice
.include $ROOT/spice/gb_abctl.spice
.include $ROOT/spice/gb_out.spice
.include $ROOT/spice/gb_amp.spice

vdd vdd 0 {vdd}
vss vss 0 0
ibias vdd ibias 10u
vsrc src 0 {vout}
rsrc src in 1k
vswap swapsrc 0 0
rswap swapsrc swap 1k
ven ensrc 0 {vdd}
ren ensrc en 1k

* The loop stays closed at DC, so the operating point is the follower's own. At 1 Hz
* the gate draws no current, and -v(out)/v(inm) is the open-loop gain.
xdut vdd vss in inm out ibias swap en gb_amp
vprobe inm out dc 0 ac 1

rload out load 10k
cload out 0 20p
vload load 0 1.65

.options reltol=1e-5 gshunt=1e-10
.control
set num_threads=1
op

ac dec 10 0.1 100
let gain = -v(out)/v(inm)
meas ac dc_gain_db find vdb(gain) at=1
.endc
.end
