.subckt dl_sel leaf0 leaf1 leaf2 leaf3 leaf4 leaf5 leaf6 leaf7 leaf8 leaf9 leaf10 leaf11 leaf12 leaf13 leaf14 leaf15 sel0 sel1 sel2 sel3 out vdd vss
* lvt throughout: a 125 ps pulse crosses four gates and two inverters at full swing at ss

* SELECT BUFFERS, both polarities driven here
* 2 fins: holds the selects against coupling from the taps through the gates' capacitance
Npsb0 selb0 sel0 vdd vdd pmos_lvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
Nnsb0 selb0 sel0 vss vss nmos_lvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
Npst0 selt0 selb0 vdd vdd pmos_lvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
Nnst0 selt0 selb0 vss vss nmos_lvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
Npsb1 selb1 sel1 vdd vdd pmos_lvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
Nnsb1 selb1 sel1 vss vss nmos_lvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
Npst1 selt1 selb1 vdd vdd pmos_lvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
Nnst1 selt1 selb1 vss vss nmos_lvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
Npsb2 selb2 sel2 vdd vdd pmos_lvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
Nnsb2 selb2 sel2 vss vss nmos_lvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
Npst2 selt2 selb2 vdd vdd pmos_lvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
Nnst2 selt2 selb2 vss vss nmos_lvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
Npsb3 selb3 sel3 vdd vdd pmos_lvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
Nnsb3 selb3 sel3 vss vss nmos_lvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
Npst3 selt3 selb3 vdd vdd pmos_lvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
Nnst3 selt3 selb3 vss vss nmos_lvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u

* LEVELS 1-2, TRANSMISSION GATES
Nnga0 m1_0 selb0 leaf0 vss nmos_lvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u $ two fins: two gates in series to a restoring inverter
Npga0 m1_0 selt0 leaf0 vdd pmos_lvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
Nnga1 m1_0 selt0 leaf1 vss nmos_lvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
Npga1 m1_0 selb0 leaf1 vdd pmos_lvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
Nnga2 m1_1 selb0 leaf2 vss nmos_lvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
Npga2 m1_1 selt0 leaf2 vdd pmos_lvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
Nnga3 m1_1 selt0 leaf3 vss nmos_lvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
Npga3 m1_1 selb0 leaf3 vdd pmos_lvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
Nnga4 m1_2 selb0 leaf4 vss nmos_lvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
Npga4 m1_2 selt0 leaf4 vdd pmos_lvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
Nnga5 m1_2 selt0 leaf5 vss nmos_lvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
Npga5 m1_2 selb0 leaf5 vdd pmos_lvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
Nnga6 m1_3 selb0 leaf6 vss nmos_lvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
Npga6 m1_3 selt0 leaf6 vdd pmos_lvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
Nnga7 m1_3 selt0 leaf7 vss nmos_lvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
Npga7 m1_3 selb0 leaf7 vdd pmos_lvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
Nnga8 m1_4 selb0 leaf8 vss nmos_lvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
Npga8 m1_4 selt0 leaf8 vdd pmos_lvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
Nnga9 m1_4 selt0 leaf9 vss nmos_lvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
Npga9 m1_4 selb0 leaf9 vdd pmos_lvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
Nnga10 m1_5 selb0 leaf10 vss nmos_lvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
Npga10 m1_5 selt0 leaf10 vdd pmos_lvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
Nnga11 m1_5 selt0 leaf11 vss nmos_lvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
Npga11 m1_5 selb0 leaf11 vdd pmos_lvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
Nnga12 m1_6 selb0 leaf12 vss nmos_lvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
Npga12 m1_6 selt0 leaf12 vdd pmos_lvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
Nnga13 m1_6 selt0 leaf13 vss nmos_lvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
Npga13 m1_6 selb0 leaf13 vdd pmos_lvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
Nnga14 m1_7 selb0 leaf14 vss nmos_lvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
Npga14 m1_7 selt0 leaf14 vdd pmos_lvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
Nnga15 m1_7 selt0 leaf15 vss nmos_lvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
Npga15 m1_7 selb0 leaf15 vdd pmos_lvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
Nngb0 m2_0 selb1 m1_0 vss nmos_lvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
Npgb0 m2_0 selt1 m1_0 vdd pmos_lvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
Nngb1 m2_0 selt1 m1_1 vss nmos_lvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
Npgb1 m2_0 selb1 m1_1 vdd pmos_lvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
Nngb2 m2_1 selb1 m1_2 vss nmos_lvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
Npgb2 m2_1 selt1 m1_2 vdd pmos_lvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
Nngb3 m2_1 selt1 m1_3 vss nmos_lvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
Npgb3 m2_1 selb1 m1_3 vdd pmos_lvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
Nngb4 m2_2 selb1 m1_4 vss nmos_lvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
Npgb4 m2_2 selt1 m1_4 vdd pmos_lvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
Nngb5 m2_2 selt1 m1_5 vss nmos_lvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
Npgb5 m2_2 selb1 m1_5 vdd pmos_lvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
Nngb6 m2_3 selb1 m1_6 vss nmos_lvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
Npgb6 m2_3 selt1 m1_6 vdd pmos_lvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
Nngb7 m2_3 selt1 m1_7 vss nmos_lvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
Npgb7 m2_3 selb1 m1_7 vdd pmos_lvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u

