.subckt tx_ldmux ld a b y vdd vss
* SELECT INVERTER
Nn1 ldb ld vss vss nmos_rvt l=20n nfin=1 ASEJ=9.2e-16 ADEJ=9.2e-16 PSEJ=0.122u PDEJ=0.122u $ ld fans out to 16 muxes
Np1 ldb ld vdd vdd pmos_rvt l=20n nfin=1 ASEJ=9.2e-16 ADEJ=9.2e-16 PSEJ=0.122u PDEJ=0.122u $ ld has 500 ps to settle
* AOI22, YB = NOT(A.LD + B.LDB)
Nna yb a na vss nmos_rvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u $ two-high stack
Nnl na ld vss vss nmos_rvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u $ two-high stack
Nnb yb b nb vss nmos_rvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u $ two-high stack
Nnlb nb ldb vss vss nmos_rvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u $ two-high stack
Npa pm a vdd vdd pmos_rvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u $ two-high stack
Npl pm ld vdd vdd pmos_rvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u $ two-high stack
Npb yb b pm vdd pmos_rvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u $ two-high stack
Nplb yb ldb pm vdd pmos_rvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u $ two-high stack
* OUTPUT INVERTER
Nn2 y yb vss vss nmos_rvt l=20n nfin=1 ASEJ=9.2e-16 ADEJ=9.2e-16 PSEJ=0.122u PDEJ=0.122u $ drives one dff d pin
Np2 y yb vdd vdd pmos_rvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u $ drives one dff d pin
* WIRE LOAD
Cldb ldb vss {0.15f*kcap*kwire}
Cyb yb vss {0.15f*kcap*kwire}
Cna na vss {0.15f*kcap*kwire}
Cnb nb vss {0.15f*kcap*kwire}
Cpm pm vss {0.15f*kcap*kwire}
Cy y vss {0.15f*kcap*kwire}
.ends tx_ldmux
