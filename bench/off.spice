gigbuf powered down, pin and supply currents with swap low and high, bench current on and off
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

* The bench current has its own supply, because with the buffer off it returns
* through the ibias short and would otherwise read as supply current.
vbench bench 0 {vdd}
ibias bench ibias pwl(0 10u 30u 10u 30.002u 0)

* twelve windows of 5 us: input 0.2, 1.0, 1.6 V, swap low then high, bench current on then off
vsrc src 0 pwl(0 0.2 5u 0.2 5.002u 1.0 10u 1.0 10.002u 1.6 15u 1.6 15.002u 0.2
+ 20u 0.2 20.002u 1.0 25u 1.0 25.002u 1.6 30u 1.6 30.002u 0.2
+ 35u 0.2 35.002u 1.0 40u 1.0 40.002u 1.6 45u 1.6 45.002u 0.2
+ 50u 0.2 50.002u 1.0 55u 1.0 55.002u 1.6)
rsrc src in 1k
vswap swapsrc 0 pwl(0 0 15u 0 15.002u {vdd} 30u {vdd} 30.002u 0 45u 0 45.002u {vdd})
rswap swapsrc swap 1k
ven ensrc 0 0
ren ensrc en 1k

xdut vdd vss in out ibias swap en gigbuf
rload out load 10k
cload out 0 20p
vload load 0 1.65

* The shunt is a hundred times lighter than in the other benches, because 1e-10 S on
* every inner node of the devices at vdd adds some 50 nA to the very current we measure.
* With the Schmitt input and the ready logic, the operating point at ff_cold needs more
* Newton iterations than the default 100, or it falls back to a transient that fails.
.options reltol=1e-4 abstol=1e-12 method=gear gshunt=1e-12 itl1=500 itl2=200
.control
set num_threads=1
* With the swap pull-down fault at ff_cold, Newton, gmin and source stepping failed and the transient
* operating point stopped on 'timestep too small' with its default 100 ns step. A 10 ns step reaches it.
optran 1 1 1 10n 40u 0
save i(vdd) i(ven) i(vswap) i(vbench)
tran 10n 60u

* last microsecond of every window
let worst = 0
foreach window 1 2 3 4 5 6 7 8 9 10 11 12
  let t1 = $window*5e-6 - 1e-6
  let t2 = $window*5e-6
  meas tran ivdd_$window avg i(vdd) from=$&t1 to=$&t2
  meas tran ien_$window avg i(ven) from=$&t1 to=$&t2
  meas tran iswap_$window avg i(vswap) from=$&t1 to=$&t2
  let total = abs(ivdd_$window) + abs(ien_$window) + abs(iswap_$window)
  if total > worst
    let worst = total
  end
end
let off_supply_ua = worst*1e6
meas tran ibench avg i(vbench) from=29u to=30u
let bench_current_ua = -ibench*1e6
print off_supply_ua bench_current_ua
.endc
.end
