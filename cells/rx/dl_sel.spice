.subckt dl_sel tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 spare sel0 sel1 sel2 sel3 sel4 out vdd vss
* lvt throughout: a 125 ps pulse crosses seven gates in series at full swing at ss

* SELECT COMPLEMENTS
Nps0 selb0 sel0 vdd vdd pmos_lvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u $ static
Nns0 selb0 sel0 vss vss nmos_lvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u $ static
Nps1 selb1 sel1 vdd vdd pmos_lvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u $ static
Nns1 selb1 sel1 vss vss nmos_lvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u $ static
Nps2 selb2 sel2 vdd vdd pmos_lvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u $ static
Nns2 selb2 sel2 vss vss nmos_lvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u $ static
Nps3 selb3 sel3 vdd vdd pmos_lvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u $ static
Nns3 selb3 sel3 vss vss nmos_lvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u $ static
Nps4 selb4 sel4 vdd vdd pmos_lvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u $ static
Nns4 selb4 sel4 vss vss nmos_lvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u $ static

* LEVELS 1-2, TRANSMISSION GATES
Nnga0 m1_0 selb0 tap0 vss nmos_lvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u $ two fins: two gates in series to a restoring inverter
Npga0 m1_0 sel0 tap0 vdd pmos_lvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
Nnga1 m1_0 sel0 tap1 vss nmos_lvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
Npga1 m1_0 selb0 tap1 vdd pmos_lvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
Nnga2 m1_1 selb0 tap2 vss nmos_lvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
Npga2 m1_1 sel0 tap2 vdd pmos_lvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
Nnga3 m1_1 sel0 tap3 vss nmos_lvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
Npga3 m1_1 selb0 tap3 vdd pmos_lvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
Nnga4 m1_2 selb0 tap4 vss nmos_lvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
Npga4 m1_2 sel0 tap4 vdd pmos_lvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
Nnga5 m1_2 sel0 tap5 vss nmos_lvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
Npga5 m1_2 selb0 tap5 vdd pmos_lvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
Nnga6 m1_3 selb0 tap6 vss nmos_lvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
Npga6 m1_3 sel0 tap6 vdd pmos_lvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
Nnga7 m1_3 sel0 tap7 vss nmos_lvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
Npga7 m1_3 selb0 tap7 vdd pmos_lvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
Nnga8 m1_4 selb0 tap8 vss nmos_lvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
Npga8 m1_4 sel0 tap8 vdd pmos_lvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
Nnga9 m1_4 sel0 tap9 vss nmos_lvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
Npga9 m1_4 selb0 tap9 vdd pmos_lvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
Nnga10 m1_5 selb0 tap10 vss nmos_lvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
Npga10 m1_5 sel0 tap10 vdd pmos_lvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
Nnga11 m1_5 sel0 tap11 vss nmos_lvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
Npga11 m1_5 selb0 tap11 vdd pmos_lvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
Nnga12 m1_6 selb0 tap12 vss nmos_lvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
Npga12 m1_6 sel0 tap12 vdd pmos_lvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
Nnga13 m1_6 sel0 tap13 vss nmos_lvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
Npga13 m1_6 selb0 tap13 vdd pmos_lvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
Nnga14 m1_7 selb0 tap14 vss nmos_lvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
Npga14 m1_7 sel0 tap14 vdd pmos_lvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
Nnga15 m1_7 sel0 tap15 vss nmos_lvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
Npga15 m1_7 selb0 tap15 vdd pmos_lvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
Nnga16 m1_8 selb0 tap16 vss nmos_lvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
Npga16 m1_8 sel0 tap16 vdd pmos_lvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
Nnga17 m1_8 sel0 tap17 vss nmos_lvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
Npga17 m1_8 selb0 tap17 vdd pmos_lvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
Nnga18 m1_9 selb0 tap18 vss nmos_lvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
Npga18 m1_9 sel0 tap18 vdd pmos_lvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
Nnga19 m1_9 sel0 tap19 vss nmos_lvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
Npga19 m1_9 selb0 tap19 vdd pmos_lvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
Nnga20 m1_10 selb0 tap20 vss nmos_lvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
Npga20 m1_10 sel0 tap20 vdd pmos_lvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
Nnga21 m1_10 sel0 tap21 vss nmos_lvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
Npga21 m1_10 selb0 tap21 vdd pmos_lvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
Nnga22 m1_11 selb0 tap22 vss nmos_lvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
Npga22 m1_11 sel0 tap22 vdd pmos_lvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
Nnga23 m1_11 sel0 tap23 vss nmos_lvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
Npga23 m1_11 selb0 tap23 vdd pmos_lvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
Nngb0 m2_0 selb1 m1_0 vss nmos_lvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
Npgb0 m2_0 sel1 m1_0 vdd pmos_lvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
Nngb1 m2_0 sel1 m1_1 vss nmos_lvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
Npgb1 m2_0 selb1 m1_1 vdd pmos_lvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
Nngb2 m2_1 selb1 m1_2 vss nmos_lvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
Npgb2 m2_1 sel1 m1_2 vdd pmos_lvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
Nngb3 m2_1 sel1 m1_3 vss nmos_lvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
Npgb3 m2_1 selb1 m1_3 vdd pmos_lvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
Nngb4 m2_2 selb1 m1_4 vss nmos_lvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
Npgb4 m2_2 sel1 m1_4 vdd pmos_lvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
Nngb5 m2_2 sel1 m1_5 vss nmos_lvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
Npgb5 m2_2 selb1 m1_5 vdd pmos_lvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
Nngb6 m2_3 selb1 m1_6 vss nmos_lvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
Npgb6 m2_3 sel1 m1_6 vdd pmos_lvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
Nngb7 m2_3 sel1 m1_7 vss nmos_lvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
Npgb7 m2_3 selb1 m1_7 vdd pmos_lvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
Nngb8 m2_4 selb1 m1_8 vss nmos_lvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
Npgb8 m2_4 sel1 m1_8 vdd pmos_lvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
Nngb9 m2_4 sel1 m1_9 vss nmos_lvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
Npgb9 m2_4 selb1 m1_9 vdd pmos_lvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
Nngb10 m2_5 selb1 m1_10 vss nmos_lvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
Npgb10 m2_5 sel1 m1_10 vdd pmos_lvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
Nngb11 m2_5 sel1 m1_11 vss nmos_lvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
Npgb11 m2_5 selb1 m1_11 vdd pmos_lvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u

