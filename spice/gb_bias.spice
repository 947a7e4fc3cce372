* gigbuf bias distribution

.subckt gb_bias vdd vss ibias ptail pcas ncas nsink iabp iabn

* bench current diode, three sink fingers (one eighth of a sink)
XMref ibias ibias vss vss sg13_hv_nmos w=24u l=6u ng=3

* PMOS reference, one sixth of the tail
XMpref_n ptail ibias vss vss sg13_hv_nmos w=24u l=6u ng=3
XMpref ptail ptail vdd vdd sg13_hv_pmos w=16u l=2u ng=2

* sink gate, a separate diode so the pin's own wiring never reaches the sinks
XMsink_p nsink ptail vdd vdd sg13_hv_pmos w=16u l=2u ng=2
XMsink nsink nsink vss vss sg13_hv_nmos w=24u l=6u ng=3

* NMOS cascode gate, sized to leave about 0.37 V across the sinks
XMncas_p ncas ptail vdd vdd sg13_hv_pmos w=16u l=2u ng=2
XMncas ncas ncas vss vss sg13_hv_nmos w=1u l=1.8u ng=1

* PMOS cascode gate, sized to leave about 0.33 V across the mirror
XMpcas_n pcas nsink vss vss sg13_hv_nmos w=24u l=6u ng=3
XMpcas pcas pcas vdd vdd sg13_hv_pmos w=2u l=1u ng=1

* translinear stack currents
XMiabp iabp nsink vss vss sg13_hv_nmos w=24u l=6u ng=3
XMiabn iabn ptail vdd vdd sg13_hv_pmos w=16u l=2u ng=2

.ends gb_bias
