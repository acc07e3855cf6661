* Behavioural stand-in of lane_rx for bringing up the lane bench (never in cells/).
* Ideal comparators, an ideal transmission-line delay in place of dline and XSPICE
* flip-flops in place of div2 and the slicers; dly sets the strobe delay in seconds. The
* comparator swings 0 to 1.4 V so that the matched line delivers 0 to 0.7 V.
.subckt lane_rx dq_h rt_h rc_h en rst code0 code1 code2 code3 code4 code5 code6 code7
+ vc0 vc1 vc2 vc3 vc4 vc5 pd q0 q1 q2 q3 rck0 rck90 rck180 rck270 vref vdd_rx vdd_st vss dly=150p

* STROBE
bsa sa vss v = 0.7*(1 + tanh(60*(v(rt_h) - v(rc_h))))*(v(en) > 0.35 ? 1 : 0)
rsa sa sai 50
tdl sai vss sad vss z0=50 td={dly}
rdl sad vss 50
adc [sad rst] [dck drst] adcm
ainv dck dckb invm
adiv0 d0n dck null drst drck0 drck0n dffm
adiv1 drck0 dckb null drst drck90 drck90n dffm
abuf drck90n d0n bufm

* SLICERS
bvref vref vss v = 0.2 + (v(vc0) + 2*v(vc1) + 4*v(vc2) + 8*v(vc3) + 16*v(vc4) + 32*v(vc5))/0.7*0.3/63
bdiff dq_h_rel vss v = v(dq_h) - v(vref) + 0.35
acmp2 [dq_h_rel] [dcmp2] adcm
as0 dcmp2 drck0 null null dq0 null dffm
as1 dcmp2 drck90 null null dq1 null dffm
as2 dcmp2 drck0n null null dq2 null dffm
as3 dcmp2 drck90n null null dq3 null dffm
adac [drck0 drck90 drck0n drck90n dq0 dq1 dq2 dq3] [rck0 rck90 rck180 rck270 q0 q1 q2 q3] dacm

.model adcm adc_bridge(in_low=0.349 in_high=0.351 rise_delay=1e-13 fall_delay=1e-13)
.model dacm dac_bridge(out_low=0 out_high=0.7 t_rise=15e-12 t_fall=15e-12)
.model invm d_inverter(rise_delay=1e-13 fall_delay=1e-13)
.model bufm d_buffer(rise_delay=1e-13 fall_delay=1e-13)
.model dffm d_dff(clk_delay=2e-11 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-13 fall_delay=1e-13)
.ends lane_rx
