gigbuf model fit, open-loop output swing with the input overdriven around 1.0 V

vdd vdd 0 {vdd}
vss vss 0 0
ibias vdd ibias 10u
vcm cm 0 1.0
vdiff src cm 0
rsrc src inp 1k
rinm cm inm 1k
vswap swapsrc 0 0
rswap swapsrc swap 1k
ven ensrc 0 {vdd}
ren ensrc en 1k

xdut vdd vss inp inm out ibias swap en gb_amp
rload out load 10k
cload out 0 20p
vload load 0 1.65

.options reltol=1e-5 gshunt=1e-10
.control
set num_threads=1
save v(src) v(cm) v(out)
dc vdiff -0.1 0.1 0.005
write swing.raw v(src) v(cm) v(out)
.endc
.end