* RESTORING INVERTERS
Npr0 r2_0 m2_0 vdd vdd pmos_lvt l=20n nfin=3 ASEJ=2.76e-15 ADEJ=2.76e-15 PSEJ=0.366u PDEJ=0.366u $ drives three gates in series
Nnr0 r2_0 m2_0 vss vss nmos_lvt l=20n nfin=3 ASEJ=2.76e-15 ADEJ=2.76e-15 PSEJ=0.366u PDEJ=0.366u $ drives three gates in series
Npr1 r2_1 m2_1 vdd vdd pmos_lvt l=20n nfin=3 ASEJ=2.76e-15 ADEJ=2.76e-15 PSEJ=0.366u PDEJ=0.366u
Nnr1 r2_1 m2_1 vss vss nmos_lvt l=20n nfin=3 ASEJ=2.76e-15 ADEJ=2.76e-15 PSEJ=0.366u PDEJ=0.366u
Npr2 r2_2 m2_2 vdd vdd pmos_lvt l=20n nfin=3 ASEJ=2.76e-15 ADEJ=2.76e-15 PSEJ=0.366u PDEJ=0.366u
Nnr2 r2_2 m2_2 vss vss nmos_lvt l=20n nfin=3 ASEJ=2.76e-15 ADEJ=2.76e-15 PSEJ=0.366u PDEJ=0.366u
Npr3 r2_3 m2_3 vdd vdd pmos_lvt l=20n nfin=3 ASEJ=2.76e-15 ADEJ=2.76e-15 PSEJ=0.366u PDEJ=0.366u
Nnr3 r2_3 m2_3 vss vss nmos_lvt l=20n nfin=3 ASEJ=2.76e-15 ADEJ=2.76e-15 PSEJ=0.366u PDEJ=0.366u
Npr4 r2_4 m2_4 vdd vdd pmos_lvt l=20n nfin=3 ASEJ=2.76e-15 ADEJ=2.76e-15 PSEJ=0.366u PDEJ=0.366u
Nnr4 r2_4 m2_4 vss vss nmos_lvt l=20n nfin=3 ASEJ=2.76e-15 ADEJ=2.76e-15 PSEJ=0.366u PDEJ=0.366u
Npr5 r2_5 m2_5 vdd vdd pmos_lvt l=20n nfin=3 ASEJ=2.76e-15 ADEJ=2.76e-15 PSEJ=0.366u PDEJ=0.366u
Nnr5 r2_5 m2_5 vss vss nmos_lvt l=20n nfin=3 ASEJ=2.76e-15 ADEJ=2.76e-15 PSEJ=0.366u PDEJ=0.366u

