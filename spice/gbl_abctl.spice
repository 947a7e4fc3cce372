* gigbuf_lv Monticelli class-AB control

.subckt gbl_abctl vdd vss dio dion gp gn iabp iabn

* floating class-AB pair, about 9 uA (PMOS) and 25 uA (NMOS) at rest. The PMOS runs sparse,
* so that the PMOS stack keeps room for the iabp source at 1.08 V.
XMabp gn iabp gp vdd sg13_lv_pmos w=80u l=0.5u ng=16
XMabn gp iabn gn vss sg13_lv_nmos w=20u l=0.5u ng=4

* floating source in the diode branch, the PMOS nearly off and the NMOS at twice the pair's
XMfp dion iabp dio vdd sg13_lv_pmos w=80u l=0.5u ng=16
XMfn dio iabn dion vss sg13_lv_nmos w=40u l=0.5u ng=8

* PMOS stack at 5 uA: 7/60 of the output PMOS, trimmed for 56 uA at tt, then half the
* floating PMOS
XMsp1 xp xp vdd vdd sg13_lv_pmos w=7u l=0.5u ng=1
XMsp2 iabp iabp xp vdd sg13_lv_pmos w=40u l=0.5u ng=8

* NMOS stack at 5 uA: a tenth of the output NMOS, then a quarter of the floating NMOS
XMsn1 xn xn vss vss sg13_lv_nmos w=0.8u l=1u ng=1
XMsn2 iabn iabn xn vss sg13_lv_nmos w=5u l=0.5u ng=1

.ends gbl_abctl
