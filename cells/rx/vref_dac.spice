.subckt vref_dac code0 code1 code2 code3 code4 code5 pd vref vdd vss

* STRING
Nphead top pd vdd vdd pmos_rvt l=20n nfin=48 ASEJ=44.16e-15 ADEJ=44.16e-15 PSEJ=5.856u PDEJ=5.856u  $ about 0.18 kohm of the top leg at tt
Rtop top t63 {647*kres}  $ 0.83 kohm with the header, 0.493 V at code 63
R63 t63 t62 {18.2*kres}  $ 4.55 mV a step at 0.7 V, under 5 mV at ff 0.735 V with the passives at 1.2
R62 t62 t61 {18.2*kres}
R61 t61 t60 {18.2*kres}
R60 t60 t59 {18.2*kres}
R59 t59 t58 {18.2*kres}
R58 t58 t57 {18.2*kres}
R57 t57 t56 {18.2*kres}
R56 t56 t55 {18.2*kres}
R55 t55 t54 {18.2*kres}
R54 t54 t53 {18.2*kres}
R53 t53 t52 {18.2*kres}
R52 t52 t51 {18.2*kres}
R51 t51 t50 {18.2*kres}
R50 t50 t49 {18.2*kres}
R49 t49 t48 {18.2*kres}
R48 t48 t47 {18.2*kres}
R47 t47 t46 {18.2*kres}
R46 t46 t45 {18.2*kres}
R45 t45 t44 {18.2*kres}
R44 t44 t43 {18.2*kres}
R43 t43 t42 {18.2*kres}
R42 t42 t41 {18.2*kres}
R41 t41 t40 {18.2*kres}
R40 t40 t39 {18.2*kres}
R39 t39 t38 {18.2*kres}
R38 t38 t37 {18.2*kres}
R37 t37 t36 {18.2*kres}
R36 t36 t35 {18.2*kres}
R35 t35 t34 {18.2*kres}
R34 t34 t33 {18.2*kres}
R33 t33 t32 {18.2*kres}
R32 t32 t31 {18.2*kres}
R31 t31 t30 {18.2*kres}
R30 t30 t29 {18.2*kres}
R29 t29 t28 {18.2*kres}
R28 t28 t27 {18.2*kres}
R27 t27 t26 {18.2*kres}
R26 t26 t25 {18.2*kres}
R25 t25 t24 {18.2*kres}
R24 t24 t23 {18.2*kres}
R23 t23 t22 {18.2*kres}
R22 t22 t21 {18.2*kres}
R21 t21 t20 {18.2*kres}
R20 t20 t19 {18.2*kres}
R19 t19 t18 {18.2*kres}
R18 t18 t17 {18.2*kres}
R17 t17 t16 {18.2*kres}
R16 t16 t15 {18.2*kres}
R15 t15 t14 {18.2*kres}
R14 t14 t13 {18.2*kres}
R13 t13 t12 {18.2*kres}
R12 t12 t11 {18.2*kres}
R11 t11 t10 {18.2*kres}
R10 t10 t9 {18.2*kres}
R9 t9 t8 {18.2*kres}
R8 t8 t7 {18.2*kres}
R7 t7 t6 {18.2*kres}
R6 t6 t5 {18.2*kres}
R5 t5 t4 {18.2*kres}
R4 t4 t3 {18.2*kres}
R3 t3 t2 {18.2*kres}
R2 t2 t1 {18.2*kres}
R1 t1 t0 {18.2*kres}
Rbot t0 vss {827*kres}  $ 0.207 V at code 0

* CODE COMPLEMENTS
Npc0 codeb0 code0 vdd vdd pmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Nnc0 codeb0 code0 vss vss nmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Npc1 codeb1 code1 vdd vdd pmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Nnc1 codeb1 code1 vss vss nmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Npc2 codeb2 code2 vdd vdd pmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Nnc2 codeb2 code2 vss vss nmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Npc3 codeb3 code3 vdd vdd pmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Nnc3 codeb3 code3 vss vss nmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Npc4 codeb4 code4 vdd vdd pmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Nnc4 codeb4 code4 vss vss nmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Npc5 codeb5 code5 vdd vdd pmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Nnc5 codeb5 code5 vss vss nmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u

* COLUMN DECODER
* column 0
Npcolumn00 columnb0 codeb0 vdd vdd pmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Npcolumn01 columnb0 codeb1 vdd vdd pmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Npcolumn02 columnb0 codeb2 vdd vdd pmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Nncolumn00 columnb0 codeb2 column0m1 vss nmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Nncolumn01 column0m1 codeb1 column0m0 vss nmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Nncolumn02 column0m0 codeb0 vss vss nmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Npcolumn0i column0 columnb0 vdd vdd pmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Nncolumn0i column0 columnb0 vss vss nmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
* column 1
Npcolumn10 columnb1 code0 vdd vdd pmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Npcolumn11 columnb1 codeb1 vdd vdd pmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Npcolumn12 columnb1 codeb2 vdd vdd pmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Nncolumn10 columnb1 codeb2 column1m1 vss nmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Nncolumn11 column1m1 codeb1 column1m0 vss nmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Nncolumn12 column1m0 code0 vss vss nmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Npcolumn1i column1 columnb1 vdd vdd pmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Nncolumn1i column1 columnb1 vss vss nmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
* column 2
Npcolumn20 columnb2 codeb0 vdd vdd pmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Npcolumn21 columnb2 code1 vdd vdd pmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Npcolumn22 columnb2 codeb2 vdd vdd pmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Nncolumn20 columnb2 codeb2 column2m1 vss nmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Nncolumn21 column2m1 code1 column2m0 vss nmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Nncolumn22 column2m0 codeb0 vss vss nmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Npcolumn2i column2 columnb2 vdd vdd pmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Nncolumn2i column2 columnb2 vss vss nmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
* column 3
Npcolumn30 columnb3 code0 vdd vdd pmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Npcolumn31 columnb3 code1 vdd vdd pmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Npcolumn32 columnb3 codeb2 vdd vdd pmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Nncolumn30 columnb3 codeb2 column3m1 vss nmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Nncolumn31 column3m1 code1 column3m0 vss nmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Nncolumn32 column3m0 code0 vss vss nmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Npcolumn3i column3 columnb3 vdd vdd pmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Nncolumn3i column3 columnb3 vss vss nmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
* column 4
Npcolumn40 columnb4 codeb0 vdd vdd pmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Npcolumn41 columnb4 codeb1 vdd vdd pmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Npcolumn42 columnb4 code2 vdd vdd pmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Nncolumn40 columnb4 code2 column4m1 vss nmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Nncolumn41 column4m1 codeb1 column4m0 vss nmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Nncolumn42 column4m0 codeb0 vss vss nmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Npcolumn4i column4 columnb4 vdd vdd pmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Nncolumn4i column4 columnb4 vss vss nmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
* column 5
Npcolumn50 columnb5 code0 vdd vdd pmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Npcolumn51 columnb5 codeb1 vdd vdd pmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Npcolumn52 columnb5 code2 vdd vdd pmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Nncolumn50 columnb5 code2 column5m1 vss nmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Nncolumn51 column5m1 codeb1 column5m0 vss nmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Nncolumn52 column5m0 code0 vss vss nmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Npcolumn5i column5 columnb5 vdd vdd pmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Nncolumn5i column5 columnb5 vss vss nmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
* column 6
Npcolumn60 columnb6 codeb0 vdd vdd pmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Npcolumn61 columnb6 code1 vdd vdd pmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Npcolumn62 columnb6 code2 vdd vdd pmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Nncolumn60 columnb6 code2 column6m1 vss nmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Nncolumn61 column6m1 code1 column6m0 vss nmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Nncolumn62 column6m0 codeb0 vss vss nmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Npcolumn6i column6 columnb6 vdd vdd pmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Nncolumn6i column6 columnb6 vss vss nmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
* column 7
Npcolumn70 columnb7 code0 vdd vdd pmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Npcolumn71 columnb7 code1 vdd vdd pmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Npcolumn72 columnb7 code2 vdd vdd pmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Nncolumn70 columnb7 code2 column7m1 vss nmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Nncolumn71 column7m1 code1 column7m0 vss nmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Nncolumn72 column7m0 code0 vss vss nmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Npcolumn7i column7 columnb7 vdd vdd pmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Nncolumn7i column7 columnb7 vss vss nmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u

