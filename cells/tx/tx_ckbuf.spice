.subckt tx_ckbuf in out vdd vss
* INPUT, FINGERS MIRROR ONE TSPC_DFF CLOCK PIN
Np1a x1 in vdd vdd pmos_rvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u $ as dff Np2
Np1b x1 in vdd vdd pmos_rvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u $ as dff Np3
Np1c x1 in vdd vdd pmos_rvt l=20n nfin=1 ASEJ=9.2e-16 ADEJ=9.2e-16 PSEJ=0.122u PDEJ=0.122u $ as dff Npk2
Nn1a x1 in vss vss nmos_lvt l=20n nfin=8 ASEJ=7.36e-15 ADEJ=7.36e-15 PSEJ=0.976u PDEJ=0.976u $ as dff Nn3
Nn1b x1 in vss vss nmos_lvt l=20n nfin=5 ASEJ=4.6e-15 ADEJ=4.6e-15 PSEJ=0.61u PDEJ=0.61u $ as dff Nn5
* TAPER
Nn2 x2 x1 vss vss nmos_rvt l=20n nfin=6 ASEJ=5.52e-15 ADEJ=5.52e-15 PSEJ=0.732u PDEJ=0.732u $ fanout two from x1
Np2 x2 x1 vdd vdd pmos_rvt l=20n nfin=8 ASEJ=7.36e-15 ADEJ=7.36e-15 PSEJ=0.976u PDEJ=0.976u $ fanout two from x1
Nn3 x3 x2 vss vss nmos_rvt l=20n nfin=16 ASEJ=1.472e-14 ADEJ=1.472e-14 PSEJ=1.952u PDEJ=1.952u $ fanout three
Np3 x3 x2 vdd vdd pmos_rvt l=20n nfin=22 ASEJ=2.024e-14 ADEJ=2.024e-14 PSEJ=2.684u PDEJ=2.684u $ fanout three
* DRIVES 16 REGISTER FLOPS AND TX_LOADGEN
Nn4 out x3 vss vss nmos_rvt l=20n nfin=40 ASEJ=3.68e-14 ADEJ=3.68e-14 PSEJ=4.88u PDEJ=4.88u $ about 50 fF of clock pins
Np4 out x3 vdd vdd pmos_rvt l=20n nfin=56 ASEJ=5.152e-14 ADEJ=5.152e-14 PSEJ=6.832u PDEJ=6.832u $ rise sets the register edge
* WIRE LOAD
Cx1 x1 vss {0.15f*kcap*kwire}
Cx2 x2 vss {0.15f*kcap*kwire}
Cx3 x3 vss {0.15f*kcap*kwire}
Cout out vss {0.15f*kcap*kwire}
Cin in vss {0.3f*5*kcap*kwire} $ as a tspc_dff clock pin
.ends tx_ckbuf
