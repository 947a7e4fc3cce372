loop case, notch and resonance past the unity crossing, worst phase margin at the first crossing
* The loop gain is a closed form in s, so its margins follow from the parameters.
* The zero pair at fz adds phase lead and the pole pair at fp lifts |T| back
* over 1, so the later unity crossings have more margin than the first.
.param a0=1000 f1=1e3 f2=300e3 f3=30e6 fz=1e6 qz=4 fp=6e6 qp=4
.csparam a0={a0}
.csparam f1={f1}
.csparam f2={f2}
.csparam f3={f3}
.csparam fz={fz}
.csparam qz={qz}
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
let wz = 2*pi*fz
let wp = 2*pi*fp
let loop = a0*(1 + s/(qz*wz) + s*s/(wz*wz))
+ /((1 + s/(2*pi*f1))*(1 + s/(2*pi*f2))*(1 + s/(2*pi*f3))*(1 + s/(qp*wp) + s*s/(wp*wp)))
write loop.raw loop
.endc
.end