* ROW DECODER
* row 0
Nprow00 rowb0 codeb3 vdd vdd pmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Nprow01 rowb0 codeb4 vdd vdd pmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Nprow02 rowb0 codeb5 vdd vdd pmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Nnrow00 rowb0 codeb5 row0m1 vss nmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Nnrow01 row0m1 codeb4 row0m0 vss nmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Nnrow02 row0m0 codeb3 vss vss nmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Nprow0i row0 rowb0 vdd vdd pmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Nnrow0i row0 rowb0 vss vss nmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
* row 1
Nprow10 rowb1 code3 vdd vdd pmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Nprow11 rowb1 codeb4 vdd vdd pmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Nprow12 rowb1 codeb5 vdd vdd pmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Nnrow10 rowb1 codeb5 row1m1 vss nmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Nnrow11 row1m1 codeb4 row1m0 vss nmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Nnrow12 row1m0 code3 vss vss nmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Nprow1i row1 rowb1 vdd vdd pmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Nnrow1i row1 rowb1 vss vss nmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
* row 2
Nprow20 rowb2 codeb3 vdd vdd pmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Nprow21 rowb2 code4 vdd vdd pmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Nprow22 rowb2 codeb5 vdd vdd pmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Nnrow20 rowb2 codeb5 row2m1 vss nmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Nnrow21 row2m1 code4 row2m0 vss nmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Nnrow22 row2m0 codeb3 vss vss nmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Nprow2i row2 rowb2 vdd vdd pmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Nnrow2i row2 rowb2 vss vss nmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
* row 3
Nprow30 rowb3 code3 vdd vdd pmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Nprow31 rowb3 code4 vdd vdd pmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Nprow32 rowb3 codeb5 vdd vdd pmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Nnrow30 rowb3 codeb5 row3m1 vss nmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Nnrow31 row3m1 code4 row3m0 vss nmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Nnrow32 row3m0 code3 vss vss nmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Nprow3i row3 rowb3 vdd vdd pmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Nnrow3i row3 rowb3 vss vss nmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
* row 4
Nprow40 rowb4 codeb3 vdd vdd pmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Nprow41 rowb4 codeb4 vdd vdd pmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Nprow42 rowb4 code5 vdd vdd pmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Nnrow40 rowb4 code5 row4m1 vss nmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Nnrow41 row4m1 codeb4 row4m0 vss nmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Nnrow42 row4m0 codeb3 vss vss nmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Nprow4i row4 rowb4 vdd vdd pmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Nnrow4i row4 rowb4 vss vss nmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
* row 5
Nprow50 rowb5 code3 vdd vdd pmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Nprow51 rowb5 codeb4 vdd vdd pmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Nprow52 rowb5 code5 vdd vdd pmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Nnrow50 rowb5 code5 row5m1 vss nmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Nnrow51 row5m1 codeb4 row5m0 vss nmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Nnrow52 row5m0 code3 vss vss nmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Nprow5i row5 rowb5 vdd vdd pmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Nnrow5i row5 rowb5 vss vss nmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
* row 6
Nprow60 rowb6 codeb3 vdd vdd pmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Nprow61 rowb6 code4 vdd vdd pmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Nprow62 rowb6 code5 vdd vdd pmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Nnrow60 rowb6 code5 row6m1 vss nmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Nnrow61 row6m1 code4 row6m0 vss nmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Nnrow62 row6m0 codeb3 vss vss nmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Nprow6i row6 rowb6 vdd vdd pmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Nnrow6i row6 rowb6 vss vss nmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
* row 7
Nprow70 rowb7 code3 vdd vdd pmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Nprow71 rowb7 code4 vdd vdd pmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Nprow72 rowb7 code5 vdd vdd pmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Nnrow70 rowb7 code5 row7m1 vss nmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Nnrow71 row7m1 code4 row7m0 vss nmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Nnrow72 row7m0 code3 vss vss nmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Nprow7i row7 rowb7 vdd vdd pmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Nnrow7i row7 rowb7 vss vss nmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u

