.subckt strobe_ldo ref out vdd vss

* The strobe path's own supply, regulated to ref from the slice's supply. The loop is dominated by
* the decoupling on out, which is not in this cell: about 200 pF is assumed.

* ERROR AMPLIFIER, biased from the quiet reference so that its current does not follow the supply
Ntail tail ref vss vss nmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u $ about 12 uA at ss: sets the amplifier's standing current
Nin1 mir ref tail vss nmos_rvt l=20n nfin=4 ASEJ=3.68e-15 ADEJ=3.68e-15 PSEJ=0.488u PDEJ=0.488u $ rvt keeps the tail near 0.22 V, so amp can fall far enough to turn the driver off
Nin2 amp out tail vss nmos_rvt l=20n nfin=4 ASEJ=3.68e-15 ADEJ=3.68e-15 PSEJ=0.488u PDEJ=0.488u $ as the other side
Nm1 mir mir vdd vdd pmos_slvt l=20n nfin=6 ASEJ=5.52e-15 ADEJ=5.52e-15 PSEJ=0.732u PDEJ=0.732u $ slvt, 6 fins: the mirror node near 0.47 V leaves the pair a quarter volt of drain
Nm2 amp mir vdd vdd pmos_slvt l=20n nfin=6 ASEJ=5.52e-15 ADEJ=5.52e-15 PSEJ=0.732u PDEJ=0.732u $ as the mirror's diode

* PASS GATE DRIVE, a mirror into the pass device
* The diode holds the pass gate a fixed drop below the supply, so the gate follows supply noise
* above the loop's bandwidth, and its low impedance puts the gate's pole far above the loop's.
Ndrv gate amp vss vss nmos_rvt l=20n nfin=8 ASEJ=7.36e-15 ADEJ=7.36e-15 PSEJ=0.976u PDEJ=0.976u $ rvt: leaks little with amp at its floor; 8 fins sink the diode's current at full load
Ndio gate gate vdd vdd pmos_slvt l=20n nfin=40 ASEJ=36.8e-15 ADEJ=36.8e-15 PSEJ=4.88u PDEJ=4.88u $ 25 to 1 against the pass device: about 70 uA in the driver at 1.2 mA of load at ss
Npass out gate vdd vdd pmos_slvt l=20n nfin=1000 ASEJ=920e-15 ADEJ=920e-15 PSEJ=122u PDEJ=122u $ 1.8 mA within 8 mV of ref at 85 mV of dropout at ss

* BLEED, a floor on the load while the strobe is parked
Nbl out ref vss vss nmos_rvt l=20n nfin=4 ASEJ=3.68e-15 ADEJ=3.68e-15 PSEJ=0.488u PDEJ=0.488u $ about 70 uA: with no load at ss the pass device's leakage lifts out 56 mV above ref even so

* WIRE LOAD
Cw_tail tail vss {0.15f*kcap*kwire}
Cw_mir mir vss {0.15f*kcap*kwire}
Cw_amp amp vss {0.15f*kcap*kwire}
Cw_gate gate vss {0.15f*kcap*kwire}
.ends strobe_ldo
