gigbuf model fit, operating point at 1.0 V in, normal and swapped

.param swapmode=0
vdd vdd 0 {vdd}
vss vss 0 0
ibias vdd ibias 10u
vsrc src 0 1.0
rsrc src in 1k
vswap swapsrc 0 {swapmode*vdd}
rswap swapsrc swap 1k
ven ensrc 0 {vdd}
ren ensrc en 1k

xdut vdd vss in out ibias swap en gigbuf
rload out load 10k
cload out 0 20p
vload load 0 1.65

.options reltol=1e-5 gshunt=1e-10
.control
set num_threads=1
op
let vin_normal = v(in)
let vout_normal = v(out)
let ivdd_normal = -i(vdd)
let vbias = v(ibias)
print vin_normal vout_normal ivdd_normal vbias
alterparam swapmode=1
reset
op
let vin_swapped = v(in)
let vout_swapped = v(out)
print vin_swapped vout_swapped
.endc
.end
