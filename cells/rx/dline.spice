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

* TAP TREES, one for the even taps and one for the odd: each tap has one path to the
* interpolator, and a coarse step moves only the tree whose tap is leaving
xdec code3 code4 code5 code6 code7 esel0 esel1 esel2 esel3 vdd vss dl_dec
xsele tap0 tap2 tap4 tap6 tap8 tap10 tap12 tap14 tap16 tap18 tap20 tap22 tap24 vss vss vss esel0 esel1 esel2 esel3 a vdd vss dl_sel
xselo tap1 tap3 tap5 tap7 tap9 tap11 tap13 tap15 tap17 tap19 tap21 tap23 vss vss vss vss code4 code5 code6 code7 b vdd vss dl_sel

* INTERPOLATOR, code3 turns the weights over on odd coarse codes
xpi a b code0 code1 code2 code3 out outb vdd vss dl_pi
.ends dline
