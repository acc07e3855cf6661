.subckt strongarm inp inn ck outp outn vdd vss

* CLOCKED INPUT PAIR
Nntail tail ck vss vss nmos_lvt l=20n nfin=24 ASEJ=22.08e-15 ADEJ=22.08e-15 PSEJ=2.928u PDEJ=2.928u  $ lvt: conducts early on the ck edge, resolve row at ss
Nninp xp inp tail vss nmos_slvt l=20n nfin=12 ASEJ=11.04e-15 ADEJ=11.04e-15 PSEJ=1.464u PDEJ=1.464u  $ slvt: vref 0.35 V leaves an rvt pair no overdrive
Nninn xn inn tail vss nmos_slvt l=20n nfin=12 ASEJ=11.04e-15 ADEJ=11.04e-15 PSEJ=1.464u PDEJ=1.464u  $ pair offset 8 mV sigma

* REGENERATION
Nnlp outn outp xp vss nmos_lvt l=20n nfin=8 ASEJ=7.36e-15 ADEJ=7.36e-15 PSEJ=0.976u PDEJ=0.976u  $ regeneration gm
Nnln outp outn xn vss nmos_lvt l=20n nfin=8 ASEJ=7.36e-15 ADEJ=7.36e-15 PSEJ=0.976u PDEJ=0.976u  $ regeneration gm
Nplp outn outp vdd vdd pmos_lvt l=20n nfin=4 ASEJ=3.68e-15 ADEJ=3.68e-15 PSEJ=0.488u PDEJ=0.488u  $ restores the winning side
Npln outp outn vdd vdd pmos_lvt l=20n nfin=4 ASEJ=3.68e-15 ADEJ=3.68e-15 PSEJ=0.488u PDEJ=0.488u  $ restores the winning side

* PRECHARGE
Npop outp ck vdd vdd pmos_rvt l=20n nfin=3 ASEJ=2.76e-15 ADEJ=2.76e-15 PSEJ=0.366u PDEJ=0.366u  $ reset well inside 250 ps
Npon outn ck vdd vdd pmos_rvt l=20n nfin=3 ASEJ=2.76e-15 ADEJ=2.76e-15 PSEJ=0.366u PDEJ=0.366u  $ reset well inside 250 ps
Npxp xp ck vdd vdd pmos_rvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u  $ clears the last decision
Npxn xn ck vdd vdd pmos_rvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u  $ clears the last decision

* WIRE LOAD
Cck ck vss {0.3f*5*kcap*kwire}
Ctail tail vss {0.15f*kcap*kwire}
Cxp xp vss {0.15f*kcap*kwire}
Cxn xn vss {0.15f*kcap*kwire}
Coutp outp vss {0.15f*kcap*kwire}
Coutn outn vss {0.15f*kcap*kwire}
.ends strongarm
