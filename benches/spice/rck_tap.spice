.subckt rck_tap ck vdd vss
* Source and drain of each device are tied, so it presents its gate and junction load alone.

* CLOCKED DEVICES OF ONE STRONGARM
Nntail vss ck vss vss nmos_lvt l=20n nfin=24 ASEJ=22.08e-15 ADEJ=22.08e-15 PSEJ=2.928u PDEJ=2.928u $ tail
Npop vdd ck vdd vdd pmos_rvt l=20n nfin=3 ASEJ=2.76e-15 ADEJ=2.76e-15 PSEJ=0.366u PDEJ=0.366u $ output precharge
Npon vdd ck vdd vdd pmos_rvt l=20n nfin=3 ASEJ=2.76e-15 ADEJ=2.76e-15 PSEJ=0.366u PDEJ=0.366u $ output precharge
Npxp vdd ck vdd vdd pmos_rvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u $ stack precharge
Npxn vdd ck vdd vdd pmos_rvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u $ stack precharge

* WIRE LOAD, 5 clocked devices at 0.3 fF a fanout
Cw_ck ck vss {0.3f*5*kcap*kwire}
.ends rck_tap
