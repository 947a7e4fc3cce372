wake case: a fast wake to 0.2 V with a 20 mV bump, a power-down, and a slow wake to 1.0 V
* Every wave is an exact function of time. The fast wake settles at
* t1 + d + tau*ln(1.45/1e-3), the bump peaks 20 mV over the load's 1.65 V, the probe is at
* 1 - exp(-0.3/0.25) of its final value when rdy rises, and the supply's largest 100 ns mean
* during the slow wake is 700 uA against 400 uA at the end.
.param t1=1e-6 d=0.5e-6 tau=0.15e-6 bump=0.02 taup=0.25e-6

.subckt amp ref
brdy rdy ref v = (time > 1.3e-6 && time < 10.2e-6) || time > 14.5e-6 ? 3.3 : 0
.ends
.subckt dut ref
xamp ref amp
.ends
xdut 0 dut

ven ensrc 0 pwl(0 0 {t1} 0 {t1+2e-9} 3.3 10e-6 3.3 10.002e-6 0 12e-6 0 16e-6 3.3)
vload load 0 1.65
bout out 0 v = time < t1 ? 1.65
+ : time < 10e-6 ? 1.65 + bump*exp(-pow((time-t1-0.2e-6)/40e-9, 2)) + (time < t1+d ? 0 : -1.45*(1-exp(-(time-t1-d)/tau)))
+ : time < 15e-6 ? 1.65 - 1.45*exp(-(time-10e-6)/0.2e-6)
+ : 1.0 + 0.65*exp(-(time-15e-6)/0.2e-6)
vprobe probe 0 0
bprobe probe 0 i = time < t1 ? 0 : time < 10e-6 ? 80e-6*(1-exp(-(time-t1)/taup))
+ : time < 14.2e-6 ? 0 : 80e-6*(1-exp(-(time-14.2e-6)/taup))
vdd vdd 0 3.3
isupply vdd 0 pwl(0 0 12e-6 0 12.002e-6 400e-6 13e-6 400e-6 13.002e-6 700e-6 13.2e-6 700e-6 13.202e-6 400e-6)

.control
set num_threads=1
tran 2n 24u 0 2n
write wake.raw v(ensrc) v(out) v(load) v(xdut.xamp.rdy) i(vprobe) i(vdd)
.endc
.end
