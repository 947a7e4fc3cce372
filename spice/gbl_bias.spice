* gigbuf_lv bias distribution

.subckt gbl_bias vdd vss ibias ptail ntail pcas ncas nsink iabp iabn off offb

* bench current diode, 10 uA
XMref ibias ibias vss vss sg13_lv_nmos w=4u l=2u ng=1

* PMOS tail gate, a copy of the tail at its 10 uA
XMpref_n ptail ibias vss vss sg13_lv_nmos w=4u l=2u ng=1
XMpref ptail ptail vdd vdd sg13_lv_pmos w=20u l=1u ng=4

* the 5 uA legs, half the tail each
XMntail_p ntail ptail vdd vdd sg13_lv_pmos w=10u l=1u ng=2
XMsink_p nsink ptail vdd vdd sg13_lv_pmos w=10u l=1u ng=2
XMncas_p ncas ptail vdd vdd sg13_lv_pmos w=10u l=1u ng=2
XMiabn iabn ptail vdd vdd sg13_lv_pmos w=10u l=1u ng=2

* NMOS tail gate, half the tail
XMntail ntail ntail vss vss sg13_lv_nmos w=2u l=2u ng=1

* sink gate from a seventh of a sink under its own cascode, so the copy sits at the sinks' Vds
XMsink_c nsink ncas nsrep vss sg13_lv_nmos w=25u l=2u ng=5
XMsink nsrep nsink vss vss sg13_lv_nmos w=10u l=4u ng=2

* NMOS cascode gate: a diode over a long device in triode, whose drop sets the sinks' Vds
XMncas ncas ncas nrep vss sg13_lv_nmos w=20u l=2u ng=4
XMncas_b nrep ncas vss vss sg13_lv_nmos w=1.5u l=4u ng=1

* PMOS cascode gate, the same way across the mirror and its swap switch
XMpcas_n pcas nsink vss vss sg13_lv_nmos w=10u l=4u ng=2
XMpcas pcas pcas prep vdd sg13_lv_pmos w=20u l=1u ng=4
XMpcas_t prep pcas vdd vdd sg13_lv_pmos w=3u l=2u ng=1

* iabp source, a seventh of a sink
XMiabp iabp nsink vss vss sg13_lv_nmos w=10u l=4u ng=2

* power-down: the bench current to vss, every line to the rail that turns its devices off
XMoff_ibias ibias off vss vss sg13_lv_nmos w=4u l=0.13u ng=1
XMoff_ptail ptail offb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMoff_pcas pcas offb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMoff_iabp iabp offb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMoff_ntail ntail off vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMoff_ncas ncas off vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMoff_nsink nsink off vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMoff_iabn iabn off vss vss sg13_lv_nmos w=1u l=0.13u ng=1

.ends gbl_bias
