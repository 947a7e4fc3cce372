* gigbuf pin buffers: enable, test-mode swap and the output hold

.subckt gb_tmctl vdd vss swap en rdy sw swb sela selab selb selbb off offb hold holdb

* weak pull-downs, 4 to 12 uA with the pin high, so an open en means off and an open
* swap the normal mode. The swap pull-down is gated by offb, so that swap held high
* draws nothing while the buffer is off.
XMen_pull en vdd vss vss sg13_hv_nmos w=0.5u l=20u ng=1
XMswap_pull swap offb vss vss sg13_hv_nmos w=0.5u l=20u ng=1

* en Schmitt trigger, enq low while en is high
* Long devices keep the shoot-through of a slow en edge under 80 uA, and the feedback pair
* at the size of the stacks gives 0.8 to 0.96 V of hysteresis over the corners.
XMstp1 stp en vdd vdd sg13_hv_pmos w=2u l=2u ng=1
XMstp2 enq en stp vdd sg13_hv_pmos w=2u l=2u ng=1
XMstpf stp enq vss vdd sg13_hv_pmos w=2u l=2u ng=1
XMstn1 stn en vss vss sg13_hv_nmos w=1u l=2u ng=1
XMstn2 enq en stn vss sg13_hv_nmos w=1u l=2u ng=1
XMstnf stn enq vdd vss sg13_hv_nmos w=1u l=2u ng=1

* offb, high while the buffer is on
XMoffbn offb enq vss vss sg13_hv_nmos w=2u l=0.5u ng=1
XMoffbp offb enq vdd vdd sg13_hv_pmos w=4u l=0.5u ng=1

* off, high while the buffer is off
XMoffn off offb vss vss sg13_hv_nmos w=2u l=0.5u ng=1
XMoffp off offb vdd vdd sg13_hv_pmos w=4u l=0.5u ng=1

* hold = not (rdy and offb): output, translinear lines and feedback gate held until the sinks are ready
XMholdp_r hold rdy vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1
XMholdp_e hold offb vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1
XMholdn_r hold rdy holdm vss sg13_hv_nmos w=2u l=0.5u ng=1
XMholdn_e holdm offb vss vss sg13_hv_nmos w=2u l=0.5u ng=1

* holdb
XMholdbn holdb hold vss vss sg13_hv_nmos w=2u l=0.5u ng=1
XMholdbp holdb hold vdd vdd sg13_hv_pmos w=4u l=0.5u ng=1

* swb = not (swap and offb). A swap pin left floating while off then draws nothing
* through this gate, and the switches rest in the normal mode.
XMswbp swb swap vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1
XMswbp_en swb offb vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1
XMswbn swb swap swbm vss sg13_hv_nmos w=2u l=0.5u ng=1
XMswbn_en swbm offb vss vss sg13_hv_nmos w=2u l=0.5u ng=1

* sw = swap and offb
XMswn sw swb vss vss sg13_hv_nmos w=2u l=0.5u ng=1
XMswp sw swb vdd vdd sg13_hv_pmos w=4u l=0.5u ng=1

* gate selectors: the pair's feedback gate takes inm only while hold is low
* selab = not (sw and holdb)
XMselap_s selab sw vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1
XMselap_f selab holdb vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1
XMselan_s selab sw selam vss sg13_hv_nmos w=2u l=0.5u ng=1
XMselan_f selam holdb vss vss sg13_hv_nmos w=2u l=0.5u ng=1
XMselan sela selab vss vss sg13_hv_nmos w=2u l=0.5u ng=1
XMselap sela selab vdd vdd sg13_hv_pmos w=4u l=0.5u ng=1

* selbb = not (swb and holdb)
XMselbp_s selbb swb vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1
XMselbp_f selbb holdb vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1
XMselbn_s selbb swb selbm vss sg13_hv_nmos w=2u l=0.5u ng=1
XMselbn_f selbm holdb vss vss sg13_hv_nmos w=2u l=0.5u ng=1
XMselbn selb selbb vss vss sg13_hv_nmos w=2u l=0.5u ng=1
XMselbp selb selbb vdd vdd sg13_hv_pmos w=4u l=0.5u ng=1

.ends gb_tmctl
