testmode case, flipping and non-flipping parts of each sign at three input levels
* Each level has its own parts, so a mix-up of levels or modes shows.
.param level=0.2 mode=1
.param flip_0p2=1.7e-3 nonflip_0p2=0.21e-3
.param flip_1p0=-2.9e-3 nonflip_1p0=0.06e-3
.param flip_1p6=0.45e-3 nonflip_1p6=-0.33e-3

vsrc src 0 {level}
rsrc src in 1k
vpart out in {level < 0.6 ? mode*flip_0p2 + nonflip_0p2 : level < 1.3 ? mode*flip_1p0 + nonflip_1p0 : mode*flip_1p6 + nonflip_1p6}

.control
set num_threads=1
alterparam level=0.2
alterparam mode=1
reset
op
write testmode_0p2_normal.raw v(in) v(out)
alterparam mode=-1
reset
op
write testmode_0p2_swapped.raw v(in) v(out)

alterparam level=1.0
alterparam mode=1
reset
op
write testmode_1p0_normal.raw v(in) v(out)
alterparam mode=-1
reset
op
write testmode_1p0_swapped.raw v(in) v(out)

alterparam level=1.6
alterparam mode=1
reset
op
write testmode_1p6_normal.raw v(in) v(out)
alterparam mode=-1
reset
op
write testmode_1p6_swapped.raw v(in) v(out)
.endc
.end
