gigbuf wake from power-down: fast en edges at 0.2 and 1.6 V in, a second wake, a 50 ns off pulse, a slow en ramp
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

* input changes only while the buffer is off
vsrc src 0 pwl(0 0.2 10.5u 0.2 10.502u 1.6 36.5u 1.6 36.502u 1.0)
rsrc src in 1k
vswap swapsrc 0 0
rswap swapsrc swap 1k

* on at 1 us, off at 10 us, on after 10 us off, a 50 ns off pulse at 28 us, off at 36 us,
* then a 20 us ramp from 46 us
ven ensrc 0 pwl(0 0 1u 0 1.002u {vdd} 10u {vdd} 10.002u 0 20u 0 20.002u {vdd}
+ 28u {vdd} 28.002u 0 28.05u 0 28.052u {vdd} 36u {vdd} 36.002u 0 46u 0 66u {vdd})
ren ensrc en 1k

xdut vdd vss in out ibias swap en gigbuf
rload out load 10k
cload out 0 20p
vload load 0 1.65

* Sink current probe, for measurement only: a device of a sink's size whose gate copies
* nsink through a controlled source, so that it does not load the line, at the sinks' Vds.
esink probe_gate 0 xdut.xamp.nsink 0 1
vprobe probe_drain 0 0.3
xprobe probe_drain probe_gate 0 0 sg13_hv_nmos w=768u l=12u ng=96

.options reltol=1e-4 abstol=1e-12 method=gear gshunt=1e-10
.control
set num_threads=1
save v(ensrc) v(out) v(load) v(xdut.xamp.rdy) i(vprobe) i(vdd)
tran 5n 76u 0 5n
write wake.raw v(ensrc) v(out) v(load) v(xdut.xamp.rdy) i(vprobe) i(vdd)
.endc
.end
