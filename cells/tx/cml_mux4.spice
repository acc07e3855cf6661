.subckt cml_mux4 s0 s1 s2 s3 ck0 ck90 ck180 ck270 nbias outp outn vdd vss
* LOAD
Rp vdd outp {930*kres} $ swing = 8 x 930 / 5.6k of (vdd - vgs)
Rn vdd outn {930*kres}
* TAIL
* One tail for all four branches: at every UI edge the current moves between two branches on complementary phases, so the tail node holds still and no branch starts from a discharged tail.
Ntail tail nbias vss vss nmos_rvt l=20n nfin=240 ASEJ=220.8e-15 ADEJ=220.8e-15 PSEJ=29.28u PDEJ=29.28u $ 8x the bias replica
* BRANCH 0, window ck0 and ck270
* The turn-on switch sits above the turn-off switch: in the UI before its window the lower switch holds m at the tail, so turning on discharges only c. In the opposite order the tail current first drained c and m, both outputs stalled near the crossing, and the crossing moved 5 ps with the data at ss.
Nlo0 m0 ck270 tail vss nmos_slvt l=20n nfin=40 ASEJ=36.8e-15 ADEJ=36.8e-15 PSEJ=4.88u PDEJ=4.88u $ turn-off switch; slvt: under 65 mV at ss
Nhi0 c0 ck0 m0 vss nmos_slvt l=20n nfin=40 ASEJ=36.8e-15 ADEJ=36.8e-15 PSEJ=4.88u PDEJ=4.88u $ turn-on switch
Npos0 outn st0 c0 vss nmos_slvt l=20n nfin=40 ASEJ=36.8e-15 ADEJ=36.8e-15 PSEJ=4.88u PDEJ=4.88u $ slvt, 40 fins: at ss and kres 0.8 24 fins left the tail 29 mV of drain and the swing 0.29 V
Nneg0 outp sc0 c0 vss nmos_slvt l=20n nfin=40 ASEJ=36.8e-15 ADEJ=36.8e-15 PSEJ=4.88u PDEJ=4.88u
* Both pair gates come from equal inverters: a gate held by the flop's stronger output dipped less at turn-on and skewed alternate UIs.
Ntp0 st0 sx0 vdd vdd pmos_rvt l=20n nfin=4 ASEJ=3.68e-15 ADEJ=3.68e-15 PSEJ=0.488u PDEJ=0.488u $ true gate driver
Ntn0 st0 sx0 vss vss nmos_rvt l=20n nfin=4 ASEJ=3.68e-15 ADEJ=3.68e-15 PSEJ=0.488u PDEJ=0.488u
Ncp0 sc0 s0 vdd vdd pmos_rvt l=20n nfin=4 ASEJ=3.68e-15 ADEJ=3.68e-15 PSEJ=0.488u PDEJ=0.488u $ complement gate driver
Ncn0 sc0 s0 vss vss nmos_rvt l=20n nfin=4 ASEJ=3.68e-15 ADEJ=3.68e-15 PSEJ=0.488u PDEJ=0.488u
Nxp0 sx0 s0 vdd vdd pmos_rvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u $ light load on the flop
Nxn0 sx0 s0 vss vss nmos_rvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
* BRANCH 1, window ck90 and ck0
Nlo1 m1 ck0 tail vss nmos_slvt l=20n nfin=40 ASEJ=36.8e-15 ADEJ=36.8e-15 PSEJ=4.88u PDEJ=4.88u $ turn-off switch
Nhi1 c1 ck90 m1 vss nmos_slvt l=20n nfin=40 ASEJ=36.8e-15 ADEJ=36.8e-15 PSEJ=4.88u PDEJ=4.88u $ turn-on switch
Npos1 outn st1 c1 vss nmos_slvt l=20n nfin=40 ASEJ=36.8e-15 ADEJ=36.8e-15 PSEJ=4.88u PDEJ=4.88u
Nneg1 outp sc1 c1 vss nmos_slvt l=20n nfin=40 ASEJ=36.8e-15 ADEJ=36.8e-15 PSEJ=4.88u PDEJ=4.88u
Ntp1 st1 sx1 vdd vdd pmos_rvt l=20n nfin=4 ASEJ=3.68e-15 ADEJ=3.68e-15 PSEJ=0.488u PDEJ=0.488u
Ntn1 st1 sx1 vss vss nmos_rvt l=20n nfin=4 ASEJ=3.68e-15 ADEJ=3.68e-15 PSEJ=0.488u PDEJ=0.488u
Ncp1 sc1 s1 vdd vdd pmos_rvt l=20n nfin=4 ASEJ=3.68e-15 ADEJ=3.68e-15 PSEJ=0.488u PDEJ=0.488u
Ncn1 sc1 s1 vss vss nmos_rvt l=20n nfin=4 ASEJ=3.68e-15 ADEJ=3.68e-15 PSEJ=0.488u PDEJ=0.488u
Nxp1 sx1 s1 vdd vdd pmos_rvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
Nxn1 sx1 s1 vss vss nmos_rvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
* BRANCH 2, window ck180 and ck90
Nlo2 m2 ck90 tail vss nmos_slvt l=20n nfin=40 ASEJ=36.8e-15 ADEJ=36.8e-15 PSEJ=4.88u PDEJ=4.88u
Nhi2 c2 ck180 m2 vss nmos_slvt l=20n nfin=40 ASEJ=36.8e-15 ADEJ=36.8e-15 PSEJ=4.88u PDEJ=4.88u
Npos2 outn st2 c2 vss nmos_slvt l=20n nfin=40 ASEJ=36.8e-15 ADEJ=36.8e-15 PSEJ=4.88u PDEJ=4.88u
Nneg2 outp sc2 c2 vss nmos_slvt l=20n nfin=40 ASEJ=36.8e-15 ADEJ=36.8e-15 PSEJ=4.88u PDEJ=4.88u
Ntp2 st2 sx2 vdd vdd pmos_rvt l=20n nfin=4 ASEJ=3.68e-15 ADEJ=3.68e-15 PSEJ=0.488u PDEJ=0.488u
Ntn2 st2 sx2 vss vss nmos_rvt l=20n nfin=4 ASEJ=3.68e-15 ADEJ=3.68e-15 PSEJ=0.488u PDEJ=0.488u
Ncp2 sc2 s2 vdd vdd pmos_rvt l=20n nfin=4 ASEJ=3.68e-15 ADEJ=3.68e-15 PSEJ=0.488u PDEJ=0.488u
Ncn2 sc2 s2 vss vss nmos_rvt l=20n nfin=4 ASEJ=3.68e-15 ADEJ=3.68e-15 PSEJ=0.488u PDEJ=0.488u
Nxp2 sx2 s2 vdd vdd pmos_rvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
Nxn2 sx2 s2 vss vss nmos_rvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
* BRANCH 3, window ck270 and ck180
Nlo3 m3 ck180 tail vss nmos_slvt l=20n nfin=40 ASEJ=36.8e-15 ADEJ=36.8e-15 PSEJ=4.88u PDEJ=4.88u
Nhi3 c3 ck270 m3 vss nmos_slvt l=20n nfin=40 ASEJ=36.8e-15 ADEJ=36.8e-15 PSEJ=4.88u PDEJ=4.88u
Npos3 outn st3 c3 vss nmos_slvt l=20n nfin=40 ASEJ=36.8e-15 ADEJ=36.8e-15 PSEJ=4.88u PDEJ=4.88u
Nneg3 outp sc3 c3 vss nmos_slvt l=20n nfin=40 ASEJ=36.8e-15 ADEJ=36.8e-15 PSEJ=4.88u PDEJ=4.88u
Ntp3 st3 sx3 vdd vdd pmos_rvt l=20n nfin=4 ASEJ=3.68e-15 ADEJ=3.68e-15 PSEJ=0.488u PDEJ=0.488u
Ntn3 st3 sx3 vss vss nmos_rvt l=20n nfin=4 ASEJ=3.68e-15 ADEJ=3.68e-15 PSEJ=0.488u PDEJ=0.488u
Ncp3 sc3 s3 vdd vdd pmos_rvt l=20n nfin=4 ASEJ=3.68e-15 ADEJ=3.68e-15 PSEJ=0.488u PDEJ=0.488u
Ncn3 sc3 s3 vss vss nmos_rvt l=20n nfin=4 ASEJ=3.68e-15 ADEJ=3.68e-15 PSEJ=0.488u PDEJ=0.488u
Nxp3 sx3 s3 vdd vdd pmos_rvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
Nxn3 sx3 s3 vss vss nmos_rvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
* WIRE
Cw1 tail vss {0.15f*kcap*kwire}
Cw2 m0 vss {0.15f*kcap*kwire}
Cw3 c0 vss {0.15f*kcap*kwire}
Cw4 sx0 vss {0.15f*kcap*kwire}
Cw5 st0 vss {0.15f*kcap*kwire}
Cw6 sc0 vss {0.15f*kcap*kwire}
Cw7 m1 vss {0.15f*kcap*kwire}
Cw8 c1 vss {0.15f*kcap*kwire}
Cw9 sx1 vss {0.15f*kcap*kwire}
Cw10 st1 vss {0.15f*kcap*kwire}
Cw11 sc1 vss {0.15f*kcap*kwire}
Cw12 m2 vss {0.15f*kcap*kwire}
Cw13 c2 vss {0.15f*kcap*kwire}
Cw14 sx2 vss {0.15f*kcap*kwire}
Cw15 st2 vss {0.15f*kcap*kwire}
Cw16 sc2 vss {0.15f*kcap*kwire}
Cw17 m3 vss {0.15f*kcap*kwire}
Cw18 c3 vss {0.15f*kcap*kwire}
Cw19 sx3 vss {0.15f*kcap*kwire}
Cw20 st3 vss {0.15f*kcap*kwire}
Cw21 sc3 vss {0.15f*kcap*kwire}
Cw22 outp vss {0.15f*kcap*kwire}
Cw23 outn vss {0.15f*kcap*kwire}
* each phase drives two switch gates
Cck0 ck0 vss {0.3f*2*kcap*kwire}
Cck1 ck90 vss {0.3f*2*kcap*kwire}
Cck2 ck180 vss {0.3f*2*kcap*kwire}
Cck3 ck270 vss {0.3f*2*kcap*kwire}
.ends cml_mux4
