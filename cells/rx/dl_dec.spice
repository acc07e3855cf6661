.subckt dl_dec code3 code4 code5 code6 code7 esel0 esel1 esel2 esel3 vdd vss
* Static: the codes move only while the strobe is parked, so 1-fin rvt gates serve.
* The even-tap tree's index is code[7:4] + code3, the odd-tap tree's is code[7:4].

* COMPLEMENTS
Npc0 code3b code3 vdd vdd pmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Nnc0 code3b code3 vss vss nmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Npm0 mb0 code4 vdd vdd pmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Nnm0 mb0 code4 vss vss nmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Npm1 mb1 code5 vdd vdd pmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Nnm1 mb1 code5 vss vss nmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Npm2 mb2 code6 vdd vdd pmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Nnm2 mb2 code6 vss vss nmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Npm3 mb3 code7 vdd vdd pmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Nnm3 mb3 code7 vss vss nmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u

* BIT 0
Nnx0a esel0 code3b code4 vss nmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Npx0a esel0 code3 code4 vdd pmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Nnx0b esel0 code3 mb0 vss nmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Npx0b esel0 code3b mb0 vdd pmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u

* CARRY INTO BIT 1
Npk1a kb1 code4 vdd vdd pmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Npk1b kb1 code3 vdd vdd pmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Nnk1a kb1 code4 ks1 vss nmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Nnk1b ks1 code3 vss vss nmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Npk1 k1 kb1 vdd vdd pmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Nnk1 k1 kb1 vss vss nmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
* BIT 1
Nnx1a esel1 kb1 code5 vss nmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Npx1a esel1 k1 code5 vdd pmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Nnx1b esel1 k1 mb1 vss nmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Npx1b esel1 kb1 mb1 vdd pmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u

* CARRY INTO BIT 2
Npk2a kb2 code5 vdd vdd pmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Npk2b kb2 k1 vdd vdd pmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Nnk2a kb2 code5 ks2 vss nmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Nnk2b ks2 k1 vss vss nmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Npk2 k2 kb2 vdd vdd pmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Nnk2 k2 kb2 vss vss nmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
* BIT 2
Nnx2a esel2 kb2 code6 vss nmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Npx2a esel2 k2 code6 vdd pmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Nnx2b esel2 k2 mb2 vss nmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Npx2b esel2 kb2 mb2 vdd pmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u

* CARRY INTO BIT 3
Npk3a kb3 code6 vdd vdd pmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Npk3b kb3 k2 vdd vdd pmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Nnk3a kb3 code6 ks3 vss nmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Nnk3b ks3 k2 vss vss nmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Npk3 k3 kb3 vdd vdd pmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Nnk3 k3 kb3 vss vss nmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
* BIT 3
Nnx3a esel3 kb3 code7 vss nmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Npx3a esel3 k3 code7 vdd pmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Nnx3b esel3 k3 mb3 vss nmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Npx3b esel3 kb3 mb3 vdd pmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u

* WIRE LOAD
Cw_code3 code3 vss {0.15f*kcap*kwire}
Cw_code3b code3b vss {0.15f*kcap*kwire}
Cw_mb0 mb0 vss {0.15f*kcap*kwire}
Cw_mb1 mb1 vss {0.15f*kcap*kwire}
Cw_mb2 mb2 vss {0.15f*kcap*kwire}
Cw_mb3 mb3 vss {0.15f*kcap*kwire}
Cw_kb1 kb1 vss {0.15f*kcap*kwire}
Cw_ks1 ks1 vss {0.15f*kcap*kwire}
Cw_k1 k1 vss {0.15f*kcap*kwire}
Cw_kb2 kb2 vss {0.15f*kcap*kwire}
Cw_ks2 ks2 vss {0.15f*kcap*kwire}
Cw_k2 k2 vss {0.15f*kcap*kwire}
Cw_kb3 kb3 vss {0.15f*kcap*kwire}
Cw_ks3 ks3 vss {0.15f*kcap*kwire}
Cw_k3 k3 vss {0.15f*kcap*kwire}
Cw_esel0 esel0 vss {0.15f*kcap*kwire}
Cw_esel1 esel1 vss {0.15f*kcap*kwire}
Cw_esel2 esel2 vss {0.15f*kcap*kwire}
Cw_esel3 esel3 vss {0.15f*kcap*kwire}
.ends dl_dec
