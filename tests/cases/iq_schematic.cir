* gb_out as drawn in the schematic, with a pull that shares the output's nets on another gate
.subckt gb_out vdd vss gp gn cp cn out hold holdb
XMop out gp vdd vdd sg13_hv_pmos w=40u l=0.5u ng=4
XMon out gn vss vss sg13_hv_nmos w=100u l=0.5u ng=10
XMhold_gp gp holdb vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1
XMstray out hold vss vss sg13_hv_nmos w=1u l=0.5u ng=1
.ends gb_out
