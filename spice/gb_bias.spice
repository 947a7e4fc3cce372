* gigbuf bias distribution

.subckt gb_bias vdd vss ibias ptail pcas ncas nsink iabp iabn off offb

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

* power-down: the bench current goes to vss, and every line to the rail that turns
* its devices off. The ibias switch drops about 4 mV at 10 uA, far below any threshold.
* The line pulls are small, since they only hold a line that nothing else drives.
XMoff_ibias ibias off vss vss sg13_hv_nmos w=4u l=0.5u ng=1
XMoff_ptail ptail offb vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1
XMoff_pcas pcas offb vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1
XMoff_iabp iabp offb vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1
XMoff_ncas ncas off vss vss sg13_hv_nmos w=2u l=0.5u ng=1
XMoff_nsink nsink off vss vss sg13_hv_nmos w=2u l=0.5u ng=1
XMoff_iabn iabn off vss vss sg13_hv_nmos w=2u l=0.5u ng=1

.ends gb_bias
