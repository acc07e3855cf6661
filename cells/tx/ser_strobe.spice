.subckt ser_strobe e0 e1 e2 e3 ld ck0 ck90 ck180 ck270 s0 s2 vdd vss
* WDQS only ever sends 1010 or 0000 in a 2 GHz cycle, so one 4-bit register of cycle enables
* (e_j for cycle j of the word) feeds branches 0 and 2, and branches 1 and 3 are tied low in
* the parent. Retiming, buffer and phase loads copy ser16to4 so that the strobe keeps the
* data's timing.
* LOCAL CK0 BUFFER
xckbuf ck0 ckr vdd vss tx_ckbuf
* LOAD/SHIFT REGISTER
xmux0 ld e0 r1 m0 vdd vss tx_ldmux
xreg0 m0 ckr r0 vdd vss tspc_dff
xmux1 ld e1 r2 m1 vdd vss tx_ldmux
xreg1 m1 ckr r1 vdd vss tspc_dff
xmux2 ld e2 r3 m2 vdd vss tx_ldmux
xreg2 m2 ckr r2 vdd vss tspc_dff
xmux3 ld e3 vss m3 vdd vss tx_ldmux
xreg3 m3 ckr r3 vdd vss tspc_dff
* RETIMING, AS STREAMS 0 AND 2 OF SER16TO4
xret0 r0 ck180 s0 vdd vss tspc_dff
xret2 r0 ck0 s2 vdd vss tspc_dff
* DUMMY CLOCK LOADS, TWO FLOPS ON EVERY PHASE
xdummy180 vss ck180 dummy180 vdd vss tspc_dff
xdummy90a vss ck90 dummy90a vdd vss tspc_dff
xdummy90b vss ck90 dummy90b vdd vss tspc_dff
xdummy270a vss ck270 dummy270a vdd vss tspc_dff
xdummy270b vss ck270 dummy270b vdd vss tspc_dff
* WIRE LOAD
Cckr ckr vss {0.15f*4*kcap*kwire} $ spans 4 flops
Cm0 m0 vss {0.15f*kcap*kwire}
Cr0 r0 vss {0.15f*kcap*kwire}
Cm1 m1 vss {0.15f*kcap*kwire}
Cr1 r1 vss {0.15f*kcap*kwire}
Cm2 m2 vss {0.15f*kcap*kwire}
Cr2 r2 vss {0.15f*kcap*kwire}
Cm3 m3 vss {0.15f*kcap*kwire}
Cr3 r3 vss {0.15f*kcap*kwire}
Cdummy180 dummy180 vss {0.15f*kcap*kwire}
Cdummy90a dummy90a vss {0.15f*kcap*kwire}
Cdummy90b dummy90b vss {0.15f*kcap*kwire}
Cdummy270a dummy270a vss {0.15f*kcap*kwire}
Cdummy270b dummy270b vss {0.15f*kcap*kwire}
Cs0 s0 vss {0.15f*kcap*kwire}
Cs2 s2 vss {0.15f*kcap*kwire}
.ends ser_strobe
