* gigbuf amplifier, feedback open

.subckt gb_amp vdd vss inp inm out ibias swap en

xbias vdd vss ibias ptail pcas ncas nsink iabp iabn rdy off offb hold holdb gb_bias
xtmctl vdd vss swap en rdy sw swb sela selab selb selbb off offb hold holdb gb_tmctl
xcore vdd vss inp inm sw swb sela selab selb selbb ptail pcas fold_a fold_b dio gp cp gb_core
xfold vss fold_a fold_b sw swb nsink ncas dion gn cn gb_fold
xabctl vdd vss dio dion gp gn iabp iabn gb_abctl
xout vdd vss gp gn cp cn out hold holdb gb_out

* wire loads between blocks: the macro's extraction less the leaves' own (doc/wiring.md),
* rounded up to 5 fF and never below the first estimates
xw1 fold_a vss cparasitic c=40f
xw2 fold_b vss cparasitic c=40f
xw3 dio vss cparasitic c=20f
xw4 dion vss cparasitic c=20f
xw5 gp vss cparasitic c=30f
xw6 gn vss cparasitic c=30f
xw7 cp vss cparasitic c=30f
xw8 cn vss cparasitic c=30f
xw9 sw vss cparasitic c=60f
xw10 swb vss cparasitic c=65f
xw11 out vss cparasitic c=50f
xw12 ptail vss cparasitic c=40f
xw13 pcas vss cparasitic c=40f
xw14 ncas vss cparasitic c=40f
xw15 nsink vss cparasitic c=50f
xw16 iabp vss cparasitic c=30f
xw17 iabn vss cparasitic c=30f
xw18 off vss cparasitic c=40f
xw19 offb vss cparasitic c=40f
xw20 rdy vss cparasitic c=20f
xw21 hold vss cparasitic c=40f
xw22 holdb vss cparasitic c=40f
xw23 sela vss cparasitic c=75f
xw24 selab vss cparasitic c=75f
xw25 selb vss cparasitic c=65f
xw26 selbb vss cparasitic c=60f
xw27 inp vss cparasitic c=10f
xw28 ibias vss cparasitic c=60f
xw29 swap vss cparasitic c=55f
xw30 en vss cparasitic c=75f

.ends gb_amp