* TAP SWITCHES
Nnt0 t0 column0 g0 vss nmos_lvt l=20n nfin=10 ASEJ=9.2e-15 ADEJ=9.2e-15 PSEJ=1.22u PDEJ=1.22u  $ lvt: taps sit mid-rail, an rvt gate has twice the resistance
Npt0 t0 columnb0 g0 vdd pmos_lvt l=20n nfin=10 ASEJ=9.2e-15 ADEJ=9.2e-15 PSEJ=1.22u PDEJ=1.22u
Nnt1 t1 column1 g0 vss nmos_lvt l=20n nfin=10 ASEJ=9.2e-15 ADEJ=9.2e-15 PSEJ=1.22u PDEJ=1.22u
Npt1 t1 columnb1 g0 vdd pmos_lvt l=20n nfin=10 ASEJ=9.2e-15 ADEJ=9.2e-15 PSEJ=1.22u PDEJ=1.22u
Nnt2 t2 column2 g0 vss nmos_lvt l=20n nfin=10 ASEJ=9.2e-15 ADEJ=9.2e-15 PSEJ=1.22u PDEJ=1.22u
Npt2 t2 columnb2 g0 vdd pmos_lvt l=20n nfin=10 ASEJ=9.2e-15 ADEJ=9.2e-15 PSEJ=1.22u PDEJ=1.22u
Nnt3 t3 column3 g0 vss nmos_lvt l=20n nfin=10 ASEJ=9.2e-15 ADEJ=9.2e-15 PSEJ=1.22u PDEJ=1.22u
Npt3 t3 columnb3 g0 vdd pmos_lvt l=20n nfin=10 ASEJ=9.2e-15 ADEJ=9.2e-15 PSEJ=1.22u PDEJ=1.22u
Nnt4 t4 column4 g0 vss nmos_lvt l=20n nfin=10 ASEJ=9.2e-15 ADEJ=9.2e-15 PSEJ=1.22u PDEJ=1.22u
Npt4 t4 columnb4 g0 vdd pmos_lvt l=20n nfin=10 ASEJ=9.2e-15 ADEJ=9.2e-15 PSEJ=1.22u PDEJ=1.22u
Nnt5 t5 column5 g0 vss nmos_lvt l=20n nfin=10 ASEJ=9.2e-15 ADEJ=9.2e-15 PSEJ=1.22u PDEJ=1.22u
Npt5 t5 columnb5 g0 vdd pmos_lvt l=20n nfin=10 ASEJ=9.2e-15 ADEJ=9.2e-15 PSEJ=1.22u PDEJ=1.22u
Nnt6 t6 column6 g0 vss nmos_lvt l=20n nfin=10 ASEJ=9.2e-15 ADEJ=9.2e-15 PSEJ=1.22u PDEJ=1.22u
Npt6 t6 columnb6 g0 vdd pmos_lvt l=20n nfin=10 ASEJ=9.2e-15 ADEJ=9.2e-15 PSEJ=1.22u PDEJ=1.22u
Nnt7 t7 column7 g0 vss nmos_lvt l=20n nfin=10 ASEJ=9.2e-15 ADEJ=9.2e-15 PSEJ=1.22u PDEJ=1.22u
Npt7 t7 columnb7 g0 vdd pmos_lvt l=20n nfin=10 ASEJ=9.2e-15 ADEJ=9.2e-15 PSEJ=1.22u PDEJ=1.22u
Nnt8 t8 column0 g1 vss nmos_lvt l=20n nfin=10 ASEJ=9.2e-15 ADEJ=9.2e-15 PSEJ=1.22u PDEJ=1.22u
Npt8 t8 columnb0 g1 vdd pmos_lvt l=20n nfin=10 ASEJ=9.2e-15 ADEJ=9.2e-15 PSEJ=1.22u PDEJ=1.22u
Nnt9 t9 column1 g1 vss nmos_lvt l=20n nfin=10 ASEJ=9.2e-15 ADEJ=9.2e-15 PSEJ=1.22u PDEJ=1.22u
Npt9 t9 columnb1 g1 vdd pmos_lvt l=20n nfin=10 ASEJ=9.2e-15 ADEJ=9.2e-15 PSEJ=1.22u PDEJ=1.22u
Nnt10 t10 column2 g1 vss nmos_lvt l=20n nfin=10 ASEJ=9.2e-15 ADEJ=9.2e-15 PSEJ=1.22u PDEJ=1.22u
Npt10 t10 columnb2 g1 vdd pmos_lvt l=20n nfin=10 ASEJ=9.2e-15 ADEJ=9.2e-15 PSEJ=1.22u PDEJ=1.22u
Nnt11 t11 column3 g1 vss nmos_lvt l=20n nfin=10 ASEJ=9.2e-15 ADEJ=9.2e-15 PSEJ=1.22u PDEJ=1.22u
Npt11 t11 columnb3 g1 vdd pmos_lvt l=20n nfin=10 ASEJ=9.2e-15 ADEJ=9.2e-15 PSEJ=1.22u PDEJ=1.22u
Nnt12 t12 column4 g1 vss nmos_lvt l=20n nfin=10 ASEJ=9.2e-15 ADEJ=9.2e-15 PSEJ=1.22u PDEJ=1.22u
Npt12 t12 columnb4 g1 vdd pmos_lvt l=20n nfin=10 ASEJ=9.2e-15 ADEJ=9.2e-15 PSEJ=1.22u PDEJ=1.22u
Nnt13 t13 column5 g1 vss nmos_lvt l=20n nfin=10 ASEJ=9.2e-15 ADEJ=9.2e-15 PSEJ=1.22u PDEJ=1.22u
Npt13 t13 columnb5 g1 vdd pmos_lvt l=20n nfin=10 ASEJ=9.2e-15 ADEJ=9.2e-15 PSEJ=1.22u PDEJ=1.22u
Nnt14 t14 column6 g1 vss nmos_lvt l=20n nfin=10 ASEJ=9.2e-15 ADEJ=9.2e-15 PSEJ=1.22u PDEJ=1.22u
Npt14 t14 columnb6 g1 vdd pmos_lvt l=20n nfin=10 ASEJ=9.2e-15 ADEJ=9.2e-15 PSEJ=1.22u PDEJ=1.22u
Nnt15 t15 column7 g1 vss nmos_lvt l=20n nfin=10 ASEJ=9.2e-15 ADEJ=9.2e-15 PSEJ=1.22u PDEJ=1.22u
Npt15 t15 columnb7 g1 vdd pmos_lvt l=20n nfin=10 ASEJ=9.2e-15 ADEJ=9.2e-15 PSEJ=1.22u PDEJ=1.22u
Nnt16 t16 column0 g2 vss nmos_lvt l=20n nfin=10 ASEJ=9.2e-15 ADEJ=9.2e-15 PSEJ=1.22u PDEJ=1.22u
Npt16 t16 columnb0 g2 vdd pmos_lvt l=20n nfin=10 ASEJ=9.2e-15 ADEJ=9.2e-15 PSEJ=1.22u PDEJ=1.22u
Nnt17 t17 column1 g2 vss nmos_lvt l=20n nfin=10 ASEJ=9.2e-15 ADEJ=9.2e-15 PSEJ=1.22u PDEJ=1.22u
Npt17 t17 columnb1 g2 vdd pmos_lvt l=20n nfin=10 ASEJ=9.2e-15 ADEJ=9.2e-15 PSEJ=1.22u PDEJ=1.22u
Nnt18 t18 column2 g2 vss nmos_lvt l=20n nfin=10 ASEJ=9.2e-15 ADEJ=9.2e-15 PSEJ=1.22u PDEJ=1.22u
Npt18 t18 columnb2 g2 vdd pmos_lvt l=20n nfin=10 ASEJ=9.2e-15 ADEJ=9.2e-15 PSEJ=1.22u PDEJ=1.22u
Nnt19 t19 column3 g2 vss nmos_lvt l=20n nfin=10 ASEJ=9.2e-15 ADEJ=9.2e-15 PSEJ=1.22u PDEJ=1.22u
Npt19 t19 columnb3 g2 vdd pmos_lvt l=20n nfin=10 ASEJ=9.2e-15 ADEJ=9.2e-15 PSEJ=1.22u PDEJ=1.22u
Nnt20 t20 column4 g2 vss nmos_lvt l=20n nfin=10 ASEJ=9.2e-15 ADEJ=9.2e-15 PSEJ=1.22u PDEJ=1.22u
Npt20 t20 columnb4 g2 vdd pmos_lvt l=20n nfin=10 ASEJ=9.2e-15 ADEJ=9.2e-15 PSEJ=1.22u PDEJ=1.22u
Nnt21 t21 column5 g2 vss nmos_lvt l=20n nfin=10 ASEJ=9.2e-15 ADEJ=9.2e-15 PSEJ=1.22u PDEJ=1.22u
Npt21 t21 columnb5 g2 vdd pmos_lvt l=20n nfin=10 ASEJ=9.2e-15 ADEJ=9.2e-15 PSEJ=1.22u PDEJ=1.22u
Nnt22 t22 column6 g2 vss nmos_lvt l=20n nfin=10 ASEJ=9.2e-15 ADEJ=9.2e-15 PSEJ=1.22u PDEJ=1.22u
Npt22 t22 columnb6 g2 vdd pmos_lvt l=20n nfin=10 ASEJ=9.2e-15 ADEJ=9.2e-15 PSEJ=1.22u PDEJ=1.22u
Nnt23 t23 column7 g2 vss nmos_lvt l=20n nfin=10 ASEJ=9.2e-15 ADEJ=9.2e-15 PSEJ=1.22u PDEJ=1.22u
Npt23 t23 columnb7 g2 vdd pmos_lvt l=20n nfin=10 ASEJ=9.2e-15 ADEJ=9.2e-15 PSEJ=1.22u PDEJ=1.22u
Nnt24 t24 column0 g3 vss nmos_lvt l=20n nfin=10 ASEJ=9.2e-15 ADEJ=9.2e-15 PSEJ=1.22u PDEJ=1.22u
Npt24 t24 columnb0 g3 vdd pmos_lvt l=20n nfin=10 ASEJ=9.2e-15 ADEJ=9.2e-15 PSEJ=1.22u PDEJ=1.22u
Nnt25 t25 column1 g3 vss nmos_lvt l=20n nfin=10 ASEJ=9.2e-15 ADEJ=9.2e-15 PSEJ=1.22u PDEJ=1.22u
Npt25 t25 columnb1 g3 vdd pmos_lvt l=20n nfin=10 ASEJ=9.2e-15 ADEJ=9.2e-15 PSEJ=1.22u PDEJ=1.22u
Nnt26 t26 column2 g3 vss nmos_lvt l=20n nfin=10 ASEJ=9.2e-15 ADEJ=9.2e-15 PSEJ=1.22u PDEJ=1.22u
Npt26 t26 columnb2 g3 vdd pmos_lvt l=20n nfin=10 ASEJ=9.2e-15 ADEJ=9.2e-15 PSEJ=1.22u PDEJ=1.22u
Nnt27 t27 column3 g3 vss nmos_lvt l=20n nfin=10 ASEJ=9.2e-15 ADEJ=9.2e-15 PSEJ=1.22u PDEJ=1.22u
Npt27 t27 columnb3 g3 vdd pmos_lvt l=20n nfin=10 ASEJ=9.2e-15 ADEJ=9.2e-15 PSEJ=1.22u PDEJ=1.22u
Nnt28 t28 column4 g3 vss nmos_lvt l=20n nfin=10 ASEJ=9.2e-15 ADEJ=9.2e-15 PSEJ=1.22u PDEJ=1.22u
Npt28 t28 columnb4 g3 vdd pmos_lvt l=20n nfin=10 ASEJ=9.2e-15 ADEJ=9.2e-15 PSEJ=1.22u PDEJ=1.22u
Nnt29 t29 column5 g3 vss nmos_lvt l=20n nfin=10 ASEJ=9.2e-15 ADEJ=9.2e-15 PSEJ=1.22u PDEJ=1.22u
Npt29 t29 columnb5 g3 vdd pmos_lvt l=20n nfin=10 ASEJ=9.2e-15 ADEJ=9.2e-15 PSEJ=1.22u PDEJ=1.22u
Nnt30 t30 column6 g3 vss nmos_lvt l=20n nfin=10 ASEJ=9.2e-15 ADEJ=9.2e-15 PSEJ=1.22u PDEJ=1.22u
Npt30 t30 columnb6 g3 vdd pmos_lvt l=20n nfin=10 ASEJ=9.2e-15 ADEJ=9.2e-15 PSEJ=1.22u PDEJ=1.22u
Nnt31 t31 column7 g3 vss nmos_lvt l=20n nfin=10 ASEJ=9.2e-15 ADEJ=9.2e-15 PSEJ=1.22u PDEJ=1.22u
Npt31 t31 columnb7 g3 vdd pmos_lvt l=20n nfin=10 ASEJ=9.2e-15 ADEJ=9.2e-15 PSEJ=1.22u PDEJ=1.22u
Nnt32 t32 column0 g4 vss nmos_lvt l=20n nfin=10 ASEJ=9.2e-15 ADEJ=9.2e-15 PSEJ=1.22u PDEJ=1.22u
Npt32 t32 columnb0 g4 vdd pmos_lvt l=20n nfin=10 ASEJ=9.2e-15 ADEJ=9.2e-15 PSEJ=1.22u PDEJ=1.22u
Nnt33 t33 column1 g4 vss nmos_lvt l=20n nfin=10 ASEJ=9.2e-15 ADEJ=9.2e-15 PSEJ=1.22u PDEJ=1.22u
Npt33 t33 columnb1 g4 vdd pmos_lvt l=20n nfin=10 ASEJ=9.2e-15 ADEJ=9.2e-15 PSEJ=1.22u PDEJ=1.22u
Nnt34 t34 column2 g4 vss nmos_lvt l=20n nfin=10 ASEJ=9.2e-15 ADEJ=9.2e-15 PSEJ=1.22u PDEJ=1.22u
Npt34 t34 columnb2 g4 vdd pmos_lvt l=20n nfin=10 ASEJ=9.2e-15 ADEJ=9.2e-15 PSEJ=1.22u PDEJ=1.22u
Nnt35 t35 column3 g4 vss nmos_lvt l=20n nfin=10 ASEJ=9.2e-15 ADEJ=9.2e-15 PSEJ=1.22u PDEJ=1.22u
Npt35 t35 columnb3 g4 vdd pmos_lvt l=20n nfin=10 ASEJ=9.2e-15 ADEJ=9.2e-15 PSEJ=1.22u PDEJ=1.22u
Nnt36 t36 column4 g4 vss nmos_lvt l=20n nfin=10 ASEJ=9.2e-15 ADEJ=9.2e-15 PSEJ=1.22u PDEJ=1.22u
Npt36 t36 columnb4 g4 vdd pmos_lvt l=20n nfin=10 ASEJ=9.2e-15 ADEJ=9.2e-15 PSEJ=1.22u PDEJ=1.22u
Nnt37 t37 column5 g4 vss nmos_lvt l=20n nfin=10 ASEJ=9.2e-15 ADEJ=9.2e-15 PSEJ=1.22u PDEJ=1.22u
Npt37 t37 columnb5 g4 vdd pmos_lvt l=20n nfin=10 ASEJ=9.2e-15 ADEJ=9.2e-15 PSEJ=1.22u PDEJ=1.22u
Nnt38 t38 column6 g4 vss nmos_lvt l=20n nfin=10 ASEJ=9.2e-15 ADEJ=9.2e-15 PSEJ=1.22u PDEJ=1.22u
Npt38 t38 columnb6 g4 vdd pmos_lvt l=20n nfin=10 ASEJ=9.2e-15 ADEJ=9.2e-15 PSEJ=1.22u PDEJ=1.22u
Nnt39 t39 column7 g4 vss nmos_lvt l=20n nfin=10 ASEJ=9.2e-15 ADEJ=9.2e-15 PSEJ=1.22u PDEJ=1.22u
Npt39 t39 columnb7 g4 vdd pmos_lvt l=20n nfin=10 ASEJ=9.2e-15 ADEJ=9.2e-15 PSEJ=1.22u PDEJ=1.22u
Nnt40 t40 column0 g5 vss nmos_lvt l=20n nfin=10 ASEJ=9.2e-15 ADEJ=9.2e-15 PSEJ=1.22u PDEJ=1.22u
Npt40 t40 columnb0 g5 vdd pmos_lvt l=20n nfin=10 ASEJ=9.2e-15 ADEJ=9.2e-15 PSEJ=1.22u PDEJ=1.22u
Nnt41 t41 column1 g5 vss nmos_lvt l=20n nfin=10 ASEJ=9.2e-15 ADEJ=9.2e-15 PSEJ=1.22u PDEJ=1.22u
Npt41 t41 columnb1 g5 vdd pmos_lvt l=20n nfin=10 ASEJ=9.2e-15 ADEJ=9.2e-15 PSEJ=1.22u PDEJ=1.22u
Nnt42 t42 column2 g5 vss nmos_lvt l=20n nfin=10 ASEJ=9.2e-15 ADEJ=9.2e-15 PSEJ=1.22u PDEJ=1.22u
Npt42 t42 columnb2 g5 vdd pmos_lvt l=20n nfin=10 ASEJ=9.2e-15 ADEJ=9.2e-15 PSEJ=1.22u PDEJ=1.22u
Nnt43 t43 column3 g5 vss nmos_lvt l=20n nfin=10 ASEJ=9.2e-15 ADEJ=9.2e-15 PSEJ=1.22u PDEJ=1.22u
Npt43 t43 columnb3 g5 vdd pmos_lvt l=20n nfin=10 ASEJ=9.2e-15 ADEJ=9.2e-15 PSEJ=1.22u PDEJ=1.22u
Nnt44 t44 column4 g5 vss nmos_lvt l=20n nfin=10 ASEJ=9.2e-15 ADEJ=9.2e-15 PSEJ=1.22u PDEJ=1.22u
Npt44 t44 columnb4 g5 vdd pmos_lvt l=20n nfin=10 ASEJ=9.2e-15 ADEJ=9.2e-15 PSEJ=1.22u PDEJ=1.22u
Nnt45 t45 column5 g5 vss nmos_lvt l=20n nfin=10 ASEJ=9.2e-15 ADEJ=9.2e-15 PSEJ=1.22u PDEJ=1.22u
Npt45 t45 columnb5 g5 vdd pmos_lvt l=20n nfin=10 ASEJ=9.2e-15 ADEJ=9.2e-15 PSEJ=1.22u PDEJ=1.22u
Nnt46 t46 column6 g5 vss nmos_lvt l=20n nfin=10 ASEJ=9.2e-15 ADEJ=9.2e-15 PSEJ=1.22u PDEJ=1.22u
Npt46 t46 columnb6 g5 vdd pmos_lvt l=20n nfin=10 ASEJ=9.2e-15 ADEJ=9.2e-15 PSEJ=1.22u PDEJ=1.22u
Nnt47 t47 column7 g5 vss nmos_lvt l=20n nfin=10 ASEJ=9.2e-15 ADEJ=9.2e-15 PSEJ=1.22u PDEJ=1.22u
Npt47 t47 columnb7 g5 vdd pmos_lvt l=20n nfin=10 ASEJ=9.2e-15 ADEJ=9.2e-15 PSEJ=1.22u PDEJ=1.22u
Nnt48 t48 column0 g6 vss nmos_lvt l=20n nfin=10 ASEJ=9.2e-15 ADEJ=9.2e-15 PSEJ=1.22u PDEJ=1.22u
Npt48 t48 columnb0 g6 vdd pmos_lvt l=20n nfin=10 ASEJ=9.2e-15 ADEJ=9.2e-15 PSEJ=1.22u PDEJ=1.22u
Nnt49 t49 column1 g6 vss nmos_lvt l=20n nfin=10 ASEJ=9.2e-15 ADEJ=9.2e-15 PSEJ=1.22u PDEJ=1.22u
Npt49 t49 columnb1 g6 vdd pmos_lvt l=20n nfin=10 ASEJ=9.2e-15 ADEJ=9.2e-15 PSEJ=1.22u PDEJ=1.22u
Nnt50 t50 column2 g6 vss nmos_lvt l=20n nfin=10 ASEJ=9.2e-15 ADEJ=9.2e-15 PSEJ=1.22u PDEJ=1.22u
Npt50 t50 columnb2 g6 vdd pmos_lvt l=20n nfin=10 ASEJ=9.2e-15 ADEJ=9.2e-15 PSEJ=1.22u PDEJ=1.22u
Nnt51 t51 column3 g6 vss nmos_lvt l=20n nfin=10 ASEJ=9.2e-15 ADEJ=9.2e-15 PSEJ=1.22u PDEJ=1.22u
Npt51 t51 columnb3 g6 vdd pmos_lvt l=20n nfin=10 ASEJ=9.2e-15 ADEJ=9.2e-15 PSEJ=1.22u PDEJ=1.22u
Nnt52 t52 column4 g6 vss nmos_lvt l=20n nfin=10 ASEJ=9.2e-15 ADEJ=9.2e-15 PSEJ=1.22u PDEJ=1.22u
Npt52 t52 columnb4 g6 vdd pmos_lvt l=20n nfin=10 ASEJ=9.2e-15 ADEJ=9.2e-15 PSEJ=1.22u PDEJ=1.22u
Nnt53 t53 column5 g6 vss nmos_lvt l=20n nfin=10 ASEJ=9.2e-15 ADEJ=9.2e-15 PSEJ=1.22u PDEJ=1.22u
Npt53 t53 columnb5 g6 vdd pmos_lvt l=20n nfin=10 ASEJ=9.2e-15 ADEJ=9.2e-15 PSEJ=1.22u PDEJ=1.22u
Nnt54 t54 column6 g6 vss nmos_lvt l=20n nfin=10 ASEJ=9.2e-15 ADEJ=9.2e-15 PSEJ=1.22u PDEJ=1.22u
Npt54 t54 columnb6 g6 vdd pmos_lvt l=20n nfin=10 ASEJ=9.2e-15 ADEJ=9.2e-15 PSEJ=1.22u PDEJ=1.22u
Nnt55 t55 column7 g6 vss nmos_lvt l=20n nfin=10 ASEJ=9.2e-15 ADEJ=9.2e-15 PSEJ=1.22u PDEJ=1.22u
Npt55 t55 columnb7 g6 vdd pmos_lvt l=20n nfin=10 ASEJ=9.2e-15 ADEJ=9.2e-15 PSEJ=1.22u PDEJ=1.22u
Nnt56 t56 column0 g7 vss nmos_lvt l=20n nfin=10 ASEJ=9.2e-15 ADEJ=9.2e-15 PSEJ=1.22u PDEJ=1.22u
Npt56 t56 columnb0 g7 vdd pmos_lvt l=20n nfin=10 ASEJ=9.2e-15 ADEJ=9.2e-15 PSEJ=1.22u PDEJ=1.22u
Nnt57 t57 column1 g7 vss nmos_lvt l=20n nfin=10 ASEJ=9.2e-15 ADEJ=9.2e-15 PSEJ=1.22u PDEJ=1.22u
Npt57 t57 columnb1 g7 vdd pmos_lvt l=20n nfin=10 ASEJ=9.2e-15 ADEJ=9.2e-15 PSEJ=1.22u PDEJ=1.22u
Nnt58 t58 column2 g7 vss nmos_lvt l=20n nfin=10 ASEJ=9.2e-15 ADEJ=9.2e-15 PSEJ=1.22u PDEJ=1.22u
Npt58 t58 columnb2 g7 vdd pmos_lvt l=20n nfin=10 ASEJ=9.2e-15 ADEJ=9.2e-15 PSEJ=1.22u PDEJ=1.22u
Nnt59 t59 column3 g7 vss nmos_lvt l=20n nfin=10 ASEJ=9.2e-15 ADEJ=9.2e-15 PSEJ=1.22u PDEJ=1.22u
Npt59 t59 columnb3 g7 vdd pmos_lvt l=20n nfin=10 ASEJ=9.2e-15 ADEJ=9.2e-15 PSEJ=1.22u PDEJ=1.22u
Nnt60 t60 column4 g7 vss nmos_lvt l=20n nfin=10 ASEJ=9.2e-15 ADEJ=9.2e-15 PSEJ=1.22u PDEJ=1.22u
Npt60 t60 columnb4 g7 vdd pmos_lvt l=20n nfin=10 ASEJ=9.2e-15 ADEJ=9.2e-15 PSEJ=1.22u PDEJ=1.22u
Nnt61 t61 column5 g7 vss nmos_lvt l=20n nfin=10 ASEJ=9.2e-15 ADEJ=9.2e-15 PSEJ=1.22u PDEJ=1.22u
Npt61 t61 columnb5 g7 vdd pmos_lvt l=20n nfin=10 ASEJ=9.2e-15 ADEJ=9.2e-15 PSEJ=1.22u PDEJ=1.22u
Nnt62 t62 column6 g7 vss nmos_lvt l=20n nfin=10 ASEJ=9.2e-15 ADEJ=9.2e-15 PSEJ=1.22u PDEJ=1.22u
Npt62 t62 columnb6 g7 vdd pmos_lvt l=20n nfin=10 ASEJ=9.2e-15 ADEJ=9.2e-15 PSEJ=1.22u PDEJ=1.22u
Nnt63 t63 column7 g7 vss nmos_lvt l=20n nfin=10 ASEJ=9.2e-15 ADEJ=9.2e-15 PSEJ=1.22u PDEJ=1.22u
Npt63 t63 columnb7 g7 vdd pmos_lvt l=20n nfin=10 ASEJ=9.2e-15 ADEJ=9.2e-15 PSEJ=1.22u PDEJ=1.22u

