datasheet case, supply rejection of a known divider in both modes
* out = vdd*r2/(r2 + r1||c1), so the PSRR is 20*log10(|1 + (r1||c1)/r2|) with
* r2 = r2_normal in mode 0 and r2_swapped in mode 1
.param r1=999 c1=1.5932e-9 r2_normal=1 r2_swapped=12
.param swapmode=0

vdd vdd 0 dc 3.3 ac 1
r1 vdd out {r1}
c1 vdd out {c1}
r2 out 0 {r2_normal + swapmode*(r2_swapped - r2_normal)}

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
