* gigbuf Monticelli class-AB control

.subckt gb_abctl vdd vss dio dion gp gn iabp iabn

* floating class-AB pair, 20 uA (PMOS) and 30 uA (NMOS) at rest
XMabp gn iabp gp vdd sg13_hv_pmos w=10u l=0.5u ng=5
XMabn gp iabn gn vss sg13_hv_nmos w=5u l=0.5u ng=5

* floating source in the diode branch. dio sits below gp, so the PMOS half is nearly off
* and the NMOS half, twice the pair's NMOS, carries the 50 uA with dion close to gn.
XMfp dion iabp dio vdd sg13_hv_pmos w=10u l=0.5u ng=5
XMfn dio iabn dion vss sg13_hv_nmos w=10u l=0.5u ng=10

* PMOS stack: an eleventh of the output PMOS in width for a fifteenth of its current,
* because it sits at 0.75 V of Vds against 1.65 V; then two fifths of the floating PMOS
XMsp1 xp xp vdd vdd sg13_hv_pmos w=3.5u l=0.5u ng=1
XMsp2 iabp iabp xp vdd sg13_hv_pmos w=4u l=0.5u ng=2

* NMOS stack: a fourteenth of the output NMOS, trimmed the same way to 150 uA at tt, then
* two fifths of the floating NMOS
XMsn1 xn xn vss vss sg13_hv_nmos w=7u l=0.5u ng=1
XMsn2 iabn iabn xn vss sg13_hv_nmos w=2u l=0.5u ng=2

.ends gb_abctl