* LEVELS 3-5
* taps 16-23 pass a level-4 mux whose other input is tied high, the level of a parked tree,
* so every path crosses the same gates and loads
Nngc0 m3_0 selb2 r2_0 vss nmos_lvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
Npgc0 m3_0 sel2 r2_0 vdd pmos_lvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
Nngc1 m3_0 sel2 r2_1 vss nmos_lvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
Npgc1 m3_0 selb2 r2_1 vdd pmos_lvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
Nngc2 m3_1 selb2 r2_2 vss nmos_lvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
Npgc2 m3_1 sel2 r2_2 vdd pmos_lvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
Nngc3 m3_1 sel2 r2_3 vss nmos_lvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
Npgc3 m3_1 selb2 r2_3 vdd pmos_lvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
Nngc4 m3_2 selb2 r2_4 vss nmos_lvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
Npgc4 m3_2 sel2 r2_4 vdd pmos_lvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
Nngc5 m3_2 sel2 r2_5 vss nmos_lvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
Npgc5 m3_2 selb2 r2_5 vdd pmos_lvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
Nngd0 m4_0 selb3 m3_0 vss nmos_lvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
Npgd0 m4_0 sel3 m3_0 vdd pmos_lvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
Nngd1 m4_0 sel3 m3_1 vss nmos_lvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
Npgd1 m4_0 selb3 m3_1 vdd pmos_lvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
Nngd2 m4_1 selb3 m3_2 vss nmos_lvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
Npgd2 m4_1 sel3 m3_2 vdd pmos_lvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
Nngd3 m4_1 sel3 vdd vss nmos_lvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
Npgd3 m4_1 selb3 vdd vdd pmos_lvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
Nnge0 m5 selb4 m4_0 vss nmos_lvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
Npge0 m5 sel4 m4_0 vdd pmos_lvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
Nnge1 m5 sel4 m4_1 vss nmos_lvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
Npge1 m5 selb4 m4_1 vdd pmos_lvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u

* SPARE INPUT: an off leaf, so the tap that only one tree uses carries two leaves' load
Nnsp spare_leaf vss spare vss nmos_lvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u $ as a leaf
Npsp spare_leaf vdd spare vdd pmos_lvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u $ as a leaf

* OUTPUT INVERTER
Npo out m5 vdd vdd pmos_lvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u $ two fins: edges slow enough that a and b overlap
Nno out m5 vss vss nmos_lvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u $ two fins: edges slow enough that a and b overlap

