.subckt sr_latch s r q qb vdd vss

* SET GATE
Npsq q s vdd vdd pmos_lvt l=20n nfin=10 ASEJ=9.2e-15 ADEJ=9.2e-15 PSEJ=1.22u PDEJ=1.22u  $ lvt, 10 fins: 60 ps resolve at ss with doubled wire load
Npbq q qb vdd vdd pmos_lvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u  $ static hold only
Nnbq q qb ms vss nmos_lvt l=20n nfin=8 ASEJ=7.36e-15 ADEJ=7.36e-15 PSEJ=0.976u PDEJ=0.976u  $ late input next to the output
Nnsq ms s vss vss nmos_lvt l=20n nfin=8 ASEJ=7.36e-15 ADEJ=7.36e-15 PSEJ=0.976u PDEJ=0.976u  $ q fall is the slower polarity

* RESET GATE
Nprb qb r vdd vdd pmos_lvt l=20n nfin=10 ASEJ=9.2e-15 ADEJ=9.2e-15 PSEJ=1.22u PDEJ=1.22u  $ first gate of the q fall path, as the set gate
Npqb qb q vdd vdd pmos_lvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u  $ static hold only
Nnqb qb q mr vss nmos_lvt l=20n nfin=8 ASEJ=7.36e-15 ADEJ=7.36e-15 PSEJ=0.976u PDEJ=0.976u  $ late input next to the output
Nnrb mr r vss vss nmos_lvt l=20n nfin=8 ASEJ=7.36e-15 ADEJ=7.36e-15 PSEJ=0.976u PDEJ=0.976u  $ mirror of the set gate

* WIRE LOAD
Cms ms vss {0.15f*kcap*kwire}
Cmr mr vss {0.15f*kcap*kwire}
Cq q vss {0.15f*kcap*kwire}
Cqb qb vss {0.15f*kcap*kwire}
.ends sr_latch
