.subckt dl_buf in out tap vdd vss

* DELAY STAGE, two equal inverters with equal loads
* lvt: narrows the tap's spread from ff to ss (about 2.0 against 2.1 for rvt)
Np1 mid in vdd vdd pmos_lvt l=20n nfin=5 ASEJ=4.6e-15 ADEJ=4.6e-15 PSEJ=0.61u PDEJ=0.61u $ 5 fins: 19.3 ps a tap at ss with 0.3 fF a fanout of wire
Nn1 mid in vss vss nmos_lvt l=20n nfin=5 ASEJ=4.6e-15 ADEJ=4.6e-15 PSEJ=0.61u PDEJ=0.61u $ 5 fins: 19.3 ps a tap at ss with 0.3 fF a fanout of wire
Np2 out mid vdd vdd pmos_lvt l=20n nfin=5 ASEJ=4.6e-15 ADEJ=4.6e-15 PSEJ=0.61u PDEJ=0.61u $ same as the first: rise and fall delays cancel
Nn2 out mid vss vss nmos_lvt l=20n nfin=5 ASEJ=4.6e-15 ADEJ=4.6e-15 PSEJ=0.61u PDEJ=0.61u $ same as the first: rise and fall delays cancel

* TAP DRIVER on mid, so tap follows in
* lvt: drives the selector trees to full swing within a 125 ps pulse at ss
* isolates the stage from the selectors, whose load changes with the code
Np3 tap mid vdd vdd pmos_lvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u $ drives a leaf of a transmission-gate tree
Nn3 tap mid vss vss nmos_lvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u $ drives a leaf of a transmission-gate tree

* DUMMY TAP DRIVER, gives out the load of mid
Np4 dummy out vdd vdd pmos_lvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u $ as the tap driver
Nn4 dummy out vss vss nmos_lvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u $ as the tap driver

* WIRE LOAD, strobe nets at 0.3 fF a fanout; out's other fanout and tap's are placed by their receivers
Cw_in in vss {0.3f*kcap*kwire}
Cw_mid mid vss {0.3f*2*kcap*kwire}
Cw_out out vss {0.3f*kcap*kwire}
Cw_dummy dummy vss {0.15f*kcap*kwire}
.ends dl_buf
