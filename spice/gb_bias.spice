* gigbuf bias distribution

.subckt gb_bias vdd vss ibias ptail pcas ncas nsink iabp iabn rdy off offb hold holdb

* bench current diode
XMref ibias ibias vss vss sg13_hv_nmos w=24u l=6u ng=3

* PMOS reference, one sixth of the tail
XMpref_n ptail ibias vss vss sg13_hv_nmos w=24u l=6u ng=3
XMpref ptail ptail vdd vdd sg13_hv_pmos w=16u l=2u ng=2

* sink gate from an eighth of a sink under a fifth of a cascode, so the replica sits at
* the sinks' Vds. A separate leg, so the pin's own wiring never reaches the sinks.
* Every nsink leg is an eighth of a sink at the sinks' length, for a ratio that tracks.
XMsink_p nsink ptail vdd vdd sg13_hv_pmos w=16u l=2u ng=2
XMsink_c nsink ncas nsrep vss sg13_hv_nmos w=16u l=0.5u ng=2
XMsink nsrep nsink vss vss sg13_hv_nmos w=96u l=12u ng=12

* NMOS cascode gate: a fifth of a cascode on a long device held in triode by the same
* gate. The triode drop (0.29 to 0.34 V) sets the sinks' Vds and follows their Vdsat
* over process and heat, which a lone diode did not.
XMncas_p ncas ptail vdd vdd sg13_hv_pmos w=16u l=2u ng=2
XMncas ncas ncas nrep vss sg13_hv_nmos w=16u l=0.5u ng=2
XMncas_b nrep ncas vss vss sg13_hv_nmos w=6.5u l=6u ng=1

* PMOS cascode gate: a fifth of a cascode on a mirror-length device in triode, whose
* drop (0.37 to 0.44 V) sits across the mirror and its swap switch
XMpcas_n pcas nsink vss vss sg13_hv_nmos w=96u l=12u ng=12
XMpcas pcas pcas prep vdd sg13_hv_pmos w=16u l=0.5u ng=2
XMpcas_t prep pcas vdd vdd sg13_hv_pmos w=8u l=4u ng=1

* translinear stack currents
XMiabp iabp nsink vss vss sg13_hv_nmos w=96u l=12u ng=12
XMiabn iabn ptail vdd vdd sg13_hv_pmos w=16u l=2u ng=2

* translinear line ramps. Released at once, the floating pair pulls gp down before gn
* comes up and out jumps by about 100 mV. Ramped over some 70 ns, the output stage turns on
* while the loop follows. Half this gate area lets out move 67 mV, 1.4 times as much 33 mV.
XMramp_p vdd iabp vdd vdd sg13_hv_pmos w=10u l=20u ng=1
XMramp_n vss iabn vss vss sg13_hv_nmos w=10u l=20u ng=1

* nsink boost, six references, until ready
XMboost boost ptail vdd vdd sg13_hv_pmos w=96u l=2u ng=12
XMboost_sw nsink rdy boost vdd sg13_hv_pmos w=8u l=0.5u ng=1

* ready detector: a sink copy of 7/6 of the replica under its own cascode, mirrored
* against one bench current, so det rises once the sinks reach 6/7 of their working current
XMrdy_copy rdyc nsink vss vss sg13_hv_nmos w=112u l=12u ng=14
XMrdy_casc rdym ncas rdyc vss sg13_hv_nmos w=16u l=0.5u ng=2
XMrdy_diode rdym rdym vdd vdd sg13_hv_pmos w=16u l=2u ng=2
XMrdy_mirror det rdym vdd vdd sg13_hv_pmos w=16u l=2u ng=2
XMrdy_ref det ibias vss vss sg13_hv_nmos w=24u l=6u ng=3

* det reset while off, and a weak pull toward not ready while on. The pull is two long
* diodes, so it draws nothing near the trip point and holds det low without a bench current.
XMrdy_reset det off vss vss sg13_hv_nmos w=2u l=0.5u ng=1
XMrdy_pull det offb rdyp vss sg13_hv_nmos w=1u l=0.5u ng=1
XMrdy_pull1 rdyp rdyp rdyq vss sg13_hv_nmos w=0.5u l=20u ng=1
XMrdy_pull2 rdyq rdyq vss vss sg13_hv_nmos w=0.5u l=20u ng=1

* rdy
XMrdy_n1 rdyb det vss vss sg13_hv_nmos w=1u l=1u ng=1
XMrdy_p1 rdyb det vdd vdd sg13_hv_pmos w=2u l=1u ng=1
XMrdy_n2 rdy rdyb vss vss sg13_hv_nmos w=2u l=0.5u ng=1
XMrdy_p2 rdy rdyb vdd vdd sg13_hv_pmos w=4u l=0.5u ng=1

* power-down: the bench current goes to vss, and every line to the rail that turns
* its devices off. The ibias switch drops about 4 mV at 10 uA, far below any threshold.
* The line pulls are small, since they only hold a line that nothing else drives. The
* translinear lines stay held until ready, so their pulls carry the 10 uA legs meanwhile.
XMoff_ibias ibias off vss vss sg13_hv_nmos w=4u l=0.5u ng=1
XMoff_ptail ptail offb vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1
XMoff_pcas pcas offb vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1
XMhold_iabp iabp holdb vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1
XMoff_ncas ncas off vss vss sg13_hv_nmos w=2u l=0.5u ng=1
XMoff_nsink nsink off vss vss sg13_hv_nmos w=2u l=0.5u ng=1
XMhold_iabn iabn hold vss vss sg13_hv_nmos w=2u l=0.5u ng=1

.ends gb_bias
