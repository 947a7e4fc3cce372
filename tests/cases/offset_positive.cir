offset case, positive flipping and non-flipping parts
* The test mode flips the sign of one part of the offset and leaves the other.
.param vin=1.0 flip=2.4e-3 nonflip=0.13e-3 mode=1

vin in 0 {vin}
bout out 0 v = v(in) + {mode*flip + nonflip}

.control
set num_threads=1
op
write offset_normal.raw v(in) v(out)
alterparam mode=-1
reset
op
write offset_swapped.raw v(in) v(out)
.endc
.end
