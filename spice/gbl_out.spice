* gigbuf_lv class-AB output and Miller capacitors

.subckt gbl_out vdd vss gp gn cp cn out off offb

* output devices, 56 uA at rest at tt. The PMOS is sized for about 0.3 V of Vsg at ff, 105 C
* and its smallest current, for the stack above gp. The NMOS is long and narrow, so that gn
* sits near 0.45 V at tt for the stack below it.
XMop out gp vdd vdd sg13_lv_pmos w=60u l=0.5u ng=6
XMon out gn vss vss sg13_lv_nmos w=8u l=1u ng=4

* cascode Miller capacitors, 3.0 pF each, 5.9 pF in all
XCmp cp out cap_cmim w=44.5u l=44.5u
XCmn cn out cap_cmim w=44.5u l=44.5u

* power-down pulls, both output devices off and out at high impedance, the Miller plates held
XMoff_gp gp offb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMoff_gn gn off vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMoff_cp cp offb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMoff_cn cn off vss vss sg13_lv_nmos w=1u l=0.13u ng=1

.ends gbl_out
