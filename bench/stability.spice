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

* First guess at the operating point, from the buffer with every leaf extracted at tt. With gb_fold
* extracted alone (192 sink fingers beside schematic blocks) no search finds the point without it.
.nodeset v(in)={vin} v(inm)={vin} v(out)={vin} v(ibias)=0.81 v(xdut.nsink)=0.73 v(xdut.ncas)=1.05
.nodeset v(xdut.fold_a)=0.29 v(xdut.fold_b)=0.29 v(xdut.gn)=0.74 v(xdut.cn)=0.3 v(xdut.dion)=0.76
.nodeset v(xdut.iabp)=1.16 v(xdut.iabn)={vdd-1.64} v(xdut.ptail)={vdd-0.94} v(xdut.pcas)={vdd-1.28}
.nodeset v(xdut.gp)={vdd-0.91} v(xdut.cp)={vdd-0.39} v(xdut.dio)={vdd-0.96}
.nodeset v(xdut.off)=0 v(xdut.offb)={vdd} v(xdut.hold)=0 v(xdut.holdb)={vdd} v(xdut.rdy)={vdd}
.nodeset v(xdut.sw)={swapmode*vdd} v(xdut.swb)={(1-swapmode)*vdd}

.control
set num_threads=1
* Where Newton, gmin and source stepping still fail from that guess, the transient operating point
* with its default 100 ns step stopped on 'timestep too small'. A 10 ns step over 40 us reaches it.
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
