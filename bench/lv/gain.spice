gigbuf_lv open-loop gain at one output level, both modes, AC drive in series with the inm gate
* every leaf, so that a configuration listing only some of them still has the rest
.include $ROOT/spice/gbl_bias.spice
.include $ROOT/spice/gbl_tmctl.spice
.include $ROOT/spice/gbl_core.spice
.include $ROOT/spice/gbl_fold.spice
.include $ROOT/spice/gbl_abctl.spice
.include $ROOT/spice/gbl_out.spice
.include $ROOT/spice/gbl_amp.spice

* level -1, 0 and 1 put the output at 0.25 V, vdd/2 and vdd - 0.25 V
.param swapmode=0 edge={level} vout={vdd/2 + edge*(vdd/2 - 0.25)}
vdd vdd 0 {vdd}
vss vss 0 0
ibias vdd ibias 10u
vsrc src 0 {vout}
rsrc src in 1k
vswap swapsrc 0 {swapmode*vdd}
rswap swapsrc swap 1k
ven ensrc 0 {vdd}
ren ensrc en 1k

* The loop stays closed at DC, so the operating point is the follower's own. At 1 Hz
* the gate draws no current, and -v(out)/v(inm) is the open-loop gain.
xdut vdd vss in inm out ibias swap en gbl_amp
vprobe inm out dc 0 ac 1

rload out load 10k
cload out 0 20p
vload load 0 {vdd/2}

.options reltol=1e-5 gshunt=1e-10
.control
set num_threads=1
foreach mode 0 1
  alterparam swapmode=$mode
  reset
  ac dec 10 0.1 100
  let gain = -v(out)/v(inm)
  meas ac dc_gain_db find vdb(gain) at=1
  * a follower wired for positive feedback shows a gain near 180 degrees here
  let gain_re = real(gain)
  meas ac gain_real find gain_re at=1
  let loop_sign = gain_real/abs(gain_real)
  print loop_sign
end
.endc
.end
