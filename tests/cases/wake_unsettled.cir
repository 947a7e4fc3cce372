wake case whose output still moves at the end of the record
.param t1=1e-6 d=0.8e-6 tau=3e-6 out_a=1.65 out_b=1.0

ven ensrc 0 pwl(0 0 {t1} 0 {t1+2e-9} 3.3)
ren ensrc en 1k
bout out 0 v = time < t1+d ? out_a : out_b + (out_a-out_b)*exp(-(time-t1-d)/tau)

.control
set num_threads=1
tran 2n 12u 0 2n
write wake.raw v(ensrc) v(out)
.endc
.end
