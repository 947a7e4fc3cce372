gigbuf follower loop gain, both modes, three input levels
* every leaf, so that a configuration listing only some of them still has the rest
.include $ROOT/spice/gb_bias.spice
.include $ROOT/spice/gb_tmctl.spice
.include $ROOT/spice/gb_core.spice
.include $ROOT/spice/gb_fold.spice
.include $ROOT/spice/gb_abctl.spice
.include $ROOT/spice/gb_out.spice
.include $ROOT/spice/gb_amp.spice

.param swapmode=0 vin=1.0 inject=0
vdd vdd 0 {vdd}
vss vss 0 0
ibias vdd ibias 10u
vsrc src 0 {vin}
rsrc src in 1k
vswap swapsrc 0 {swapmode*vdd}
rswap swapsrc swap 1k
ven ensrc 0 {vdd}
ren ensrc en 1k

* follower loop broken between out and inm by a voltage and a current probe
xdut vdd vss in inm out ibias swap en gb_amp
vprobe inm out dc 0 ac {1-inject}
iprobe 0 inm dc 0 ac {inject}

rload out load 10k
cload out 0 {cload}
vload load 0 1.65

.options reltol=1e-4 gshunt=1e-10
.control
set num_threads=1
* Where Newton, gmin and source stepping all fail (ss_cold with gb_fold alone extracted), the
* default transient operating point stopped on 'timestep too small'. A 10 ns step over 40 us reaches it.
optran 1 1 1 10n 40u 0
foreach mode 0 1
  foreach level 0.2 1.0 1.6
    alterparam swapmode=$mode
    alterparam vin=$level
    alterparam inject=0
    reset
    ac dec 40 1 1e9
    let tv = -v(out)/v(inm)
    set vplot = $curplot
    alterparam inject=1
    reset
    ac dec 40 1 1e9
    let ti = i(vprobe)/(1 - i(vprobe))
    let tv = {$vplot}.tv
    let loop = (tv*ti - 1)/(tv + ti + 2)
    write stability_m{$mode}_v{$level}.raw loop
  end
end
.endc
.end
