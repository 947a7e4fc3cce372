* gigbuf class-AB output and Miller capacitors

.subckt gb_out vdd vss gp gn cp cn out

* output devices, 150 uA at rest, ten times the stack diodes in width
XMop out gp vdd vdd sg13_hv_pmos w=150u l=0.5u ng=15
XMon out gn vss vss sg13_hv_nmos w=60u l=0.5u ng=15

* cascode Miller capacitors, 5.2 pF each, bottom plate on the output
XCmp cp out cap_cmim w=59u l=59u
XCmn cn out cap_cmim w=59u l=59u

.ends gb_out
