.subckt dline in code0 code1 code2 code3 code4 code5 code6 code7 out outb vdd vss

* COARSE TAPS
xbuf0 in s0 tap0 vdd vss dl_buf
xbuf1 s0 s1 tap1 vdd vss dl_buf
xbuf2 s1 s2 tap2 vdd vss dl_buf
xbuf3 s2 s3 tap3 vdd vss dl_buf
xbuf4 s3 s4 tap4 vdd vss dl_buf
xbuf5 s4 s5 tap5 vdd vss dl_buf
xbuf6 s5 s6 tap6 vdd vss dl_buf
xbuf7 s6 s7 tap7 vdd vss dl_buf
xbuf8 s7 s8 tap8 vdd vss dl_buf
xbuf9 s8 s9 tap9 vdd vss dl_buf
xbuf10 s9 s10 tap10 vdd vss dl_buf
xbuf11 s10 s11 tap11 vdd vss dl_buf
xbuf12 s11 s12 tap12 vdd vss dl_buf
xbuf13 s12 s13 tap13 vdd vss dl_buf
xbuf14 s13 s14 tap14 vdd vss dl_buf
xbuf15 s14 s15 tap15 vdd vss dl_buf
xbuf16 s15 s16 tap16 vdd vss dl_buf
xbuf17 s16 s17 tap17 vdd vss dl_buf
xbuf18 s17 s18 tap18 vdd vss dl_buf
xbuf19 s18 s19 tap19 vdd vss dl_buf
xbuf20 s19 s20 tap20 vdd vss dl_buf
xbuf21 s20 s21 tap21 vdd vss dl_buf
xbuf22 s21 s22 tap22 vdd vss dl_buf
xbuf23 s22 s23 tap23 vdd vss dl_buf
xbuf24 s23 s24 tap24 vdd vss dl_buf
* last stage's load, so that tap 24 matches the others
xbuf25 s24 s25 tap25 vdd vss dl_buf

* TAP PAIR: a takes tap coarse, b takes tap coarse+1; each end tap also feeds the other tree's spare leaf
xsela tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 code3 code4 code5 code6 code7 a vdd vss dl_sel
xselb tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap0 code3 code4 code5 code6 code7 b vdd vss dl_sel

* INTERPOLATOR
xpi a b code0 code1 code2 out outb vdd vss dl_pi

* WIRE LOAD, TAP ROUTES
Cw_tap0 tap0 vss {0.15f*kcap*kwire}
Cw_tap1 tap1 vss {0.15f*kcap*kwire}
Cw_tap2 tap2 vss {0.15f*kcap*kwire}
Cw_tap3 tap3 vss {0.15f*kcap*kwire}
Cw_tap4 tap4 vss {0.15f*kcap*kwire}
Cw_tap5 tap5 vss {0.15f*kcap*kwire}
Cw_tap6 tap6 vss {0.15f*kcap*kwire}
Cw_tap7 tap7 vss {0.15f*kcap*kwire}
Cw_tap8 tap8 vss {0.15f*kcap*kwire}
Cw_tap9 tap9 vss {0.15f*kcap*kwire}
Cw_tap10 tap10 vss {0.15f*kcap*kwire}
Cw_tap11 tap11 vss {0.15f*kcap*kwire}
Cw_tap12 tap12 vss {0.15f*kcap*kwire}
Cw_tap13 tap13 vss {0.15f*kcap*kwire}
Cw_tap14 tap14 vss {0.15f*kcap*kwire}
Cw_tap15 tap15 vss {0.15f*kcap*kwire}
Cw_tap16 tap16 vss {0.15f*kcap*kwire}
Cw_tap17 tap17 vss {0.15f*kcap*kwire}
Cw_tap18 tap18 vss {0.15f*kcap*kwire}
Cw_tap19 tap19 vss {0.15f*kcap*kwire}
Cw_tap20 tap20 vss {0.15f*kcap*kwire}
Cw_tap21 tap21 vss {0.15f*kcap*kwire}
Cw_tap22 tap22 vss {0.15f*kcap*kwire}
Cw_tap23 tap23 vss {0.15f*kcap*kwire}
Cw_tap24 tap24 vss {0.15f*kcap*kwire}
Cw_tap25 tap25 vss {0.15f*kcap*kwire}
Cw_a a vss {0.15f*kcap*kwire}
Cw_b b vss {0.15f*kcap*kwire}
.ends dline
