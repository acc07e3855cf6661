.subckt tx_loadgen ck ld_sync_n ld vdd vss
* COUNTER INPUT, DA = NOT(QBIT AND LD_SYNC_N)
Nnd1 da qbit nd vss nmos_rvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u $ two-high stack
Nnd2 nd ld_sync_n vss vss nmos_rvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u $ two-high stack
Npd1 da qbit vdd vdd pmos_rvt l=20n nfin=1 ASEJ=9.2e-16 ADEJ=9.2e-16 PSEJ=0.122u PDEJ=0.122u $ light: one flop and the decode
Npd2 da ld_sync_n vdd vdd pmos_rvt l=20n nfin=1 ASEJ=9.2e-16 ADEJ=9.2e-16 PSEJ=0.122u PDEJ=0.122u $ light: one flop and the decode
* LOAD DECODE, DL = NOT(QA OR DA), TRUE IN STATE QA=0 QBIT=1 ONLY
* Held at qa=qbit=1 while ld_sync_n is low. The first ck rise that sees ld_sync_n high gives
* qa=0 qbit=1, the second raises ld, the third loads the registers; then every fourth rise.
Npr1 nr qa vdd vdd pmos_rvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u $ two-high stack
Npr2 dl da nr vdd pmos_rvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u $ two-high stack
Nnr1 dl qa vss vss nmos_rvt l=20n nfin=1 ASEJ=9.2e-16 ADEJ=9.2e-16 PSEJ=0.122u PDEJ=0.122u $ drives one flop
Nnr2 dl da vss vss nmos_rvt l=20n nfin=1 ASEJ=9.2e-16 ADEJ=9.2e-16 PSEJ=0.122u PDEJ=0.122u $ drives one flop
* FLOP A, SET WHILE LD_SYNC_N LOW, DEVICES AS TSPC_DFF
Np1a an1 da vdd vdd pmos_rvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
Np2a aa ck an1 vdd pmos_rvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
Nn1a aa da vss vss nmos_rvt l=20n nfin=1 ASEJ=9.2e-16 ADEJ=9.2e-16 PSEJ=0.122u PDEJ=0.122u
Np3a ab ck vdd vdd pmos_rvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
Nn2a ab aa an2 vss nmos_rvt l=20n nfin=8 ASEJ=7.36e-15 ADEJ=7.36e-15 PSEJ=0.976u PDEJ=0.976u
Nn3a an2 ck vss vss nmos_lvt l=20n nfin=8 ASEJ=7.36e-15 ADEJ=7.36e-15 PSEJ=0.976u PDEJ=0.976u $ lvt foot as in tspc_dff
Np4a aqb ab vdd vdd pmos_rvt l=20n nfin=7 ASEJ=6.44e-15 ADEJ=6.44e-15 PSEJ=0.854u PDEJ=0.854u
Nn4a aqb ab an3 vss nmos_rvt l=20n nfin=5 ASEJ=4.6e-15 ADEJ=4.6e-15 PSEJ=0.61u PDEJ=0.61u
Nn5a an3 ck vss vss nmos_lvt l=20n nfin=5 ASEJ=4.6e-15 ADEJ=4.6e-15 PSEJ=0.61u PDEJ=0.61u $ lvt foot as in tspc_dff
Npk1a ak1 qa vdd vdd pmos_rvt l=20n nfin=1 ASEJ=9.2e-16 ADEJ=9.2e-16 PSEJ=0.122u PDEJ=0.122u
Npk2a aqb ck ak1 vdd pmos_rvt l=20n nfin=1 ASEJ=9.2e-16 ADEJ=9.2e-16 PSEJ=0.122u PDEJ=0.122u
Nnk1a aqb qa ak2 vss nmos_rvt l=20n nfin=1 ASEJ=9.2e-16 ADEJ=9.2e-16 PSEJ=0.122u PDEJ=0.122u
Nnk2a ak2 ab vss vss nmos_rvt l=20n nfin=1 ASEJ=9.2e-16 ADEJ=9.2e-16 PSEJ=0.122u PDEJ=0.122u
Nn6a qa aqb vss vss nmos_rvt l=20n nfin=6 ASEJ=5.52e-15 ADEJ=5.52e-15 PSEJ=0.732u PDEJ=0.732u
Np6a qa aqb vdd vdd pmos_rvt l=20n nfin=8 ASEJ=7.36e-15 ADEJ=7.36e-15 PSEJ=0.976u PDEJ=0.976u
* FLOP B, JOHNSON FEEDBACK, DEVICES AS TSPC_DFF
Np1b bn1 qa vdd vdd pmos_rvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
Np2b ba ck bn1 vdd pmos_rvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
Nn1b ba qa vss vss nmos_rvt l=20n nfin=1 ASEJ=9.2e-16 ADEJ=9.2e-16 PSEJ=0.122u PDEJ=0.122u
Np3b bb ck vdd vdd pmos_rvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
Nn2b bb ba bn2 vss nmos_rvt l=20n nfin=8 ASEJ=7.36e-15 ADEJ=7.36e-15 PSEJ=0.976u PDEJ=0.976u
Nn3b bn2 ck vss vss nmos_lvt l=20n nfin=8 ASEJ=7.36e-15 ADEJ=7.36e-15 PSEJ=0.976u PDEJ=0.976u $ lvt foot as in tspc_dff
Np4b bqb bb vdd vdd pmos_rvt l=20n nfin=7 ASEJ=6.44e-15 ADEJ=6.44e-15 PSEJ=0.854u PDEJ=0.854u
Nn4b bqb bb bn3 vss nmos_rvt l=20n nfin=5 ASEJ=4.6e-15 ADEJ=4.6e-15 PSEJ=0.61u PDEJ=0.61u
Nn5b bn3 ck vss vss nmos_lvt l=20n nfin=5 ASEJ=4.6e-15 ADEJ=4.6e-15 PSEJ=0.61u PDEJ=0.61u $ lvt foot as in tspc_dff
Npk1b bk1 qbit vdd vdd pmos_rvt l=20n nfin=1 ASEJ=9.2e-16 ADEJ=9.2e-16 PSEJ=0.122u PDEJ=0.122u
Npk2b bqb ck bk1 vdd pmos_rvt l=20n nfin=1 ASEJ=9.2e-16 ADEJ=9.2e-16 PSEJ=0.122u PDEJ=0.122u
Nnk1b bqb qbit bk2 vss nmos_rvt l=20n nfin=1 ASEJ=9.2e-16 ADEJ=9.2e-16 PSEJ=0.122u PDEJ=0.122u
Nnk2b bk2 bb vss vss nmos_rvt l=20n nfin=1 ASEJ=9.2e-16 ADEJ=9.2e-16 PSEJ=0.122u PDEJ=0.122u
Nn6b qbit bqb vss vss nmos_rvt l=20n nfin=6 ASEJ=5.52e-15 ADEJ=5.52e-15 PSEJ=0.732u PDEJ=0.732u
Np6b qbit bqb vdd vdd pmos_rvt l=20n nfin=8 ASEJ=7.36e-15 ADEJ=7.36e-15 PSEJ=0.976u PDEJ=0.976u
* FLOP L, DRIVES 16 TX_LDMUX SELECTS, DEVICES AS TSPC_DFF
Np1l ln1 dl vdd vdd pmos_rvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
Np2l la ck ln1 vdd pmos_rvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
Nn1l la dl vss vss nmos_rvt l=20n nfin=1 ASEJ=9.2e-16 ADEJ=9.2e-16 PSEJ=0.122u PDEJ=0.122u
Np3l lb ck vdd vdd pmos_rvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
Nn2l lb la ln2 vss nmos_rvt l=20n nfin=8 ASEJ=7.36e-15 ADEJ=7.36e-15 PSEJ=0.976u PDEJ=0.976u
Nn3l ln2 ck vss vss nmos_lvt l=20n nfin=8 ASEJ=7.36e-15 ADEJ=7.36e-15 PSEJ=0.976u PDEJ=0.976u $ lvt foot as in tspc_dff
Np4l lqb lb vdd vdd pmos_rvt l=20n nfin=7 ASEJ=6.44e-15 ADEJ=6.44e-15 PSEJ=0.854u PDEJ=0.854u
Nn4l lqb lb ln3 vss nmos_rvt l=20n nfin=5 ASEJ=4.6e-15 ADEJ=4.6e-15 PSEJ=0.61u PDEJ=0.61u
Nn5l ln3 ck vss vss nmos_lvt l=20n nfin=5 ASEJ=4.6e-15 ADEJ=4.6e-15 PSEJ=0.61u PDEJ=0.61u $ lvt foot as in tspc_dff
Npk1l lk1 ld vdd vdd pmos_rvt l=20n nfin=1 ASEJ=9.2e-16 ADEJ=9.2e-16 PSEJ=0.122u PDEJ=0.122u
Npk2l lqb ck lk1 vdd pmos_rvt l=20n nfin=1 ASEJ=9.2e-16 ADEJ=9.2e-16 PSEJ=0.122u PDEJ=0.122u
Nnk1l lqb ld lk2 vss nmos_rvt l=20n nfin=1 ASEJ=9.2e-16 ADEJ=9.2e-16 PSEJ=0.122u PDEJ=0.122u
Nnk2l lk2 lb vss vss nmos_rvt l=20n nfin=1 ASEJ=9.2e-16 ADEJ=9.2e-16 PSEJ=0.122u PDEJ=0.122u
Nn6l ld lqb vss vss nmos_rvt l=20n nfin=6 ASEJ=5.52e-15 ADEJ=5.52e-15 PSEJ=0.732u PDEJ=0.732u
Np6l ld lqb vdd vdd pmos_rvt l=20n nfin=8 ASEJ=7.36e-15 ADEJ=7.36e-15 PSEJ=0.976u PDEJ=0.976u
* WIRE LOAD
Cda da vss {0.15f*kcap*kwire}
Cnd nd vss {0.15f*kcap*kwire}
Cnr nr vss {0.15f*kcap*kwire}
Cdl dl vss {0.15f*kcap*kwire}
Cqa qa vss {0.15f*kcap*kwire}
Cqbit qbit vss {0.15f*kcap*kwire}
Can1 an1 vss {0.15f*kcap*kwire}
Caa aa vss {0.15f*kcap*kwire}
Cab ab vss {0.15f*kcap*kwire}
Can2 an2 vss {0.15f*kcap*kwire}
Caqb aqb vss {0.15f*kcap*kwire}
Can3 an3 vss {0.15f*kcap*kwire}
Cak1 ak1 vss {0.15f*kcap*kwire}
Cak2 ak2 vss {0.15f*kcap*kwire}
Cbn1 bn1 vss {0.15f*kcap*kwire}
Cba ba vss {0.15f*kcap*kwire}
Cbb bb vss {0.15f*kcap*kwire}
Cbn2 bn2 vss {0.15f*kcap*kwire}
Cbqb bqb vss {0.15f*kcap*kwire}
Cbn3 bn3 vss {0.15f*kcap*kwire}
Cbk1 bk1 vss {0.15f*kcap*kwire}
Cbk2 bk2 vss {0.15f*kcap*kwire}
Cln1 ln1 vss {0.15f*kcap*kwire}
Cla la vss {0.15f*kcap*kwire}
Clb lb vss {0.15f*kcap*kwire}
Cln2 ln2 vss {0.15f*kcap*kwire}
Clqb lqb vss {0.15f*kcap*kwire}
Cln3 ln3 vss {0.15f*kcap*kwire}
Clk1 lk1 vss {0.15f*kcap*kwire}
Clk2 lk2 vss {0.15f*kcap*kwire}
Cld ld vss {0.15f*kcap*kwire}
Cck ck vss {0.3f*15*kcap*kwire} $ three flops, five clocked devices each
.ends tx_loadgen
