small-step case, rise damped at 0.5 and fall at 0.7
* Second-order step responses written out in time, so each edge's overshoot is
* exp(-pi*zeta/sqrt(1-zeta^2)) of the 10 mV step.
.param w=25.1327e6

vsrc src 0 pwl(0 1.0 0.5u 1.0 0.502u 1.01 3u 1.01 3.002u 1.0 5.5u 1.0)
rsrc src in 1k
bout out 0 v = 1.0
+ + (time > 0.5u ? 0.01*(1 - exp(-0.5*w*(time-0.5u))*sin(w*sqrt(0.75)*(time-0.5u) + acos(0.5))/sqrt(0.75)) : 0)
+ - (time > 3u ? 0.01*(1 - exp(-0.7*w*(time-3u))*sin(w*sqrt(0.51)*(time-3u) + acos(0.7))/sqrt(0.51)) : 0)

.control
set num_threads=1
tran 1n 5.5u 0 1n
write smallstep.raw v(src) v(out)
.endc
.end
