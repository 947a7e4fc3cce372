offset case, negative flipping and non-flipping parts, ascii raw files
* The test mode flips the sign of one part of the offset and leaves the other.
.param vin=0.8 flip=-1.1e-3 nonflip=-0.31e-3 mode=1

vin in 0 {vin}
bout out 0 v = v(in) + {mode*flip + nonflip}

.control
set num_threads=1
set filetype=ascii
op
write offset_normal.raw v(in) v(out)
alterparam mode=-1
reset
op
write offset_swapped.raw v(in) v(out)
.endc
.end
