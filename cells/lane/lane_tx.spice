.subckt lane_tx d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ e0 e1 e2 e3
+ ld_sync_n ck0 ck90 ck180 ck270 pd oe dq_h wt_h wc_h vdd_dq vdd_st vss

* DQ PATH
xserd d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 ld_sync_n ck0 ck90 ck180 ck270
+ sd0 sd1 sd2 sd3 ldd vdd_dq vss ser16to4
xbiasd pd nbd vdd_dq vss cml_bias
xmuxd sd0 sd1 sd2 sd3 ck0 ck90 ck180 ck270 nbd mdp mdn vdd_dq vss cml_mux4
xc2cd mdp mdn pd cdq vdd_dq vss cml2cmos
xdrvd cdq oe dq_h vdd_dq vss tx_driver

* WDQS PATH
xserw e0 e1 e2 e3 ldd ck0 ck90 ck180 ck270 sw0 sw2 vdd_st vss ser_strobe
xbiasw pd nbw vdd_st vss cml_bias
xmuxw sw0 vss sw2 vss ck0 ck90 ck180 ck270 nbw mwp mwn vdd_st vss cml_mux4
xc2ct mwp mwn pd cwt vdd_st vss cml2cmos
xc2cc mwn mwp pd cwc vdd_st vss cml2cmos
xdrvt cwt oe wt_h vdd_st vss tx_driver
xdrvc cwc oe wc_h vdd_st vss tx_driver
.ends lane_tx
