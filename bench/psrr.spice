gigbuf supply rejection, 1 kHz to 100 MHz, normal and swapped
* every leaf, so that a configuration listing only some of them still has the rest
.include $ROOT/spice/gb_bias.spice
.include $ROOT/spice/gb_tmctl.spice
.include $ROOT/spice/gb_core.spice
.include $ROOT/spice/gb_fold.spice
.include $ROOT/spice/gb_abctl.spice
.include $ROOT/spice/gb_out.spice
.include $ROOT/spice/gb_amp.spice
.include $ROOT/spice/gigbuf.spice

.param swapmode=0
vdd vdd 0 dc {vdd} ac 1
vss vss 0 0
ibias vdd ibias 10u
vsrc src 0 1.0
rsrc src in 1k
vswap swapsrc 0 {swapmode*vdd}
rswap swapsrc swap 1k
ven ensrc 0 {vdd}
ren ensrc en 1k

xdut vdd vss in out ibias swap en gigbuf
rload out load 10k
cload out 0 20p
vload load 0 1.65

.options reltol=1e-5 gshunt=1e-10
.control
set num_threads=1
foreach mode 0 1
  alterparam swapmode=$mode
  reset
  ac dec 20 1k 200Meg
  let psrr = -vdb(out)
  write psrr_m{$mode}.raw psrr
  meas ac psrr_1k_m$mode find psrr at=1k
  meas ac psrr_10k_m$mode find psrr at=10k
  meas ac psrr_100k_m$mode find psrr at=100k
  meas ac psrr_1meg_m$mode find psrr at=1Meg
  meas ac psrr_10meg_m$mode find psrr at=10Meg
  meas ac psrr_100meg_m$mode find psrr at=100Meg
end
.endc
.end
