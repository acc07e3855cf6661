.subckt div2 ck ckb rst rck0 rck90 rck180 rck270 vdd vss

* Each latch node is driven both ways by a clocked inverter, and each latch has a whole
* strobe half-cycle to settle, which the short first pulse after a park needs. Every rck
* rises when a latch node is pulled down, so the four rising edges match.

* LATCH A, open while ck is high: rck0 rises on the first ck rise after reset
* lvt writes: at ss the latch settles 10 ps sooner than with rvt, 48 ps before the short
* first pulse after a park ends
Natn a_nt ck vss vss nmos_lvt l=20n nfin=6 ASEJ=5.52e-15 ADEJ=5.52e-15 PSEJ=0.732u PDEJ=0.732u $ clock switch, shared by both sides
Nadn a_q b_q a_nt vss nmos_lvt l=20n nfin=3 ASEJ=2.76e-15 ADEJ=2.76e-15 PSEJ=0.366u PDEJ=0.366u $ half the tail
Nadnb a_qb b_qb a_nt vss nmos_lvt l=20n nfin=3 ASEJ=2.76e-15 ADEJ=2.76e-15 PSEJ=0.366u PDEJ=0.366u $ half the tail
Natp a_pt ckb vdd vdd pmos_lvt l=20n nfin=8 ASEJ=7.36e-15 ADEJ=7.36e-15 PSEJ=0.976u PDEJ=0.976u $ clock switch, shared by both sides
Nadp a_q b_q a_pt vdd pmos_lvt l=20n nfin=4 ASEJ=3.68e-15 ADEJ=3.68e-15 PSEJ=0.488u PDEJ=0.488u $ half the tail
Nadpb a_qb b_qb a_pt vdd pmos_lvt l=20n nfin=4 ASEJ=3.68e-15 ADEJ=3.68e-15 PSEJ=0.488u PDEJ=0.488u $ half the tail
Nakp a_q a_qb vdd vdd pmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u $ keeper
Nakn a_q a_qb vss vss nmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u $ keeper
Nakpb a_qb a_q vdd vdd pmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u $ keeper
Naknb a_qb a_q vss vss nmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u $ keeper

* LATCH B, open while ck is low
Nbtn b_nt ckb vss vss nmos_lvt l=20n nfin=6 ASEJ=5.52e-15 ADEJ=5.52e-15 PSEJ=0.732u PDEJ=0.732u $ clock switch, shared by both sides
Nbdn b_q a_qb b_nt vss nmos_lvt l=20n nfin=3 ASEJ=2.76e-15 ADEJ=2.76e-15 PSEJ=0.366u PDEJ=0.366u $ matches latch A
Nbdnb b_qb a_q b_nt vss nmos_lvt l=20n nfin=3 ASEJ=2.76e-15 ADEJ=2.76e-15 PSEJ=0.366u PDEJ=0.366u $ matches latch A
Nbtp b_pt ck vdd vdd pmos_lvt l=20n nfin=8 ASEJ=7.36e-15 ADEJ=7.36e-15 PSEJ=0.976u PDEJ=0.976u $ clock switch, shared by both sides
Nbdp b_q a_qb b_pt vdd pmos_lvt l=20n nfin=4 ASEJ=3.68e-15 ADEJ=3.68e-15 PSEJ=0.488u PDEJ=0.488u $ matches latch A
Nbdpb b_qb a_q b_pt vdd pmos_lvt l=20n nfin=4 ASEJ=3.68e-15 ADEJ=3.68e-15 PSEJ=0.488u PDEJ=0.488u $ matches latch A
Nbkp b_q b_qb vdd vdd pmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u $ keeper
Nbkn b_q b_qb vss vss nmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u $ keeper
Nbkpb b_qb b_q vdd vdd pmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u $ keeper
Nbknb b_qb b_q vss vss nmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u $ keeper

