* gigbuf class-AB output and Miller capacitors

.subckt gb_out vdd vss gp gn cp cn out off offb

* output devices, 150 uA at rest. The PMOS is narrow so that its Vsg at its smallest
* current (about 100 uA at 0.3 V out) keeps 100 mV on both the mirror and the PMOS cascode
* above gp at ff, 105 C. The NMOS keeps 100 mV at 0.3 V out and 250 uA.
XMop out gp vdd vdd sg13_hv_pmos w=40u l=0.5u ng=4
XMon out gn vss vss sg13_hv_nmos w=100u l=0.5u ng=10

* cascode Miller capacitors, 4.2 pF each, bottom plate on the output
XCmp cp out cap_cmim w=53u l=53u
XCmn cn out cap_cmim w=53u l=53u

* power-down pulls, both output devices off and out at high impedance. Small, so
* they add only a few fF to the output gates.
XMoff_gp gp offb vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1
XMoff_gn gn off vss vss sg13_hv_nmos w=2u l=0.5u ng=1

.ends gb_out
