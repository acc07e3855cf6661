.subckt dl_buf in out tap vdd vss

* DELAY STAGE, two equal inverters with equal loads
* lvt: narrows the tap's spread from ff to ss (about 2.0 against 2.1 for rvt)
Np1 mid in vdd vdd pmos_lvt l=20n nfin=6 ASEJ=5.52e-15 ADEJ=5.52e-15 PSEJ=0.732u PDEJ=0.732u $ 6 fins: 18.7 ps a tap at ss, 24.0 ps with every wire load doubled
Nn1 mid in vss vss nmos_lvt l=20n nfin=6 ASEJ=5.52e-15 ADEJ=5.52e-15 PSEJ=0.732u PDEJ=0.732u $ 6 fins: 18.7 ps a tap at ss, 24.0 ps with every wire load doubled
Np2 out mid vdd vdd pmos_lvt l=20n nfin=6 ASEJ=5.52e-15 ADEJ=5.52e-15 PSEJ=0.732u PDEJ=0.732u $ same as the first: rise and fall delays cancel
Nn2 out mid vss vss nmos_lvt l=20n nfin=6 ASEJ=5.52e-15 ADEJ=5.52e-15 PSEJ=0.732u PDEJ=0.732u $ same as the first: rise and fall delays cancel

* TAP DRIVER on mid, so tap follows in
* lvt: drives the selector trees to full swing within a 125 ps pulse at ss
* isolates the stage from the selectors, whose load changes with the code
Np3 tap mid vdd vdd pmos_lvt l=20n nfin=3 ASEJ=2.76e-15 ADEJ=2.76e-15 PSEJ=0.366u PDEJ=0.366u $ 3 fins: tree edges fast enough that the strobe keeps its high time through the selectors
Nn3 tap mid vss vss nmos_lvt l=20n nfin=3 ASEJ=2.76e-15 ADEJ=2.76e-15 PSEJ=0.366u PDEJ=0.366u $ 3 fins: tree edges fast enough that the strobe keeps its high time through the selectors

* DUMMY TAP DRIVER, gives out the load of mid
Np4 dummy out vdd vdd pmos_lvt l=20n nfin=3 ASEJ=2.76e-15 ADEJ=2.76e-15 PSEJ=0.366u PDEJ=0.366u $ as the tap driver
Nn4 dummy out vss vss nmos_lvt l=20n nfin=3 ASEJ=2.76e-15 ADEJ=2.76e-15 PSEJ=0.366u PDEJ=0.366u $ as the tap driver

* WIRE LOAD, strobe nets at 0.3 fF a fanout; out's other fanout and tap's are placed by their receivers
Cw_in in vss {0.3f*kcap*kwire}
Cw_mid mid vss {0.3f*2*kcap*kwire}
Cw_out out vss {0.3f*kcap*kwire}
Cw_dummy dummy vss {0.15f*kcap*kwire}
.ends dl_buf
