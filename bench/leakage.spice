gigbuf powered down, current into out held at 0, 1.65 V and vdd, tester load removed
* every leaf, so that a configuration listing only some of them still has the rest
.include $ROOT/spice/gb_bias.spice
.include $ROOT/spice/gb_tmctl.spice
.include $ROOT/spice/gb_core.spice
.include $ROOT/spice/gb_fold.spice
.include $ROOT/spice/gb_abctl.spice
.include $ROOT/spice/gb_out.spice
.include $ROOT/spice/gb_amp.spice
.include $ROOT/spice/gigbuf.spice

.param level=0 top=0
vdd vdd 0 {vdd}
vss vss 0 0
vbench bench 0 {vdd}
ibias bench ibias 10u
vsrc src 0 1.0
rsrc src in 1k
vswap swapsrc 0 0
rswap swapsrc swap 1k
ven ensrc 0 0
ren ensrc en 1k

xdut vdd vss in out ibias swap en gigbuf
vforce out 0 {level + top*vdd}

* Lighter shunt than in the other benches, so that it adds almost no current of its own
* to out (17 pA at 1.65 V). At 1e-12 S, as in the off bench, the operating point at
* ff_cold failed every way ngspice tries it, for one of the three levels.
.options reltol=1e-4 abstol=1e-12 method=gear gshunt=1e-11 itl1=500 itl2=200
.control
set num_threads=1
save i(vforce)

* Each level is its own run from the operating point, so the output has been held
* there all along. A step of out between levels would leave the Miller plates
* clamped above vdd, and their slow recovery reads as tens of nA for 50 us.
alterparam level=0
alterparam top=0
reset
tran 10n 10u
meas tran ilow avg i(vforce) from=9u to=10u
set lowplot = $curplot

alterparam level=1.65
reset
tran 10n 10u
meas tran imid avg i(vforce) from=9u to=10u
set midplot = $curplot

alterparam level=0
alterparam top=1
reset
tran 10n 10u
meas tran ihigh avg i(vforce) from=9u to=10u

* current into out
let leak_low_na = -{$lowplot}.ilow*1e9
let leak_mid_na = -{$midplot}.imid*1e9
let leak_high_na = -ihigh*1e9
let leakage_na = max(max(abs(leak_low_na), abs(leak_mid_na)), abs(leak_high_na))
print leak_low_na leak_mid_na leak_high_na leakage_na
.endc
.end
