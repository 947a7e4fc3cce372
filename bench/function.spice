gigbuf staircase in both modes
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

* 0.2 to 1.6 V up in normal mode, swap at 16 us, then back down swapped
vsrc src 0 pwl(0 0.2
+ 2u 0.2 2.002u 0.4  4u 0.4 4.002u 0.6  6u 0.6 6.002u 0.8  8u 0.8 8.002u 1.0
+ 10u 1.0 10.002u 1.2  12u 1.2 12.002u 1.4  14u 1.4 14.002u 1.6
+ 18u 1.6 18.002u 1.4  20u 1.4 20.002u 1.2  22u 1.2 22.002u 1.0  24u 1.0 24.002u 0.8
+ 26u 0.8 26.002u 0.6  28u 0.6 28.002u 0.4  30u 0.4 30.002u 0.2)
rsrc src in 1k
vswap swapsrc 0 pwl(0 0 16u 0 16.002u {vdd})
rswap swapsrc swap 1k
ven ensrc 0 {vdd}
ren ensrc en 1k

xdut vdd vss in out ibias swap en gigbuf
rload out load 10k
cload out 0 20p
vload load 0 1.65

.options reltol=1e-4 method=gear gshunt=1e-10
.control
set num_threads=1
save v(src) v(out) v(swap)
tran 5n 32u
let err = v(out) - v(src)

* settled error at the end of every level
let worst = 0
let k = 1
while k <= 16
  let tk = k*2e-6 - 50e-9
  meas tran ek find err at=$&tk
  let aek = abs(ek)
  if aek > worst
    let worst = aek
  end
  let k = k + 1
end
let track_error_mv = worst*1e3
print track_error_mv
.endc
.end
