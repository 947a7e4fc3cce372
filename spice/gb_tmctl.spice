* gigbuf test-mode pin buffer

.subckt gb_tmctl vdd vss swap sw swb

* weak pull-down, 4 to 8 uA with the pin high, so an open pin means normal mode
XMpull swap vdd vss vss sg13_hv_nmos w=0.5u l=20u ng=1

* swb = not swap
XMinv1n swb swap vss vss sg13_hv_nmos w=1u l=0.5u ng=1
XMinv1p swb swap vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1

* sw = swap
XMinv2n sw swb vss vss sg13_hv_nmos w=2u l=0.5u ng=1
XMinv2p sw swb vdd vdd sg13_hv_pmos w=4u l=0.5u ng=1

.ends gb_tmctl
