gigbuf 10 mV step and return at 1.0 V into 5 pF alone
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
vsrc src 0 pwl(0 1.0 0.5u 1.0 0.502u 1.01 3u 1.01 3.002u 1.0)
rsrc src in 1k
vswap swapsrc 0 0
rswap swapsrc swap 1k
ven ensrc 0 {vdd}
ren ensrc en 1k

* no tester resistor, so the loop sees its lightest load
xdut vdd vss in out ibias swap en gigbuf
cload out 0 5p

.options reltol=1e-4 abstol=1e-12 method=gear gshunt=1e-10
.control
set num_threads=1
save v(src) v(out)
tran 0.5n 5.5u 0 0.5n
write smallstep.raw v(src) v(out)
.endc
.end
