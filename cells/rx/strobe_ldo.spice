.subckt strobe_ldo ref park out vdd vss

* The strobe path's own supply, regulated to ref from the slice's supply. The loop is dominated by
* the decoupling on out, which is not in this cell: about 200 pF is assumed.

* ERROR AMPLIFIER, biased from the quiet reference so that its current does not follow the supply
* Pair and mirror are stacks of two, for output resistance: the loop's gain sets how far out moves
* between a parked and a running strobe.
Ntail tail ref vss vss nmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u $ about 12 uA at ss: sets the amplifier's standing current
Nin1 mir ref s1 vss nmos_rvt l=20n nfin=8 ASEJ=7.36e-15 ADEJ=7.36e-15 PSEJ=0.976u PDEJ=0.976u $ rvt keeps the tail low, so amp can fall far enough to turn the driver off
Nin1s s1 ref tail vss nmos_rvt l=20n nfin=8 ASEJ=7.36e-15 ADEJ=7.36e-15 PSEJ=0.976u PDEJ=0.976u $ as the upper device
Nin2 amp out s2 vss nmos_rvt l=20n nfin=8 ASEJ=7.36e-15 ADEJ=7.36e-15 PSEJ=0.976u PDEJ=0.976u $ as the other side
Nin2s s2 out tail vss nmos_rvt l=20n nfin=8 ASEJ=7.36e-15 ADEJ=7.36e-15 PSEJ=0.976u PDEJ=0.976u $ as the other side
Nm1 mir mir m1 vdd pmos_slvt l=20n nfin=12 ASEJ=11.04e-15 ADEJ=11.04e-15 PSEJ=1.464u PDEJ=1.464u $ slvt, 12 fins: the mirror node near 0.47 V leaves the pair a quarter volt of drain
Nm1s m1 mir vdd vdd pmos_slvt l=20n nfin=12 ASEJ=11.04e-15 ADEJ=11.04e-15 PSEJ=1.464u PDEJ=1.464u $ as the upper device
Nm2 amp mir m2 vdd pmos_slvt l=20n nfin=12 ASEJ=11.04e-15 ADEJ=11.04e-15 PSEJ=1.464u PDEJ=1.464u $ as the mirror's diode
Nm2s m2 mir vdd vdd pmos_slvt l=20n nfin=12 ASEJ=11.04e-15 ADEJ=11.04e-15 PSEJ=1.464u PDEJ=1.464u $ as the mirror's diode

* PASS GATE DRIVE, a mirror into the pass device
* The diode holds the pass gate a fixed drop below the supply, so the gate follows supply noise
* above the loop's bandwidth, and its low impedance puts the gate's pole far above the loop's.
Ndrv gate amp vss vss nmos_rvt l=20n nfin=8 ASEJ=7.36e-15 ADEJ=7.36e-15 PSEJ=0.976u PDEJ=0.976u $ rvt: leaks little with amp at its floor; 8 fins sink the diode's current at full load
Ndio gate gate vdd vdd pmos_slvt l=20n nfin=40 ASEJ=36.8e-15 ADEJ=36.8e-15 PSEJ=4.88u PDEJ=4.88u $ 25 to 1 against the pass device: about 70 uA in the driver at 1.2 mA of load at ss
Npass out gate vdd vdd pmos_slvt l=20n nfin=1000 ASEJ=920e-15 ADEJ=920e-15 PSEJ=122u PDEJ=122u $ 1.8 mA within 8 mV of ref at 85 mV of dropout at ss

* BLEED, a floor on the load
Nbl out ref vss vss nmos_rvt l=20n nfin=4 ASEJ=3.68e-15 ADEJ=3.68e-15 PSEJ=0.488u PDEJ=0.488u $ about 70 uA: with no load at ss the pass device's leakage still lifts out about 50 mV above ref

* PARKED LOAD
* While the strobe is parked (park high) out carries about the running path's current, so the
* regulator's load hardly moves when a burst starts and out does not droop under its first edges.
Nsw dmy park vss vss nmos_lvt l=20n nfin=32 ASEJ=29.44e-15 ADEJ=29.44e-15 PSEJ=3.904u PDEJ=3.904u $ 32 fins: about 90 mV of the 0.58 V at ss
Rdmy out dmy {1.1k*kres}

* WIRE LOAD
Cw_tail tail vss {0.15f*kcap*kwire}
Cw_mir mir vss {0.15f*kcap*kwire}
Cw_amp amp vss {0.15f*kcap*kwire}
Cw_gate gate vss {0.15f*kcap*kwire}
Cw_park park vss {0.15f*kcap*kwire}
.ends strobe_ldo
