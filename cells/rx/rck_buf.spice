.subckt rck_buf in out vdd vss

* BUFFER, one a phase, for the clocks of 16 slicers (about 550 fins of gate and 24 fF of wire)
* lvt: at ss the output rises in 28 ps, against 34 ps for rvt of the same size
Np1 mid in vdd vdd pmos_lvt l=20n nfin=12 ASEJ=11.04e-15 ADEJ=11.04e-15 PSEJ=1.464u PDEJ=1.464u $ fanout 4 into the output stage
Nn1 mid in vss vss nmos_lvt l=20n nfin=12 ASEJ=11.04e-15 ADEJ=11.04e-15 PSEJ=1.464u PDEJ=1.464u $ fanout 4 into the output stage
Np2 out mid vdd vdd pmos_lvt l=20n nfin=48 ASEJ=44.16e-15 ADEJ=44.16e-15 PSEJ=5.856u PDEJ=5.856u $ 16 StrongARM clocks
Nn2 out mid vss vss nmos_lvt l=20n nfin=48 ASEJ=44.16e-15 ADEJ=44.16e-15 PSEJ=5.856u PDEJ=5.856u $ 16 StrongARM clocks

* WIRE LOAD, clock nets at 0.3 fF a fanout; out's is placed by its slicers
Cw_in in vss {0.3f*kcap*kwire}
Cw_mid mid vss {0.3f*kcap*kwire}
.ends rck_buf
