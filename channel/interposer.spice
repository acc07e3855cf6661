* SKIN EFFECT, ONE 150 UM CONDUCTOR
* 1.25 ohm at dc, rising as sqrt(f) above 18 GHz
.subckt interposer_skin a b
R0 a b 12         $ resistance limit, far above 40 GHz
R1 a s1 2.334
L1 s1 b 16.5p
R2 a s2 5.534
L2 s2 b 12.04p
R3 a s3 9.294
L3 s3 b 6.22p
.ends interposer_skin

* OXIDE LOSS
* tan(delta) = 0.002 from 100 MHz to 40 GHz with one Debye pole a decade at 0.1, 1, 10 and 100 GHz.
* cline is the capacitance at 4 GHz.
.subckt interposer_oxide a params: cline=1f
Cinf a 0 {cline*0.99372}
R1 a d1 {1.592n/(cline*0.003392)}
C1 d1 0 {cline*0.003392}
R2 a d2 {159.2p/(cline*0.002922)}
C2 d2 0 {cline*0.002922}
R3 a d3 {15.92p/(cline*0.002801)}
C3 d3 0 {cline*0.002801}
R4 a d4 {1.592p/(cline*0.003694)}
C4 d4 0 {cline*0.003694}
.ends interposer_oxide

* 150 UM OF DQ BETWEEN ITS TWO AGGRESSORS
* copper 2 um wide and 1.2 um thick at 2 um spaces, 3 um of oxide to the ground plane
* the aggressors' outer neighbours are quiet lines, folded into their ground capacitance
.subckt interposer_dq_section a_in v_in b_in a_out v_out b_out
La a_in a_mid 47.1p
Lv v_in v_mid 47.84p
Lb b_in b_mid 47.1p
Kav La Lv 0.1258
Kvb Lv Lb 0.1258
Kab La Lb 0.0158
Xsa a_mid a_out interposer_skin
Xsv v_mid v_out interposer_skin
Xsb b_mid b_out interposer_skin
* half of the shunt capacitance at each end
Xoa1 a_in interposer_oxide cline=9.217f
Xov1 v_in interposer_oxide cline=7.902f
Xob1 b_in interposer_oxide cline=9.217f
Xoa2 a_out interposer_oxide cline=9.217f
Xov2 v_out interposer_oxide cline=7.902f
Xob2 b_out interposer_oxide cline=9.217f
Cav1 a_in v_in 1.315f
Cvb1 v_in b_in 1.315f
Cav2 a_out v_out 1.315f
Cvb2 v_out b_out 1.315f
.ends interposer_dq_section

* 150 UM OF A STROBE PAIR
.subckt interposer_pair_section t_in c_in t_out c_out
Lt t_in t_mid 47.08p
Lc c_in c_mid 47.08p
Ktc Lt Lc 0.1248
Xst t_mid t_out interposer_skin
Xsc c_mid c_out interposer_skin
Xot1 t_in interposer_oxide cline=9.217f
Xoc1 c_in interposer_oxide cline=9.217f
Xot2 t_out interposer_oxide cline=9.217f
Xoc2 c_out interposer_oxide cline=9.217f
Ctc1 t_in c_in 1.315f
Ctc2 t_out c_out 1.315f
.ends interposer_pair_section

