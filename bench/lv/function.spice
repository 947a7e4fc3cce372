gigbuf_lv staircase in both modes
* every leaf, so that a configuration listing only some of them still has the rest
.include $ROOT/spice/gbl_bias.spice
.include $ROOT/spice/gbl_tmctl.spice
.include $ROOT/spice/gbl_core.spice
.include $ROOT/spice/gbl_fold.spice
.include $ROOT/spice/gbl_abctl.spice
.include $ROOT/spice/gbl_out.spice
.include $ROOT/spice/gbl_amp.spice
.include $ROOT/spice/gigbuf_lv.spice

.param lo=0.15 step={(vdd - 0.3)/8}
vdd vdd 0 {vdd}
vss vss 0 0
ibias vdd ibias 10u

* 0.15 V to vdd - 0.15 V up in normal mode, swap at 18 us, then back down swapped
vsrc src 0 pwl(0 {lo}
+ 2u {lo} 2.002u {lo+step}  4u {lo+step} 4.002u {lo+2*step}  6u {lo+2*step} 6.002u {lo+3*step}
+ 8u {lo+3*step} 8.002u {lo+4*step}  10u {lo+4*step} 10.002u {lo+5*step}
+ 12u {lo+5*step} 12.002u {lo+6*step}  14u {lo+6*step} 14.002u {lo+7*step}
+ 16u {lo+7*step} 16.002u {lo+8*step}
+ 20u {lo+8*step} 20.002u {lo+7*step}  22u {lo+7*step} 22.002u {lo+6*step}
+ 24u {lo+6*step} 24.002u {lo+5*step}  26u {lo+5*step} 26.002u {lo+4*step}
+ 28u {lo+4*step} 28.002u {lo+3*step}  30u {lo+3*step} 30.002u {lo+2*step}
+ 32u {lo+2*step} 32.002u {lo+step}  34u {lo+step} 34.002u {lo})
rsrc src in 1k
vswap swapsrc 0 pwl(0 0 18u 0 18.002u {vdd})
rswap swapsrc swap 1k
ven ensrc 0 {vdd}
ren ensrc en 1k

xdut vdd vss in out ibias swap en gigbuf_lv
rload out load 10k
cload out 0 20p
vload load 0 {vdd/2}

.options reltol=1e-4 method=gear gshunt=1e-10
.control
set num_threads=1
save v(src) v(out) v(swap)
tran 5n 36u
let err = v(out) - v(src)

* settled error at the end of every level, the top level both before and after the swap
let worst = 0
let k = 1
while k <= 18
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