* RESET
* Only latch A is reset, on both nodes. The strobe is parked with ck low while rst is
* high, so latch A is closed and latch B copies it.
Nrip rstb rst vdd vdd pmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u $ static
Nrin rstb rst vss vss nmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u $ static
Narn a_q rst vss vss nmos_rvt l=20n nfin=3 ASEJ=2.76e-15 ADEJ=2.76e-15 PSEJ=0.366u PDEJ=0.366u $ beats the 1-fin keeper
Narp a_qb rstb vdd vdd pmos_rvt l=20n nfin=3 ASEJ=2.76e-15 ADEJ=2.76e-15 PSEJ=0.366u PDEJ=0.366u $ beats the 1-fin keeper
Nardn a_qb vss vss vss nmos_rvt l=20n nfin=3 ASEJ=2.76e-15 ADEJ=2.76e-15 PSEJ=0.366u PDEJ=0.366u $ dummy: every node alike
Nardp a_q vdd vdd vdd pmos_rvt l=20n nfin=3 ASEJ=2.76e-15 ADEJ=2.76e-15 PSEJ=0.366u PDEJ=0.366u $ dummy: every node alike
Nbrdn b_q vss vss vss nmos_rvt l=20n nfin=3 ASEJ=2.76e-15 ADEJ=2.76e-15 PSEJ=0.366u PDEJ=0.366u $ dummy: every node alike
Nbrdp b_q vdd vdd vdd pmos_rvt l=20n nfin=3 ASEJ=2.76e-15 ADEJ=2.76e-15 PSEJ=0.366u PDEJ=0.366u $ dummy: every node alike
Nbrdnb b_qb vss vss vss nmos_rvt l=20n nfin=3 ASEJ=2.76e-15 ADEJ=2.76e-15 PSEJ=0.366u PDEJ=0.366u $ dummy: every node alike
Nbrdpb b_qb vdd vdd vdd pmos_rvt l=20n nfin=3 ASEJ=2.76e-15 ADEJ=2.76e-15 PSEJ=0.366u PDEJ=0.366u $ dummy: every node alike

* OUTPUT INVERTERS
Nprck0 rck0 a_qb vdd vdd pmos_rvt l=20n nfin=5 ASEJ=4.6e-15 ADEJ=4.6e-15 PSEJ=0.61u PDEJ=0.61u $ drives rck_buf's 12-fin input
Nnrck0 rck0 a_qb vss vss nmos_rvt l=20n nfin=5 ASEJ=4.6e-15 ADEJ=4.6e-15 PSEJ=0.61u PDEJ=0.61u $ drives rck_buf's 12-fin input
Nprck180 rck180 a_q vdd vdd pmos_rvt l=20n nfin=5 ASEJ=4.6e-15 ADEJ=4.6e-15 PSEJ=0.61u PDEJ=0.61u $ drives rck_buf's 12-fin input
Nnrck180 rck180 a_q vss vss nmos_rvt l=20n nfin=5 ASEJ=4.6e-15 ADEJ=4.6e-15 PSEJ=0.61u PDEJ=0.61u $ drives rck_buf's 12-fin input
Nprck90 rck90 b_qb vdd vdd pmos_rvt l=20n nfin=5 ASEJ=4.6e-15 ADEJ=4.6e-15 PSEJ=0.61u PDEJ=0.61u $ drives rck_buf's 12-fin input
Nnrck90 rck90 b_qb vss vss nmos_rvt l=20n nfin=5 ASEJ=4.6e-15 ADEJ=4.6e-15 PSEJ=0.61u PDEJ=0.61u $ drives rck_buf's 12-fin input
Nprck270 rck270 b_q vdd vdd pmos_rvt l=20n nfin=5 ASEJ=4.6e-15 ADEJ=4.6e-15 PSEJ=0.61u PDEJ=0.61u $ drives rck_buf's 12-fin input
Nnrck270 rck270 b_q vss vss nmos_rvt l=20n nfin=5 ASEJ=4.6e-15 ADEJ=4.6e-15 PSEJ=0.61u PDEJ=0.61u $ drives rck_buf's 12-fin input

* WIRE LOAD, clock nets at 0.3 fF a fanout; the outputs' are placed by rck_buf
Cw_ck ck vss {0.3f*2*kcap*kwire}
Cw_ckb ckb vss {0.3f*2*kcap*kwire}
Cw_a_nt a_nt vss {0.15f*kcap*kwire}
Cw_a_pt a_pt vss {0.15f*kcap*kwire}
Cw_a_q a_q vss {0.3f*3*kcap*kwire}
Cw_a_qb a_qb vss {0.3f*3*kcap*kwire}
Cw_b_nt b_nt vss {0.15f*kcap*kwire}
Cw_b_pt b_pt vss {0.15f*kcap*kwire}
Cw_b_q b_q vss {0.3f*3*kcap*kwire}
Cw_b_qb b_qb vss {0.3f*3*kcap*kwire}
Cw_rst rst vss {0.15f*kcap*kwire}
Cw_rstb rstb vss {0.15f*kcap*kwire}
.ends div2
