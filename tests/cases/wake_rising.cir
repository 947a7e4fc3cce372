wake case, output rising from 0.2 V to 1.4 V with a slower tail
* The output is an exact function of time, so the wake time is
* delay + tau*ln(step/tolerance) from the start of the en edge.
.param t1=2e-6 d=0.3e-6 tau=0.9e-6 out_a=0.2 out_b=1.4

ven ensrc 0 pwl(0 0 {t1} 0 {t1+2e-9} 3.3)
ren ensrc en 1k
bout out 0 v = time < t1+d ? out_a : out_b + (out_a-out_b)*exp(-(time-t1-d)/tau)

.control
set num_threads=1
tran 2n 20u 0 2n
write wake.raw v(ensrc) v(out)
.endc
.end
