* gigbuf folding sinks, their swap switches and the NMOS cascodes

.subckt gb_fold vss fold_a fold_b sw swb nsink ncas dion gn cn

* folding sinks, 80 uA each (the whole tail plus margin), Vdsat about 0.22 V, long for matching
XMsa fold_a nsink vss vss sg13_hv_nmos w=192u l=6u ng=24
XMsb fold_b nsink vss vss sg13_hv_nmos w=192u l=6u ng=24

* swap switches at the cascode sources, about 180 Ohm, 9 mV at 50 uA
XMsao cn swb fold_a vss sg13_hv_nmos w=10u l=0.5u ng=2
XMsbd cnd swb fold_b vss sg13_hv_nmos w=10u l=0.5u ng=2
XMsad cnd sw fold_a vss sg13_hv_nmos w=10u l=0.5u ng=2
XMsbo cn sw fold_b vss sg13_hv_nmos w=10u l=0.5u ng=2

* NMOS cascodes, wide for gm (gain margin), cn takes the Miller current
XMcd dion ncas cnd vss sg13_hv_nmos w=40u l=0.5u ng=4
XMco gn ncas cn vss sg13_hv_nmos w=40u l=0.5u ng=4

.ends gb_fold
