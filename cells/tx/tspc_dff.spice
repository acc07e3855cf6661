.subckt tspc_dff d ck q vdd vss
* INPUT LATCH, TRANSPARENT WHILE CK LOW
Np1 n1 d vdd vdd pmos_rvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u $ data pull-up
Np2 a ck n1 vdd pmos_rvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u $ in series, same fins
Nn1 a d vss vss nmos_rvt l=20n nfin=1 ASEJ=9.2e-16 ADEJ=9.2e-16 PSEJ=0.122u PDEJ=0.122u $ one fin, slow a fall eases hold
* PRECHARGED STAGE, EVALUATES WHILE CK HIGH
* The two clocked feet are lvt to switch early on the 25 ps phase edges; they conduct only
* while ck is high, when no node they guard is floating, so their leakage does not matter.
Np3 b ck vdd vdd pmos_rvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u $ precharge, 250 ps to do it
Nn2 b a n2 vss nmos_rvt l=20n nfin=8 ASEJ=7.36e-15 ADEJ=7.36e-15 PSEJ=0.976u PDEJ=0.976u $ fast b fall: clock to q
Nn3 n2 ck vss vss nmos_lvt l=20n nfin=8 ASEJ=7.36e-15 ADEJ=7.36e-15 PSEJ=0.976u PDEJ=0.976u $ lvt foot: turns on early on a slow clock edge
* OUTPUT LATCH, TRANSPARENT WHILE CK HIGH
Np4 qb b vdd vdd pmos_rvt l=20n nfin=7 ASEJ=6.44e-15 ADEJ=6.44e-15 PSEJ=0.854u PDEJ=0.854u $ qb rise, the slower edge
Nn4 qb b n3 vss nmos_rvt l=20n nfin=5 ASEJ=4.6e-15 ADEJ=4.6e-15 PSEJ=0.61u PDEJ=0.61u $ stack, below stage two
Nn5 n3 ck vss vss nmos_lvt l=20n nfin=5 ASEJ=4.6e-15 ADEJ=4.6e-15 PSEJ=0.61u PDEJ=0.61u $ lvt foot: turns on early on a slow clock edge
* QB KEEPER, OFF WHILE STAGE THREE DRIVES
Npk1 k1 q vdd vdd pmos_rvt l=20n nfin=1 ASEJ=9.2e-16 ADEJ=9.2e-16 PSEJ=0.122u PDEJ=0.122u $ keeps qb high
Npk2 qb ck k1 vdd pmos_rvt l=20n nfin=1 ASEJ=9.2e-16 ADEJ=9.2e-16 PSEJ=0.122u PDEJ=0.122u $ only while ck low
Nnk1 qb q k2 vss nmos_rvt l=20n nfin=1 ASEJ=9.2e-16 ADEJ=9.2e-16 PSEJ=0.122u PDEJ=0.122u $ keeps qb low
Nnk2 k2 b vss vss nmos_rvt l=20n nfin=1 ASEJ=9.2e-16 ADEJ=9.2e-16 PSEJ=0.122u PDEJ=0.122u $ b high whenever qb low
* OUTPUT INVERTER
Nn6 q qb vss vss nmos_rvt l=20n nfin=6 ASEJ=5.52e-15 ADEJ=5.52e-15 PSEJ=0.732u PDEJ=0.732u $ drives ldmux or cml input
Np6 q qb vdd vdd pmos_rvt l=20n nfin=8 ASEJ=7.36e-15 ADEJ=7.36e-15 PSEJ=0.976u PDEJ=0.976u $ rise matched to fall
* WIRE LOAD
Cn1 n1 vss {0.15f*kcap*kwire}
Ca a vss {0.15f*kcap*kwire}
Cb b vss {0.15f*kcap*kwire}
Cn2 n2 vss {0.15f*kcap*kwire}
Cqb qb vss {0.15f*kcap*kwire}
Cn3 n3 vss {0.15f*kcap*kwire}
Ck1 k1 vss {0.15f*kcap*kwire}
Ck2 k2 vss {0.15f*kcap*kwire}
Cq q vss {0.15f*kcap*kwire}
Cck ck vss {0.3f*5*kcap*kwire} $ five clocked devices
.ends tspc_dff
