settling case, falling step first, ascii raw file
* Source and output are exact functions of time, so the settling time of
* each edge is delay + tau*ln(step/tolerance).
.param a=1.5 b=0.3 out_a=1.5 out_b=0.3
.param t1=1e-6 t2=6e-6
.param d1=40e-9 tau1=120e-9 d2=25e-9 tau2=150e-9

vsrc src 0 pwl(0 {a} {t1} {a} {t1+2e-9} {b} {t2} {b} {t2+2e-9} {a} 11e-6 {a})
rsrc src in 1k
bout out 0 v = time < t1+d1 ? out_a :
+ time < t2+d2 ? out_b + (out_a-out_b)*exp(-(time-t1-d1)/tau1) :
+ out_a + (out_b-out_a)*exp(-(time-t2-d2)/tau2)

.control
set num_threads=1
set filetype=ascii
tran 1n 11u 0 2n
write settle.raw v(src) v(out)
.endc
.end
