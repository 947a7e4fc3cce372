* gigbuf pin buffers: test-mode swap and enable

.subckt gb_tmctl vdd vss swap en sw swb off offb

* weak pull-downs, 4 to 12 uA with the pin high, so an open en means off and an open
* swap the normal mode. The swap pull-down is gated by offb, so that swap held high
* draws nothing while the buffer is off.
XMen_pull en vdd vss vss sg13_hv_nmos w=0.5u l=20u ng=1
XMswap_pull swap offb vss vss sg13_hv_nmos w=0.5u l=20u ng=1

* off = not en, high while the buffer is off
XMoffn off en vss vss sg13_hv_nmos w=1u l=0.5u ng=1
XMoffp off en vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1

* offb, stronger because it drives every power-down switch of gb_bias and gb_out
XMoffbn offb off vss vss sg13_hv_nmos w=2u l=0.5u ng=1
XMoffbp offb off vdd vdd sg13_hv_pmos w=4u l=0.5u ng=1

* swb = not (swap and en). A swap pin left floating while off then draws nothing
* through this gate, and the switches rest in the normal mode.
XMswbp swb swap vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1
XMswbp_en swb offb vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1
XMswbn swb swap swbm vss sg13_hv_nmos w=2u l=0.5u ng=1
XMswbn_en swbm offb vss vss sg13_hv_nmos w=2u l=0.5u ng=1

* sw = swap and en
XMswn sw swb vss vss sg13_hv_nmos w=2u l=0.5u ng=1
XMswp sw swb vdd vdd sg13_hv_pmos w=4u l=0.5u ng=1

.ends gb_tmctl