* RESTORING INVERTERS
Npr0 r2_0 m2_0 vdd vdd pmos_lvt l=20n nfin=3 ASEJ=2.76e-15 ADEJ=2.76e-15 PSEJ=0.366u PDEJ=0.366u $ drives two gates in series
Nnr0 r2_0 m2_0 vss vss nmos_lvt l=20n nfin=3 ASEJ=2.76e-15 ADEJ=2.76e-15 PSEJ=0.366u PDEJ=0.366u $ drives two gates in series
Npr1 r2_1 m2_1 vdd vdd pmos_lvt l=20n nfin=3 ASEJ=2.76e-15 ADEJ=2.76e-15 PSEJ=0.366u PDEJ=0.366u
Nnr1 r2_1 m2_1 vss vss nmos_lvt l=20n nfin=3 ASEJ=2.76e-15 ADEJ=2.76e-15 PSEJ=0.366u PDEJ=0.366u
Npr2 r2_2 m2_2 vdd vdd pmos_lvt l=20n nfin=3 ASEJ=2.76e-15 ADEJ=2.76e-15 PSEJ=0.366u PDEJ=0.366u
Nnr2 r2_2 m2_2 vss vss nmos_lvt l=20n nfin=3 ASEJ=2.76e-15 ADEJ=2.76e-15 PSEJ=0.366u PDEJ=0.366u
Npr3 r2_3 m2_3 vdd vdd pmos_lvt l=20n nfin=3 ASEJ=2.76e-15 ADEJ=2.76e-15 PSEJ=0.366u PDEJ=0.366u
Nnr3 r2_3 m2_3 vss vss nmos_lvt l=20n nfin=3 ASEJ=2.76e-15 ADEJ=2.76e-15 PSEJ=0.366u PDEJ=0.366u

* LEVELS 3-4
Nngc0 m3_0 selb2 r2_0 vss nmos_lvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
Npgc0 m3_0 selt2 r2_0 vdd pmos_lvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
Nngc1 m3_0 selt2 r2_1 vss nmos_lvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
Npgc1 m3_0 selb2 r2_1 vdd pmos_lvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
Nngc2 m3_1 selb2 r2_2 vss nmos_lvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
Npgc2 m3_1 selt2 r2_2 vdd pmos_lvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
Nngc3 m3_1 selt2 r2_3 vss nmos_lvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
Npgc3 m3_1 selb2 r2_3 vdd pmos_lvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
Nngd0 m4 selb3 m3_0 vss nmos_lvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
Npgd0 m4 selt3 m3_0 vdd pmos_lvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
Nngd1 m4 selt3 m3_1 vss nmos_lvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
Npgd1 m4 selb3 m3_1 vdd pmos_lvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u

