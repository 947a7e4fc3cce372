* gigbuf_lv pin buffers: enable and test-mode swap

.subckt gbl_tmctl vdd vss swap en sw swb off offb

* weak pull-downs, so an open en means off and an open swap the normal mode. The swap
* pull-down is gated by offb, so that swap held high draws nothing while the buffer is off.
XMen_pull en vdd vss vss sg13_lv_nmos w=0.15u l=10u ng=1
XMswap_pull swap offb vss vss sg13_lv_nmos w=0.15u l=10u ng=1

* en input inverter, long so that a slow en edge draws little
XMenp enq en vdd vdd sg13_lv_pmos w=1u l=1u ng=1
XMenn enq en vss vss sg13_lv_nmos w=0.5u l=1u ng=1

* offb, high while the buffer is on
XMoffbp offb enq vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMoffbn offb enq vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* off, high while the buffer is off
XMoffp off offb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMoffn off offb vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* swb = not (swap and offb), so that the switches rest in the normal mode while off
XMswbp swb swap vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMswbp_en swb offb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMswbn swb swap swbm vss sg13_lv_nmos w=1u l=0.13u ng=1
XMswbn_en swbm offb vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* sw
XMswp sw swb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMswn sw swb vss vss sg13_lv_nmos w=1u l=0.13u ng=1

.ends gbl_tmctl
