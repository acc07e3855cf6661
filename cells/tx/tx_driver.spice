.subckt tx_driver in oe pad vdd vss

* INPUT STAGE
Npin inb in vdd vdd pmos_rvt l=20n nfin=4 ASEJ=3.68e-15 ADEJ=3.68e-15 PSEJ=0.488u PDEJ=0.488u  $ small load on cml2cmos
Nnin inb in vss vss nmos_rvt l=20n nfin=4 ASEJ=3.68e-15 ADEJ=3.68e-15 PSEJ=0.488u PDEJ=0.488u  $ small load on cml2cmos
Npoe oeb oe vdd vdd pmos_rvt l=20n nfin=4 ASEJ=3.68e-15 ADEJ=3.68e-15 PSEJ=0.488u PDEJ=0.488u
Nnoe oeb oe vss vss nmos_rvt l=20n nfin=4 ASEJ=3.68e-15 ADEJ=3.68e-15 PSEJ=0.488u PDEJ=0.488u

* PULL-UP GATING (pu1 = not(inb or oeb))
Npu1d pu1 inb pus vdd pmos_rvt l=20n nfin=48 ASEJ=44.16e-15 ADEJ=44.16e-15 PSEJ=5.856u PDEJ=5.856u  $ wide: pull-up turn-on sets the slower edge
Npu1e pus oeb vdd vdd pmos_rvt l=20n nfin=48 ASEJ=44.16e-15 ADEJ=44.16e-15 PSEJ=5.856u PDEJ=5.856u  $ series pair
Nnu1d pu1 inb vss vss nmos_rvt l=20n nfin=16 ASEJ=14.72e-15 ADEJ=14.72e-15 PSEJ=1.952u PDEJ=1.952u
Nnu1e pu1 oeb vss vss nmos_rvt l=20n nfin=16 ASEJ=14.72e-15 ADEJ=14.72e-15 PSEJ=1.952u PDEJ=1.952u

* PULL-DOWN GATING (pd1 = not(inb and oe))
Npd1d pd1 inb vdd vdd pmos_rvt l=20n nfin=15 ASEJ=13.8e-15 ADEJ=13.8e-15 PSEJ=1.83u PDEJ=1.83u
Npd1e pd1 oe vdd vdd pmos_rvt l=20n nfin=15 ASEJ=13.8e-15 ADEJ=13.8e-15 PSEJ=1.83u PDEJ=1.83u
Nnd1d pd1 inb pds vss nmos_rvt l=20n nfin=18 ASEJ=16.56e-15 ADEJ=16.56e-15 PSEJ=2.196u PDEJ=2.196u  $ data next to the output
Nnd1e pds oe vss vss nmos_rvt l=20n nfin=18 ASEJ=16.56e-15 ADEJ=16.56e-15 PSEJ=2.196u PDEJ=2.196u  $ series pair

* PREDRIVERS
Nppg pg pu1 vdd vdd pmos_rvt l=20n nfin=64 ASEJ=58.88e-15 ADEJ=58.88e-15 PSEJ=7.808u PDEJ=7.808u  $ turn-off, effort about 6
Nnpg pg pu1 vss vss nmos_rvt l=20n nfin=96 ASEJ=88.32e-15 ADEJ=88.32e-15 PSEJ=11.71u PDEJ=11.71u  $ turn-on, effort about 4
Npng ng pd1 vdd vdd pmos_rvt l=20n nfin=60 ASEJ=55.2e-15 ADEJ=55.2e-15 PSEJ=7.32u PDEJ=7.32u  $ turn-on, effort about 5
Nnng ng pd1 vss vss nmos_rvt l=20n nfin=54 ASEJ=49.68e-15 ADEJ=49.68e-15 PSEJ=6.588u PDEJ=6.588u  $ turn-off

* OUTPUT
Npout pad pg vdd vdd pmos_rvt l=20n nfin=424 ASEJ=390.1e-15 ADEJ=390.1e-15 PSEJ=51.73u PDEJ=51.73u  $ 32.7 ohm at tt: low in the window for the ss edge
Nnout pad ng vss vss nmos_rvt l=20n nfin=328 ASEJ=301.8e-15 ADEJ=301.8e-15 PSEJ=40.02u PDEJ=40.02u  $ 33.5 ohm at tt

* WIRE LOAD
Cinb inb vss {0.15f*kcap*kwire}
Coeb oeb vss {0.15f*kcap*kwire}
Cpus pus vss {0.15f*kcap*kwire}
Cpds pds vss {0.15f*kcap*kwire}
Cpu1 pu1 vss {0.15f*kcap*kwire}
Cpd1 pd1 vss {0.15f*kcap*kwire}
Cpg pg vss {0.15f*kcap*kwire}
Cng ng vss {0.15f*kcap*kwire}
Cpad pad vss {0.15f*kcap*kwire}
.ends tx_driver
