.subckt rck_dummies ck vdd vss
* Source and drain of each dummy are tied, so it presents its gate and junction load alone.

* CLOCKED DEVICES OF 15 STRONGARMS, fins lumped
Nntail vss ck vss vss nmos_lvt l=20n nfin=360 ASEJ=3.312e-13 ADEJ=3.312e-13 PSEJ=43.92u PDEJ=43.92u $ tails, 15 x 24 fins
Npop vdd ck vdd vdd pmos_rvt l=20n nfin=45 ASEJ=4.14e-14 ADEJ=4.14e-14 PSEJ=5.49u PDEJ=5.49u $ output precharge, 15 x 3 fins
Npon vdd ck vdd vdd pmos_rvt l=20n nfin=45 ASEJ=4.14e-14 ADEJ=4.14e-14 PSEJ=5.49u PDEJ=5.49u $ output precharge, 15 x 3 fins
Npxp vdd ck vdd vdd pmos_rvt l=20n nfin=30 ASEJ=2.76e-14 ADEJ=2.76e-14 PSEJ=3.66u PDEJ=3.66u $ stack precharge, 15 x 2 fins
Npxn vdd ck vdd vdd pmos_rvt l=20n nfin=30 ASEJ=2.76e-14 ADEJ=2.76e-14 PSEJ=3.66u PDEJ=3.66u $ stack precharge, 15 x 2 fins

* WIRE LOAD, 15 slicers of 5 clocked devices at 0.3 fF a fanout
Cw_ck ck vss {0.3f*5*15*kcap*kwire}
.ends rck_dummies
