.subckt cml_bias pd nbias vdd vss
* POWER DOWN
Nen top pd vdd vdd pmos_rvt l=20n nfin=64 ASEJ=58.88e-15 ADEJ=58.88e-15 PSEJ=7.808u PDEJ=7.808u $ 8 fins dropped 54-78 mV at ss; 64 drop under 10 mV
Noff nbias pd vss vss nmos_rvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u $ tail gate to vss
* REFERENCE
* The current (vdd - vgs)/Rref runs through a one-eighth replica of the mux's conducting stack, so the tail, at the same low drain voltage, carries 8x it into 930 ohm: swing = 8 x 930 / 5.6k x (vdd - vgs), so kres cancels. At about 2 uA a fin vgs is 0.37 V at every corner.
Rref top nbias {5.6k*kres}
Nrpair nbias vdd rp vss nmos_slvt l=20n nfin=5 ASEJ=4.6e-15 ADEJ=4.6e-15 PSEJ=0.61u PDEJ=0.61u $ pair, 40/8
Nrsw1 rp vdd rs vss nmos_slvt l=20n nfin=5 ASEJ=4.6e-15 ADEJ=4.6e-15 PSEJ=0.61u PDEJ=0.61u $ switch, 40/8
Nrsw0 rs vdd rt vss nmos_slvt l=20n nfin=5 ASEJ=4.6e-15 ADEJ=4.6e-15 PSEJ=0.61u PDEJ=0.61u $ switch, 40/8
Nrtail rt nbias vss vss nmos_rvt l=20n nfin=30 ASEJ=27.6e-15 ADEJ=27.6e-15 PSEJ=3.66u PDEJ=3.66u $ tail, 240/8
Cdec nbias vss {100f*kcap} $ holds nbias against tail kickback
* WIRE
Cw1 top vss {0.15f*kcap*kwire}
Cw2 rp vss {0.15f*kcap*kwire}
Cw3 rs vss {0.15f*kcap*kwire}
Cw4 rt vss {0.15f*kcap*kwire}
Cw5 nbias vss {0.15f*kcap*kwire}
.ends cml_bias
