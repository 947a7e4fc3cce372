* gigbuf input core: tail, pair, gate switches, load mirror and its swap switches

.subckt gb_core vdd vss inp inm sw swb sela selab selb selbb ptail pcas fold_a fold_b dio gp cp

* tail, 60 uA at six times the bias diode, drawn as two ng=6 halves beside the PMOS gate switches
XMtail tail ptail vdd vdd sg13_hv_pmos w=96u l=2u ng=12

* input pair, 30 uA each, gm/Id about 11. WL = 960 um2, four times the first area at the
* same W/L, because at 105 C its flicker set the input noise
* drawn as eight 40u ng=4 units each, ABBAABBA over BAABBAAB in the tail well (LVS merges the units)
XMpa fold_a ga tail tail sg13_hv_pmos w=320u l=3u ng=32
XMpb fold_b gb tail tail sg13_hv_pmos w=320u l=3u ng=32

* gate switches, a two-way selector on each pair gate (550 Ohm at 1.6 V in, ss_hot). With
* 2.6 pF of pair gate behind them, this keeps the gate pole above 24 times the unity-gain
* frequency. ga takes inm while sela is high and gb while selb is high. While the loop is
* held, both take inp, so that the tail coming up never kicks out through the pair's gate.
XMgan inp selab ga vss sg13_hv_nmos w=15u l=0.5u ng=2
XMgap inp sela ga vdd sg13_hv_pmos w=16u l=0.5u ng=2
XMgdn inm sela ga vss sg13_hv_nmos w=15u l=0.5u ng=2
XMgdp inm selab ga vdd sg13_hv_pmos w=16u l=0.5u ng=2
XMgbn inm selb gb vss sg13_hv_nmos w=15u l=0.5u ng=2
XMgbp inm selbb gb vdd sg13_hv_pmos w=16u l=0.5u ng=2
XMgcn inp selbb gb vss sg13_hv_nmos w=15u l=0.5u ng=2
XMgcp inp selb gb vdd sg13_hv_pmos w=16u l=0.5u ng=2

* load mirror, 50 uA each, gates on the diode-side cascode drain. W/L = 40 gives a Vdsat near
* 0.27 V at 105 C and at least 129 mV of margin at every corner. The area is as large as the
* phase margin allows (60 deg at ff_cold, 30 pF), for flicker.
* drawn as six 28.5u ng=3 units each, ABBAAB over BAABBA
XMma ma dio vdd vdd sg13_hv_pmos w=171u l=4.275u ng=18
XMmb mb dio vdd vdd sg13_hv_pmos w=171u l=4.275u ng=18

* mirror swap switches at the cascode sources, 17 to 20 mV at 50 uA
XMsad cpd sw ma vdd sg13_hv_pmos w=20u l=0.5u ng=2
XMsbo cp sw mb vdd sg13_hv_pmos w=20u l=0.5u ng=2
XMsao cp swb ma vdd sg13_hv_pmos w=20u l=0.5u ng=2
XMsbd cpd swb mb vdd sg13_hv_pmos w=20u l=0.5u ng=2

* PMOS cascodes, wide for gm (gain margin), cp takes the Miller current
XMcd dio pcas cpd vdd sg13_hv_pmos w=80u l=0.5u ng=8
XMco gp pcas cp vdd sg13_hv_pmos w=80u l=0.5u ng=8

.ends gb_core