* OUTPUT INVERTER
Npo out m4 vdd vdd pmos_lvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u $ two fins: edges slow enough that the interpolator's inputs overlap
Nno out m4 vss vss nmos_lvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u $ two fins: edges slow enough that the interpolator's inputs overlap

* WIRE LOAD, strobe nets at 0.3 fF a fanout; out's is placed by the interpolator
Cw_leaf0 leaf0 vss {0.3f*kcap*kwire}
Cw_leaf1 leaf1 vss {0.3f*kcap*kwire}
Cw_leaf2 leaf2 vss {0.3f*kcap*kwire}
Cw_leaf3 leaf3 vss {0.3f*kcap*kwire}
Cw_leaf4 leaf4 vss {0.3f*kcap*kwire}
Cw_leaf5 leaf5 vss {0.3f*kcap*kwire}
Cw_leaf6 leaf6 vss {0.3f*kcap*kwire}
Cw_leaf7 leaf7 vss {0.3f*kcap*kwire}
Cw_leaf8 leaf8 vss {0.3f*kcap*kwire}
Cw_leaf9 leaf9 vss {0.3f*kcap*kwire}
Cw_leaf10 leaf10 vss {0.3f*kcap*kwire}
Cw_leaf11 leaf11 vss {0.3f*kcap*kwire}
Cw_leaf12 leaf12 vss {0.3f*kcap*kwire}
Cw_leaf13 leaf13 vss {0.3f*kcap*kwire}
Cw_leaf14 leaf14 vss {0.3f*kcap*kwire}
Cw_leaf15 leaf15 vss {0.3f*kcap*kwire}
Cw_m1_0 m1_0 vss {0.3f*kcap*kwire}
Cw_m1_1 m1_1 vss {0.3f*kcap*kwire}
Cw_m1_2 m1_2 vss {0.3f*kcap*kwire}
Cw_m1_3 m1_3 vss {0.3f*kcap*kwire}
Cw_m1_4 m1_4 vss {0.3f*kcap*kwire}
Cw_m1_5 m1_5 vss {0.3f*kcap*kwire}
Cw_m1_6 m1_6 vss {0.3f*kcap*kwire}
Cw_m1_7 m1_7 vss {0.3f*kcap*kwire}
Cw_m2_0 m2_0 vss {0.3f*kcap*kwire}
Cw_m2_1 m2_1 vss {0.3f*kcap*kwire}
Cw_m2_2 m2_2 vss {0.3f*kcap*kwire}
Cw_m2_3 m2_3 vss {0.3f*kcap*kwire}
Cw_r2_0 r2_0 vss {0.3f*kcap*kwire}
Cw_r2_1 r2_1 vss {0.3f*kcap*kwire}
Cw_r2_2 r2_2 vss {0.3f*kcap*kwire}
Cw_r2_3 r2_3 vss {0.3f*kcap*kwire}
Cw_m3_0 m3_0 vss {0.3f*kcap*kwire}
Cw_m3_1 m3_1 vss {0.3f*kcap*kwire}
Cw_m4 m4 vss {0.3f*kcap*kwire}
Cw_sel0 sel0 vss {0.15f*kcap*kwire}
Cw_sel1 sel1 vss {0.15f*kcap*kwire}
Cw_sel2 sel2 vss {0.15f*kcap*kwire}
Cw_sel3 sel3 vss {0.15f*kcap*kwire}
Cw_selb0 selb0 vss {0.15f*kcap*kwire}
Cw_selb1 selb1 vss {0.15f*kcap*kwire}
Cw_selb2 selb2 vss {0.15f*kcap*kwire}
Cw_selb3 selb3 vss {0.15f*kcap*kwire}
Cw_selt0 selt0 vss {0.15f*kcap*kwire}
Cw_selt1 selt1 vss {0.15f*kcap*kwire}
Cw_selt2 selt2 vss {0.15f*kcap*kwire}
Cw_selt3 selt3 vss {0.15f*kcap*kwire}
.ends dl_sel
