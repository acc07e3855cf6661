.subckt lane_rx dq_h rt_h rc_h en rst code0 code1 code2 code3 code4 code5 code6 code7
+ vc0 vc1 vc2 vc3 vc4 vc5 pd q0 q1 q2 q3 rck0 rck90 rck180 rck270 vref vdd_rx vdd_st vss

* STROBE PATH
xamp rt_h rc_h en sa sab vdd_st vss strobe_amp
xdl sa code0 code1 code2 code3 code4 code5 code6 code7 dlo dlob vdd_st vss dline
xdiv dlo dlob rst dv0 dv90 dv180 dv270 vdd_st vss div2

* SLICER CLOCK BUFFERS, one a phase for the 16 DQs
xrb0 dv0 rck0 vdd_st vss rck_buf
xrb90 dv90 rck90 vdd_st vss rck_buf
xrb180 dv180 rck180 vdd_st vss rck_buf
xrb270 dv270 rck270 vdd_st vss rck_buf

* OTHER 15 DQS' SLICER CLOCKS, lumped dummies (the bench supplies rck_dummies)
xdum0 rck0 vdd_st vss rck_dummies
xdum90 rck90 vdd_st vss rck_dummies
xdum180 rck180 vdd_st vss rck_dummies
xdum270 rck270 vdd_st vss rck_dummies

* SLICERS
xvref vc0 vc1 vc2 vc3 vc4 vc5 pd vref vdd_rx vss vref_dac
xsa0 dq_h vref rck0 sp0 sn0 vdd_rx vss strongarm
xsa1 dq_h vref rck90 sp1 sn1 vdd_rx vss strongarm
xsa2 dq_h vref rck180 sp2 sn2 vdd_rx vss strongarm
xsa3 dq_h vref rck270 sp3 sn3 vdd_rx vss strongarm
xsr0 sn0 sp0 q0 qb0 vdd_rx vss sr_latch
xsr1 sn1 sp1 q1 qb1 vdd_rx vss sr_latch
xsr2 sn2 sp2 q2 qb2 vdd_rx vss sr_latch
xsr3 sn3 sp3 q3 qb3 vdd_rx vss sr_latch
.ends lane_rx
