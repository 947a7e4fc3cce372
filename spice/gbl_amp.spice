* gigbuf_lv amplifier, feedback open

.subckt gbl_amp vdd vss inp inm out ibias swap en

xbias vdd vss ibias ptail ntail pcas ncas nsink iabp iabn off offb gbl_bias
xtmctl vdd vss swap en sw swb off offb gbl_tmctl
xcore vdd vss inp inm sw swb ptail ntail pcas fold_a fold_b dio gp cp gbl_core
xfold vss fold_a fold_b sw swb nsink ncas dion gn cn gbl_fold
xabctl vdd vss dio dion gp gn iabp iabn gbl_abctl
xout vdd vss gp gn cp cn out off offb gbl_out

* wire loads between blocks, estimated before the leaves are drawn
xw1 fold_a vss cparasitic c=40f
xw2 fold_b vss cparasitic c=40f
xw3 dio vss cparasitic c=20f
xw4 dion vss cparasitic c=20f
xw5 gp vss cparasitic c=30f
xw6 gn vss cparasitic c=30f
xw7 cp vss cparasitic c=30f
xw8 cn vss cparasitic c=30f
xw9 sw vss cparasitic c=60f
xw10 swb vss cparasitic c=60f
xw11 out vss cparasitic c=50f
xw12 ptail vss cparasitic c=40f
xw13 ntail vss cparasitic c=40f
xw14 pcas vss cparasitic c=40f
xw15 ncas vss cparasitic c=40f
xw16 nsink vss cparasitic c=50f
xw17 iabp vss cparasitic c=30f
xw18 iabn vss cparasitic c=30f
xw19 off vss cparasitic c=40f
xw20 offb vss cparasitic c=40f

.ends gbl_amp
