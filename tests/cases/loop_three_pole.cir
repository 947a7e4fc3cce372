loop case, three real poles
* The loop gain is a closed form in s, so its margins follow from the parameters.
.param a0=1000 f1=1e3 f2=2e6 f3=8e6
.csparam a0={a0}
.csparam f1={f1}
.csparam f2={f2}
.csparam f3={f3}

vin in 0 dc 0 ac 1
rin in 0 1

.control
set num_threads=1
ac dec 40 1 1e9
let s = j(2*pi*frequency)
let loop = a0/((1 + s/(2*pi*f1))*(1 + s/(2*pi*f2))*(1 + s/(2*pi*f3)))
write loop.raw loop
.endc
.end
