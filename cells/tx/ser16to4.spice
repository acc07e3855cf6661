.subckt ser16to4 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 ld_sync_n ck0 ck90 ck180 ck270 s0 s1 s2 s3 ld vdd vss
* LOCAL CK0 BUFFER AND LOAD PULSE
xckbuf ck0 ckr vdd vss tx_ckbuf
xloadgen ckr ld_sync_n ld vdd vss tx_loadgen
* LOAD/SHIFT REGISTERS, STREAM K HOLDS DK DK+4 DK+8 DK+12
* the last bit of each register shifts in zeros
xmux00 ld d0 r01 m00 vdd vss tx_ldmux
xreg00 m00 ckr r00 vdd vss tspc_dff
xmux01 ld d4 r02 m01 vdd vss tx_ldmux
xreg01 m01 ckr r01 vdd vss tspc_dff
xmux02 ld d8 r03 m02 vdd vss tx_ldmux
xreg02 m02 ckr r02 vdd vss tspc_dff
xmux03 ld d12 vss m03 vdd vss tx_ldmux
xreg03 m03 ckr r03 vdd vss tspc_dff
xmux10 ld d1 r11 m10 vdd vss tx_ldmux
xreg10 m10 ckr r10 vdd vss tspc_dff
xmux11 ld d5 r12 m11 vdd vss tx_ldmux
xreg11 m11 ckr r11 vdd vss tspc_dff
xmux12 ld d9 r13 m12 vdd vss tx_ldmux
xreg12 m12 ckr r12 vdd vss tspc_dff
xmux13 ld d13 vss m13 vdd vss tx_ldmux
xreg13 m13 ckr r13 vdd vss tspc_dff
xmux20 ld d2 r21 m20 vdd vss tx_ldmux
xreg20 m20 ckr r20 vdd vss tspc_dff
xmux21 ld d6 r22 m21 vdd vss tx_ldmux
xreg21 m21 ckr r21 vdd vss tspc_dff
xmux22 ld d10 r23 m22 vdd vss tx_ldmux
xreg22 m22 ckr r22 vdd vss tspc_dff
xmux23 ld d14 vss m23 vdd vss tx_ldmux
xreg23 m23 ckr r23 vdd vss tspc_dff
xmux30 ld d3 r31 m30 vdd vss tx_ldmux
xreg30 m30 ckr r30 vdd vss tspc_dff
xmux31 ld d7 r32 m31 vdd vss tx_ldmux
xreg31 m31 ckr r31 vdd vss tspc_dff
xmux32 ld d11 r33 m32 vdd vss tx_ldmux
xreg32 m32 ckr r32 vdd vss tspc_dff
xmux33 ld d15 vss m33 vdd vss tx_ldmux
xreg33 m33 ckr r33 vdd vss tspc_dff
* RETIMING, STREAM K ON CK(K+2)
xret0 r00 ck180 s0 vdd vss tspc_dff
xret1 r10 ck270 s1 vdd vss tspc_dff
* raw ck0 leads ckr by the buffer, so xret2 takes r20 before it shifts
xret2 r20 ck0 s2 vdd vss tspc_dff
* without the ck180 stage s3 would run one 2 GHz cycle ahead of the other streams
xret3a r30 ck180 t3 vdd vss tspc_dff
xret3b t3 ck90 s3 vdd vss tspc_dff
* DUMMY CLOCK LOADS, TWO FLOPS ON EVERY PHASE
xdummy90 vss ck90 dummy90 vdd vss tspc_dff
xdummy270 vss ck270 dummy270 vdd vss tspc_dff
* WIRE LOAD
Cckr ckr vss {0.15f*17*kcap*kwire} $ spans 17 flops
Cld ld vss {0.15f*16*kcap*kwire} $ spans 16 muxes
Cm00 m00 vss {0.15f*kcap*kwire}
Cr00 r00 vss {0.15f*kcap*kwire}
Cm01 m01 vss {0.15f*kcap*kwire}
Cr01 r01 vss {0.15f*kcap*kwire}
Cm02 m02 vss {0.15f*kcap*kwire}
Cr02 r02 vss {0.15f*kcap*kwire}
Cm03 m03 vss {0.15f*kcap*kwire}
Cr03 r03 vss {0.15f*kcap*kwire}
Cm10 m10 vss {0.15f*kcap*kwire}
Cr10 r10 vss {0.15f*kcap*kwire}
Cm11 m11 vss {0.15f*kcap*kwire}
Cr11 r11 vss {0.15f*kcap*kwire}
Cm12 m12 vss {0.15f*kcap*kwire}
Cr12 r12 vss {0.15f*kcap*kwire}
Cm13 m13 vss {0.15f*kcap*kwire}
Cr13 r13 vss {0.15f*kcap*kwire}
Cm20 m20 vss {0.15f*kcap*kwire}
Cr20 r20 vss {0.15f*kcap*kwire}
Cm21 m21 vss {0.15f*kcap*kwire}
Cr21 r21 vss {0.15f*kcap*kwire}
Cm22 m22 vss {0.15f*kcap*kwire}
Cr22 r22 vss {0.15f*kcap*kwire}
Cm23 m23 vss {0.15f*kcap*kwire}
Cr23 r23 vss {0.15f*kcap*kwire}
Cm30 m30 vss {0.15f*kcap*kwire}
Cr30 r30 vss {0.15f*kcap*kwire}
Cm31 m31 vss {0.15f*kcap*kwire}
Cr31 r31 vss {0.15f*kcap*kwire}
Cm32 m32 vss {0.15f*kcap*kwire}
Cr32 r32 vss {0.15f*kcap*kwire}
Cm33 m33 vss {0.15f*kcap*kwire}
Cr33 r33 vss {0.15f*kcap*kwire}
Ct3 t3 vss {0.15f*kcap*kwire}
Cdummy90 dummy90 vss {0.15f*kcap*kwire}
Cdummy270 dummy270 vss {0.15f*kcap*kwire}
Cs0 s0 vss {0.15f*kcap*kwire}
Cs1 s1 vss {0.15f*kcap*kwire}
Cs2 s2 vss {0.15f*kcap*kwire}
Cs3 s3 vss {0.15f*kcap*kwire}
.ends ser16to4
