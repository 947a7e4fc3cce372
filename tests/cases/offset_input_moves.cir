offset case, the input 5 uV higher in the swapped mode
* As a gate current through the source resistance would move it between the modes.
.param vin=1.0 flip=2.4e-3 nonflip=0.13e-3 mode=1 shift=0

vin in 0 {vin + shift}
bout out 0 v = v(in) + {mode*flip + nonflip}

.control
set num_threads=1
op
write offset_normal.raw v(in) v(out)
alterparam mode=-1
alterparam shift=5e-6
reset
op
write offset_swapped.raw v(in) v(out)
.endc
.end
