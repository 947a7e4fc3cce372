* gigbuf class-AB output and Miller capacitors

.subckt gb_out vdd vss gp gn cp cn out hold holdb

* output devices, 150 uA at rest. The PMOS is narrow so that its Vsg at its smallest
* current (about 100 uA at 0.3 V out) keeps 100 mV on both the mirror and the PMOS cascode
* above gp at ff, 105 C. The NMOS keeps 100 mV at 0.3 V out and 250 uA.
XMop out gp vdd vdd sg13_hv_pmos w=40u l=0.5u ng=4
XMon out gn vss vss sg13_hv_nmos w=100u l=0.5u ng=10

* cascode Miller capacitors, 4.2 pF each, bottom plate on the output
XCmp cp out cap_cmim w=53u l=53u
XCmn cn out cap_cmim w=53u l=53u

* hold pulls, both output devices off and out at high impedance while off and until the
* sinks are ready. Small, so they add only a few fF to the output gates. gn holds the
* 100 um output NMOS against the 40 um PMOS on gp, so its pull is twice as wide and both
* devices turn off together, where a gn pull like gp's let out dip by 13 mV at power-down.
XMhold_gp gp holdb vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1
XMhold_gn gn hold vss vss sg13_hv_nmos w=4u l=0.5u ng=1

* Miller plate clamps. A floating plate follows the bus while the buffer is off, and on
* wake the cascode pulls it back through the capacitor, which kicks out by up to 170 mV.
XMhold_cp cp holdb vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1
XMhold_cn cn hold vss vss sg13_hv_nmos w=2u l=0.5u ng=1

.ends gb_out