* ROW SWITCHES
Nnr0 g0 row0 vref vss nmos_lvt l=20n nfin=20 ASEJ=18.4e-15 ADEJ=18.4e-15 PSEJ=2.44u PDEJ=2.44u  $ half the tap gate resistance
Npr0 g0 rowb0 vref vdd pmos_lvt l=20n nfin=20 ASEJ=18.4e-15 ADEJ=18.4e-15 PSEJ=2.44u PDEJ=2.44u
Nnr1 g1 row1 vref vss nmos_lvt l=20n nfin=20 ASEJ=18.4e-15 ADEJ=18.4e-15 PSEJ=2.44u PDEJ=2.44u
Npr1 g1 rowb1 vref vdd pmos_lvt l=20n nfin=20 ASEJ=18.4e-15 ADEJ=18.4e-15 PSEJ=2.44u PDEJ=2.44u
Nnr2 g2 row2 vref vss nmos_lvt l=20n nfin=20 ASEJ=18.4e-15 ADEJ=18.4e-15 PSEJ=2.44u PDEJ=2.44u
Npr2 g2 rowb2 vref vdd pmos_lvt l=20n nfin=20 ASEJ=18.4e-15 ADEJ=18.4e-15 PSEJ=2.44u PDEJ=2.44u
Nnr3 g3 row3 vref vss nmos_lvt l=20n nfin=20 ASEJ=18.4e-15 ADEJ=18.4e-15 PSEJ=2.44u PDEJ=2.44u
Npr3 g3 rowb3 vref vdd pmos_lvt l=20n nfin=20 ASEJ=18.4e-15 ADEJ=18.4e-15 PSEJ=2.44u PDEJ=2.44u
Nnr4 g4 row4 vref vss nmos_lvt l=20n nfin=20 ASEJ=18.4e-15 ADEJ=18.4e-15 PSEJ=2.44u PDEJ=2.44u
Npr4 g4 rowb4 vref vdd pmos_lvt l=20n nfin=20 ASEJ=18.4e-15 ADEJ=18.4e-15 PSEJ=2.44u PDEJ=2.44u
Nnr5 g5 row5 vref vss nmos_lvt l=20n nfin=20 ASEJ=18.4e-15 ADEJ=18.4e-15 PSEJ=2.44u PDEJ=2.44u
Npr5 g5 rowb5 vref vdd pmos_lvt l=20n nfin=20 ASEJ=18.4e-15 ADEJ=18.4e-15 PSEJ=2.44u PDEJ=2.44u
Nnr6 g6 row6 vref vss nmos_lvt l=20n nfin=20 ASEJ=18.4e-15 ADEJ=18.4e-15 PSEJ=2.44u PDEJ=2.44u
Npr6 g6 rowb6 vref vdd pmos_lvt l=20n nfin=20 ASEJ=18.4e-15 ADEJ=18.4e-15 PSEJ=2.44u PDEJ=2.44u
Nnr7 g7 row7 vref vss nmos_lvt l=20n nfin=20 ASEJ=18.4e-15 ADEJ=18.4e-15 PSEJ=2.44u PDEJ=2.44u
Npr7 g7 rowb7 vref vdd pmos_lvt l=20n nfin=20 ASEJ=18.4e-15 ADEJ=18.4e-15 PSEJ=2.44u PDEJ=2.44u

