* gigbuf folding sinks, their swap switches and the NMOS cascodes

.subckt gb_fold vss fold_a fold_b sw swb nsink ncas dion gn cn

* folding sinks, 80 uA each (whole tail plus margin). W/L = 64 gives a Vdsat near 0.21 V
* at 105 C. Long for matching and flicker, since the boost in gb_bias carries the wake.
XMsa fold_a nsink vss vss sg13_hv_nmos w=768u l=12u ng=96
XMsb fold_b nsink vss vss sg13_hv_nmos w=768u l=12u ng=96

* swap switches at the cascode sources, about 140 Ohm, 7 mV at 50 uA
XMsao cn swb fold_a vss sg13_hv_nmos w=20u l=0.5u ng=2
XMsbd cnd swb fold_b vss sg13_hv_nmos w=20u l=0.5u ng=2
XMsad cnd sw fold_a vss sg13_hv_nmos w=20u l=0.5u ng=2
XMsbo cn sw fold_b vss sg13_hv_nmos w=20u l=0.5u ng=2

* NMOS cascodes, wide for gm (gain margin) and a Vdsat near 0.16 V, cn takes the Miller current
XMcd dion ncas cnd vss sg13_hv_nmos w=80u l=0.5u ng=8
XMco gn ncas cn vss sg13_hv_nmos w=80u l=0.5u ng=8

.ends gb_fold