* 3 MM LINE, 20 SECTIONS
.subckt interposer_line dq_h ag1_h ag2_h wt_h wc_h rt_h rc_h dq_d ag1_d ag2_d wt_d wc_d rt_d rc_d
* DQ AND AGGRESSORS
Xd1 ag1_h dq_h ag2_h a1 v1 b1 interposer_dq_section
Xd2 a1 v1 b1 a2 v2 b2 interposer_dq_section
Xd3 a2 v2 b2 a3 v3 b3 interposer_dq_section
Xd4 a3 v3 b3 a4 v4 b4 interposer_dq_section
Xd5 a4 v4 b4 a5 v5 b5 interposer_dq_section
Xd6 a5 v5 b5 a6 v6 b6 interposer_dq_section
Xd7 a6 v6 b6 a7 v7 b7 interposer_dq_section
Xd8 a7 v7 b7 a8 v8 b8 interposer_dq_section
Xd9 a8 v8 b8 a9 v9 b9 interposer_dq_section
Xd10 a9 v9 b9 a10 v10 b10 interposer_dq_section
Xd11 a10 v10 b10 a11 v11 b11 interposer_dq_section
Xd12 a11 v11 b11 a12 v12 b12 interposer_dq_section
Xd13 a12 v12 b12 a13 v13 b13 interposer_dq_section
Xd14 a13 v13 b13 a14 v14 b14 interposer_dq_section
Xd15 a14 v14 b14 a15 v15 b15 interposer_dq_section
Xd16 a15 v15 b15 a16 v16 b16 interposer_dq_section
Xd17 a16 v16 b16 a17 v17 b17 interposer_dq_section
Xd18 a17 v17 b17 a18 v18 b18 interposer_dq_section
Xd19 a18 v18 b18 a19 v19 b19 interposer_dq_section
Xd20 a19 v19 b19 ag1_d dq_d ag2_d interposer_dq_section
* WDQS
Xw1 wt_h wc_h wt1 wc1 interposer_pair_section
Xw2 wt1 wc1 wt2 wc2 interposer_pair_section
Xw3 wt2 wc2 wt3 wc3 interposer_pair_section
Xw4 wt3 wc3 wt4 wc4 interposer_pair_section
Xw5 wt4 wc4 wt5 wc5 interposer_pair_section
Xw6 wt5 wc5 wt6 wc6 interposer_pair_section
Xw7 wt6 wc6 wt7 wc7 interposer_pair_section
Xw8 wt7 wc7 wt8 wc8 interposer_pair_section
Xw9 wt8 wc8 wt9 wc9 interposer_pair_section
Xw10 wt9 wc9 wt10 wc10 interposer_pair_section
Xw11 wt10 wc10 wt11 wc11 interposer_pair_section
Xw12 wt11 wc11 wt12 wc12 interposer_pair_section
Xw13 wt12 wc12 wt13 wc13 interposer_pair_section
Xw14 wt13 wc13 wt14 wc14 interposer_pair_section
Xw15 wt14 wc14 wt15 wc15 interposer_pair_section
Xw16 wt15 wc15 wt16 wc16 interposer_pair_section
Xw17 wt16 wc16 wt17 wc17 interposer_pair_section
Xw18 wt17 wc17 wt18 wc18 interposer_pair_section
Xw19 wt18 wc18 wt19 wc19 interposer_pair_section
Xw20 wt19 wc19 wt_d wc_d interposer_pair_section
* RDQS
Xr1 rt_h rc_h rt1 rc1 interposer_pair_section
Xr2 rt1 rc1 rt2 rc2 interposer_pair_section
Xr3 rt2 rc2 rt3 rc3 interposer_pair_section
Xr4 rt3 rc3 rt4 rc4 interposer_pair_section
Xr5 rt4 rc4 rt5 rc5 interposer_pair_section
Xr6 rt5 rc5 rt6 rc6 interposer_pair_section
Xr7 rt6 rc6 rt7 rc7 interposer_pair_section
Xr8 rt7 rc7 rt8 rc8 interposer_pair_section
Xr9 rt8 rc8 rt9 rc9 interposer_pair_section
Xr10 rt9 rc9 rt10 rc10 interposer_pair_section
Xr11 rt10 rc10 rt11 rc11 interposer_pair_section
Xr12 rt11 rc11 rt12 rc12 interposer_pair_section
Xr13 rt12 rc12 rt13 rc13 interposer_pair_section
Xr14 rt13 rc13 rt14 rc14 interposer_pair_section
Xr15 rt14 rc14 rt15 rc15 interposer_pair_section
Xr16 rt15 rc15 rt16 rc16 interposer_pair_section
Xr17 rt16 rc16 rt17 rc17 interposer_pair_section
Xr18 rt17 rc17 rt18 rc18 interposer_pair_section
Xr19 rt18 rc18 rt19 rc19 interposer_pair_section
Xr20 rt19 rc19 rt_d rc_d interposer_pair_section
.ends interposer_line

* LINE WITH PADS
.subckt interposer dq_h ag1_h ag2_h wt_h wc_h rt_h rc_h dq_d ag1_d ag2_d wt_d wc_d rt_d rc_d
Xline dq_h ag1_h ag2_h wt_h wc_h rt_h rc_h dq_d ag1_d ag2_d wt_d wc_d rt_d rc_d interposer_line
* pad and ESD, host side
Cpad_dq_h dq_h 0 150f
Cpad_ag1_h ag1_h 0 150f
Cpad_ag2_h ag2_h 0 150f
Cpad_wt_h wt_h 0 150f
Cpad_wc_h wc_h 0 150f
Cpad_rt_h rt_h 0 150f
Cpad_rc_h rc_h 0 150f
* pad and ESD, DRAM side
Cpad_dq_d dq_d 0 150f
Cpad_ag1_d ag1_d 0 150f
Cpad_ag2_d ag2_d 0 150f
Cpad_wt_d wt_d 0 150f
Cpad_wc_d wc_d 0 150f
Cpad_rt_d rt_d 0 150f
Cpad_rc_d rc_d 0 150f
.ends interposer