* BYPASS
Cbyp vref vss {0.4p*kcap}  $ 0.32 pF at the low kcap corner

* WIRE LOAD
Cwtop top vss {0.15f*kcap*kwire}
Cwt0 t0 vss {0.15f*kcap*kwire}
Cwt1 t1 vss {0.15f*kcap*kwire}
Cwt2 t2 vss {0.15f*kcap*kwire}
Cwt3 t3 vss {0.15f*kcap*kwire}
Cwt4 t4 vss {0.15f*kcap*kwire}
Cwt5 t5 vss {0.15f*kcap*kwire}
Cwt6 t6 vss {0.15f*kcap*kwire}
Cwt7 t7 vss {0.15f*kcap*kwire}
Cwt8 t8 vss {0.15f*kcap*kwire}
Cwt9 t9 vss {0.15f*kcap*kwire}
Cwt10 t10 vss {0.15f*kcap*kwire}
Cwt11 t11 vss {0.15f*kcap*kwire}
Cwt12 t12 vss {0.15f*kcap*kwire}
Cwt13 t13 vss {0.15f*kcap*kwire}
Cwt14 t14 vss {0.15f*kcap*kwire}
Cwt15 t15 vss {0.15f*kcap*kwire}
Cwt16 t16 vss {0.15f*kcap*kwire}
Cwt17 t17 vss {0.15f*kcap*kwire}
Cwt18 t18 vss {0.15f*kcap*kwire}
Cwt19 t19 vss {0.15f*kcap*kwire}
Cwt20 t20 vss {0.15f*kcap*kwire}
Cwt21 t21 vss {0.15f*kcap*kwire}
Cwt22 t22 vss {0.15f*kcap*kwire}
Cwt23 t23 vss {0.15f*kcap*kwire}
Cwt24 t24 vss {0.15f*kcap*kwire}
Cwt25 t25 vss {0.15f*kcap*kwire}
Cwt26 t26 vss {0.15f*kcap*kwire}
Cwt27 t27 vss {0.15f*kcap*kwire}
Cwt28 t28 vss {0.15f*kcap*kwire}
Cwt29 t29 vss {0.15f*kcap*kwire}
Cwt30 t30 vss {0.15f*kcap*kwire}
Cwt31 t31 vss {0.15f*kcap*kwire}
Cwt32 t32 vss {0.15f*kcap*kwire}
Cwt33 t33 vss {0.15f*kcap*kwire}
Cwt34 t34 vss {0.15f*kcap*kwire}
Cwt35 t35 vss {0.15f*kcap*kwire}
Cwt36 t36 vss {0.15f*kcap*kwire}
Cwt37 t37 vss {0.15f*kcap*kwire}
Cwt38 t38 vss {0.15f*kcap*kwire}
Cwt39 t39 vss {0.15f*kcap*kwire}
Cwt40 t40 vss {0.15f*kcap*kwire}
Cwt41 t41 vss {0.15f*kcap*kwire}
Cwt42 t42 vss {0.15f*kcap*kwire}
Cwt43 t43 vss {0.15f*kcap*kwire}
Cwt44 t44 vss {0.15f*kcap*kwire}
Cwt45 t45 vss {0.15f*kcap*kwire}
Cwt46 t46 vss {0.15f*kcap*kwire}
Cwt47 t47 vss {0.15f*kcap*kwire}
Cwt48 t48 vss {0.15f*kcap*kwire}
Cwt49 t49 vss {0.15f*kcap*kwire}
Cwt50 t50 vss {0.15f*kcap*kwire}
Cwt51 t51 vss {0.15f*kcap*kwire}
Cwt52 t52 vss {0.15f*kcap*kwire}
Cwt53 t53 vss {0.15f*kcap*kwire}
Cwt54 t54 vss {0.15f*kcap*kwire}
Cwt55 t55 vss {0.15f*kcap*kwire}
Cwt56 t56 vss {0.15f*kcap*kwire}
Cwt57 t57 vss {0.15f*kcap*kwire}
Cwt58 t58 vss {0.15f*kcap*kwire}
Cwt59 t59 vss {0.15f*kcap*kwire}
Cwt60 t60 vss {0.15f*kcap*kwire}
Cwt61 t61 vss {0.15f*kcap*kwire}
Cwt62 t62 vss {0.15f*kcap*kwire}
Cwt63 t63 vss {0.15f*kcap*kwire}
Cwcodeb0 codeb0 vss {0.15f*kcap*kwire}
Cwcodeb1 codeb1 vss {0.15f*kcap*kwire}
Cwcodeb2 codeb2 vss {0.15f*kcap*kwire}
Cwcodeb3 codeb3 vss {0.15f*kcap*kwire}
Cwcodeb4 codeb4 vss {0.15f*kcap*kwire}
Cwcodeb5 codeb5 vss {0.15f*kcap*kwire}
Cwcolumnb0 columnb0 vss {0.15f*kcap*kwire}
Cwcolumn0 column0 vss {0.15f*kcap*kwire}
Cwcolumn0m1 column0m1 vss {0.15f*kcap*kwire}
Cwcolumn0m0 column0m0 vss {0.15f*kcap*kwire}
Cwcolumnb1 columnb1 vss {0.15f*kcap*kwire}
Cwcolumn1 column1 vss {0.15f*kcap*kwire}
Cwcolumn1m1 column1m1 vss {0.15f*kcap*kwire}
Cwcolumn1m0 column1m0 vss {0.15f*kcap*kwire}
Cwcolumnb2 columnb2 vss {0.15f*kcap*kwire}
Cwcolumn2 column2 vss {0.15f*kcap*kwire}
Cwcolumn2m1 column2m1 vss {0.15f*kcap*kwire}
Cwcolumn2m0 column2m0 vss {0.15f*kcap*kwire}
Cwcolumnb3 columnb3 vss {0.15f*kcap*kwire}
Cwcolumn3 column3 vss {0.15f*kcap*kwire}
Cwcolumn3m1 column3m1 vss {0.15f*kcap*kwire}
Cwcolumn3m0 column3m0 vss {0.15f*kcap*kwire}
Cwcolumnb4 columnb4 vss {0.15f*kcap*kwire}
Cwcolumn4 column4 vss {0.15f*kcap*kwire}
Cwcolumn4m1 column4m1 vss {0.15f*kcap*kwire}
Cwcolumn4m0 column4m0 vss {0.15f*kcap*kwire}
Cwcolumnb5 columnb5 vss {0.15f*kcap*kwire}
Cwcolumn5 column5 vss {0.15f*kcap*kwire}
Cwcolumn5m1 column5m1 vss {0.15f*kcap*kwire}
Cwcolumn5m0 column5m0 vss {0.15f*kcap*kwire}
Cwcolumnb6 columnb6 vss {0.15f*kcap*kwire}
Cwcolumn6 column6 vss {0.15f*kcap*kwire}
Cwcolumn6m1 column6m1 vss {0.15f*kcap*kwire}
Cwcolumn6m0 column6m0 vss {0.15f*kcap*kwire}
Cwcolumnb7 columnb7 vss {0.15f*kcap*kwire}
Cwcolumn7 column7 vss {0.15f*kcap*kwire}
Cwcolumn7m1 column7m1 vss {0.15f*kcap*kwire}
Cwcolumn7m0 column7m0 vss {0.15f*kcap*kwire}
Cwrowb0 rowb0 vss {0.15f*kcap*kwire}
Cwrow0 row0 vss {0.15f*kcap*kwire}
Cwrow0m1 row0m1 vss {0.15f*kcap*kwire}
Cwrow0m0 row0m0 vss {0.15f*kcap*kwire}
Cwrowb1 rowb1 vss {0.15f*kcap*kwire}
Cwrow1 row1 vss {0.15f*kcap*kwire}
Cwrow1m1 row1m1 vss {0.15f*kcap*kwire}
Cwrow1m0 row1m0 vss {0.15f*kcap*kwire}
Cwrowb2 rowb2 vss {0.15f*kcap*kwire}
Cwrow2 row2 vss {0.15f*kcap*kwire}
Cwrow2m1 row2m1 vss {0.15f*kcap*kwire}
Cwrow2m0 row2m0 vss {0.15f*kcap*kwire}
Cwrowb3 rowb3 vss {0.15f*kcap*kwire}
Cwrow3 row3 vss {0.15f*kcap*kwire}
Cwrow3m1 row3m1 vss {0.15f*kcap*kwire}
Cwrow3m0 row3m0 vss {0.15f*kcap*kwire}
Cwrowb4 rowb4 vss {0.15f*kcap*kwire}
Cwrow4 row4 vss {0.15f*kcap*kwire}
Cwrow4m1 row4m1 vss {0.15f*kcap*kwire}
Cwrow4m0 row4m0 vss {0.15f*kcap*kwire}
Cwrowb5 rowb5 vss {0.15f*kcap*kwire}
Cwrow5 row5 vss {0.15f*kcap*kwire}
Cwrow5m1 row5m1 vss {0.15f*kcap*kwire}
Cwrow5m0 row5m0 vss {0.15f*kcap*kwire}
Cwrowb6 rowb6 vss {0.15f*kcap*kwire}
Cwrow6 row6 vss {0.15f*kcap*kwire}
Cwrow6m1 row6m1 vss {0.15f*kcap*kwire}
Cwrow6m0 row6m0 vss {0.15f*kcap*kwire}
Cwrowb7 rowb7 vss {0.15f*kcap*kwire}
Cwrow7 row7 vss {0.15f*kcap*kwire}
Cwrow7m1 row7m1 vss {0.15f*kcap*kwire}
Cwrow7m0 row7m0 vss {0.15f*kcap*kwire}
Cwg0 g0 vss {0.15f*kcap*kwire}
Cwg1 g1 vss {0.15f*kcap*kwire}
Cwg2 g2 vss {0.15f*kcap*kwire}
Cwg3 g3 vss {0.15f*kcap*kwire}
Cwg4 g4 vss {0.15f*kcap*kwire}
Cwg5 g5 vss {0.15f*kcap*kwire}
Cwg6 g6 vss {0.15f*kcap*kwire}
Cwg7 g7 vss {0.15f*kcap*kwire}
Cwvref vref vss {0.15f*kcap*kwire}
.ends vref_dac