* WIRE LOAD
Cw_tap0 tap0 vss {0.3f*kcap*kwire}
Cw_tap1 tap1 vss {0.3f*kcap*kwire}
Cw_tap2 tap2 vss {0.3f*kcap*kwire}
Cw_tap3 tap3 vss {0.3f*kcap*kwire}
Cw_tap4 tap4 vss {0.3f*kcap*kwire}
Cw_tap5 tap5 vss {0.3f*kcap*kwire}
Cw_tap6 tap6 vss {0.3f*kcap*kwire}
Cw_tap7 tap7 vss {0.3f*kcap*kwire}
Cw_tap8 tap8 vss {0.3f*kcap*kwire}
Cw_tap9 tap9 vss {0.3f*kcap*kwire}
Cw_tap10 tap10 vss {0.3f*kcap*kwire}
Cw_tap11 tap11 vss {0.3f*kcap*kwire}
Cw_tap12 tap12 vss {0.3f*kcap*kwire}
Cw_tap13 tap13 vss {0.3f*kcap*kwire}
Cw_tap14 tap14 vss {0.3f*kcap*kwire}
Cw_tap15 tap15 vss {0.3f*kcap*kwire}
Cw_tap16 tap16 vss {0.3f*kcap*kwire}
Cw_tap17 tap17 vss {0.3f*kcap*kwire}
Cw_tap18 tap18 vss {0.3f*kcap*kwire}
Cw_tap19 tap19 vss {0.3f*kcap*kwire}
Cw_tap20 tap20 vss {0.3f*kcap*kwire}
Cw_tap21 tap21 vss {0.3f*kcap*kwire}
Cw_tap22 tap22 vss {0.3f*kcap*kwire}
Cw_tap23 tap23 vss {0.3f*kcap*kwire}
Cw_spare spare vss {0.3f*kcap*kwire}
Cw_spare_leaf spare_leaf vss {0.15f*kcap*kwire}
Cw_selb0 selb0 vss {0.15f*kcap*kwire}
Cw_selb1 selb1 vss {0.15f*kcap*kwire}
Cw_selb2 selb2 vss {0.15f*kcap*kwire}
Cw_selb3 selb3 vss {0.15f*kcap*kwire}
Cw_selb4 selb4 vss {0.15f*kcap*kwire}
Cw_m1_0 m1_0 vss {0.15f*kcap*kwire}
Cw_m1_1 m1_1 vss {0.15f*kcap*kwire}
Cw_m1_2 m1_2 vss {0.15f*kcap*kwire}
Cw_m1_3 m1_3 vss {0.15f*kcap*kwire}
Cw_m1_4 m1_4 vss {0.15f*kcap*kwire}
Cw_m1_5 m1_5 vss {0.15f*kcap*kwire}
Cw_m1_6 m1_6 vss {0.15f*kcap*kwire}
Cw_m1_7 m1_7 vss {0.15f*kcap*kwire}
Cw_m1_8 m1_8 vss {0.15f*kcap*kwire}
Cw_m1_9 m1_9 vss {0.15f*kcap*kwire}
Cw_m1_10 m1_10 vss {0.15f*kcap*kwire}
Cw_m1_11 m1_11 vss {0.15f*kcap*kwire}
Cw_m2_0 m2_0 vss {0.15f*kcap*kwire}
Cw_m2_1 m2_1 vss {0.15f*kcap*kwire}
Cw_m2_2 m2_2 vss {0.15f*kcap*kwire}
Cw_m2_3 m2_3 vss {0.15f*kcap*kwire}
Cw_m2_4 m2_4 vss {0.15f*kcap*kwire}
Cw_m2_5 m2_5 vss {0.15f*kcap*kwire}
Cw_r2_0 r2_0 vss {0.15f*kcap*kwire}
Cw_r2_1 r2_1 vss {0.15f*kcap*kwire}
Cw_r2_2 r2_2 vss {0.15f*kcap*kwire}
Cw_r2_3 r2_3 vss {0.15f*kcap*kwire}
Cw_r2_4 r2_4 vss {0.15f*kcap*kwire}
Cw_r2_5 r2_5 vss {0.15f*kcap*kwire}
Cw_m3_0 m3_0 vss {0.15f*kcap*kwire}
Cw_m3_1 m3_1 vss {0.15f*kcap*kwire}
Cw_m3_2 m3_2 vss {0.15f*kcap*kwire}
Cw_m4_0 m4_0 vss {0.15f*kcap*kwire}
Cw_m4_1 m4_1 vss {0.15f*kcap*kwire}
Cw_m5 m5 vss {0.15f*kcap*kwire}
Cw_out out vss {0.15f*kcap*kwire}
.ends dl_sel
