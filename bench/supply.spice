gigbuf supply current at rest, input and output at 1.65 V
.include $ROOT/spice/gb_amp.spice
.include $ROOT/spice/gigbuf.spice

vdd vdd 0 {vdd}
vss vss 0 0
ibias vdd ibias 10u
vswap swapsrc 0 0
rswap swapsrc swap 1k
vsrc src 0 1.65
rsrc src in 1k
xdut vdd vss in out ibias swap gigbuf
rload out load 10k
cload out 0 20p
vload load 0 1.65

.options reltol=1e-4 method=gear gshunt=1e-10
.control
set num_threads=1
tran 10n 20u
meas tran idd avg i(vdd) from=15u to=20u
let idd_ua = -idd*1e6
print idd_ua
.endc
.end
