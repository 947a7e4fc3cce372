* gb_out as an extraction writes it: one device a finger, either way round, a long line continued
.subckt gb_out vdd vss gp gn cp cn out hold holdb
X0 vss gn out vss sg13_hv_nmos w=10u l=0.5u
X1 out gn vss vss sg13_hv_nmos
+ w=10u l=0.5u
X3 out gp vdd vdd sg13_hv_pmos w=10u l=0.5u
X4 cp holdb vdd vdd sg13_hv_pmos w=2u l=0.5u
X6 vdd gp out vdd sg13_hv_pmos w=10u l=0.5u
X7 gn hold vss vss sg13_hv_nmos w=4u l=0.5u
X11 cn out cap_cmim l=53u w=53u
.ends gb_out
.subckt gb_fold vss fold_a fold_b sw swb nsink ncas dion gn cn
X0 cn sw fold_b vss sg13_hv_nmos w=10u l=0.5u
.ends gb_fold
