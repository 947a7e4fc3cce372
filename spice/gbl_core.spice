* gigbuf_lv input core: both pairs with their tails, shared gate switches, load mirror and its swap switches

.subckt gbl_core vdd vss inp inm sw swb ptail ntail pcas fold_a fold_b dio gp cp

* PMOS pair and tail, 11 uA at tt. The tail is short and wide for a Vdsat near 0.15 V, so that
* the pair reaches as high as it can at 1.08 V.
XMptail ptail_s ptail vdd vdd sg13_lv_pmos w=20u l=1u ng=4
XMpa fold_a ga ptail_s vdd sg13_lv_pmos w=40u l=1u ng=8
XMpb fold_b gb ptail_s vdd sg13_lv_pmos w=40u l=1u ng=8

* NMOS pair and tail, 12 uA at tt, near 0.15 uA/um so that it turns on as low as it can.
* The drains land crossed on the mirror drains: ga on mb, gb on ma. mb is the output side
* while sw is low, so both pairs push gp the same way; landed on ma, the follower latches.
XMntail ntail_s ntail vss vss sg13_lv_nmos w=4u l=2u ng=1
XMna mb ga ntail_s vss sg13_lv_nmos w=40u l=1u ng=8
XMnb ma gb ntail_s vss sg13_lv_nmos w=40u l=1u ng=8

* gate switches shared by both pairs, three times 10/0.13 and 20/0.13 um, which read
* 0.47 kOhm at mid-supply at tt but about 3 kOhm at ss, 0 C and 1.08 V
* ga takes inp while sw is low, inm while it is high; gb the other way.
XMgan inp swb ga vss sg13_lv_nmos w=30u l=0.13u ng=6
XMgap inp sw ga vdd sg13_lv_pmos w=60u l=0.13u ng=12
XMgdn inm sw ga vss sg13_lv_nmos w=30u l=0.13u ng=6
XMgdp inm swb ga vdd sg13_lv_pmos w=60u l=0.13u ng=12
XMgbn inm swb gb vss sg13_lv_nmos w=30u l=0.13u ng=6
XMgbp inm sw gb vdd sg13_lv_pmos w=60u l=0.13u ng=12
XMgcn inp sw gb vss sg13_lv_nmos w=30u l=0.13u ng=6
XMgcp inp swb gb vdd sg13_lv_pmos w=60u l=0.13u ng=12

* load mirror, 40 uA each at tt (a branch plus half the NMOS tail), gates on the diode-side
* cascode drain. Long, because the gain rests on the summing node's resistance.
XMma ma dio vdd vdd sg13_lv_pmos w=80u l=2u ng=16
XMmb mb dio vdd vdd sg13_lv_pmos w=80u l=2u ng=16

* mirror swap switches at the cascode sources
XMsad cpd sw ma vdd sg13_lv_pmos w=16u l=0.13u ng=4
XMsbo cp sw mb vdd sg13_lv_pmos w=16u l=0.13u ng=4
XMsao cp swb ma vdd sg13_lv_pmos w=16u l=0.13u ng=4
XMsbd cpd swb mb vdd sg13_lv_pmos w=16u l=0.13u ng=4

* PMOS cascodes, 35 uA, wide for gm (gain margin), cp takes the Miller current
XMcd dio pcas cpd vdd sg13_lv_pmos w=120u l=1u ng=24
XMco gp pcas cp vdd sg13_lv_pmos w=120u l=1u ng=24

.ends gbl_core
