* gigbuf_lv summing sinks, their swap switches and the NMOS cascodes

.subckt gbl_fold vss fold_a fold_b sw swb nsink ncas dion gn cn

* sinks, 40 uA each at tt (a branch plus half the PMOS tail), long for their output
* resistance, which sets the gain
XMsa fold_a nsink vss vss sg13_lv_nmos w=70u l=4u ng=14
XMsb fold_b nsink vss vss sg13_lv_nmos w=70u l=4u ng=14

* swap switches at the cascode sources
XMsao cn swb fold_a vss sg13_lv_nmos w=8u l=0.13u ng=2
XMsbd cnd swb fold_b vss sg13_lv_nmos w=8u l=0.13u ng=2
XMsad cnd sw fold_a vss sg13_lv_nmos w=8u l=0.13u ng=2
XMsbo cn sw fold_b vss sg13_lv_nmos w=8u l=0.13u ng=2

* NMOS cascodes, 35 uA near weak inversion for gm. Long, since at the 0.2 V they are left
* sg13_lv NMOS reach only about 25 of gm/gds. cn takes the Miller current.
XMcd dion ncas cnd vss sg13_lv_nmos w=160u l=2u ng=32
XMco gn ncas cn vss sg13_lv_nmos w=160u l=2u ng=32

.ends gbl_fold
