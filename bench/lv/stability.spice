gigbuf_lv follower loop gain, both modes, three input levels
* every leaf, so that a configuration listing only some of them still has the rest
.include $ROOT/spice/gbl_bias.spice
.include $ROOT/spice/gbl_tmctl.spice
.include $ROOT/spice/gbl_core.spice
.include $ROOT/spice/gbl_fold.spice
.include $ROOT/spice/gbl_abctl.spice
.include $ROOT/spice/gbl_out.spice
.include $ROOT/spice/gbl_amp.spice

.param swapmode=0 level=0 vin={vdd/2 + level*(vdd/2 - 0.15)} inject=0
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
xdut vdd vss in inm out ibias swap en gbl_amp
vprobe inm out dc 0 ac {1-inject}
iprobe 0 inm dc 0 ac {inject}

rload out load 10k
cload out 0 {cload}
vload load 0 {vdd/2}

.options reltol=1e-4 gshunt=1e-10
.control
set num_threads=1
* low, mid and high are the input at 0.15 V, vdd/2 and vdd - 0.15 V
set names = ( low mid high )
foreach mode 0 1
  let k = 1
  foreach step -1 0 1
    set name = $names[$&k]
    let k = k + 1
    alterparam swapmode=$mode
    alterparam level=$step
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
    write stability_m{$mode}_v{$name}.raw loop
  end
end
.endc
.end
