gigbuf model fit, open-loop gain at 1.0 V out with the tester load

vdd vdd 0 {vdd}
vss vss 0 0
ibias vdd ibias 10u
vsrc src 0 1.0
rsrc src in 1k
vswap swapsrc 0 0
rswap swapsrc swap 1k
ven ensrc 0 {vdd}
ren ensrc en 1k

* loop closed at DC, AC drive in series with the inm gate
xdut vdd vss in inm out ibias swap en gb_amp
vprobe inm out dc 0 ac 1

rload out load 10k
cload out 0 20p
vload load 0 1.65

.options reltol=1e-5 gshunt=1e-10
.control
set num_threads=1
save v(out) v(inm)
ac dec 20 1 1G
write ac.raw v(out) v(inm)
.endc
.end
