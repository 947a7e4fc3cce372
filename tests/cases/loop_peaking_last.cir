loop case, resonance past the unity crossing, worst phase margin at the last crossing
* The loop gain is a closed form in s, so its margins follow from the parameters.
* The pole pair at fp lifts |T| back over 1, which gives three unity crossings.
.param a0=1000 f1=1e3 f2=50e6 fp=5e6 qp=8
.csparam a0={a0}
.csparam f1={f1}
.csparam f2={f2}
.csparam fp={fp}
.csparam qp={qp}

vin in 0 dc 0 ac 1
rin in 0 1

.control
set num_threads=1
* 400 points a decade, because at 40 the phase turns too fast near fp
* for the interpolated margins to come within 0.5 degree of the closed form.
ac dec 400 1 1e9
let s = j(2*pi*frequency)
let wp = 2*pi*fp
let loop = a0/((1 + s/(2*pi*f1))*(1 + s/(2*pi*f2))*(1 + s/(qp*wp) + s*s/(wp*wp)))
write loop.raw loop
.endc
.end
