.subckt div2 ck ckb rst rck0 rck90 rck180 rck270 vdd vss

* Four latches, each held by a weak cross-coupled pair. The slaves are written by a clocked
* pull-down pair and the masters by a clocked pull-up pair, so every write is driven by the
* node of the last latch that is pulled actively, never by one that a keeper lifts. Every rck
* rises when a slave node is pulled down, so the four rising edges match.

* FLOP A ON ck: rck0 rises on the first ck rise after reset
* master, open while ck is low, written by pull-ups from the slave B side that falls
Nmat ma_tail ck vdd vdd pmos_rvt l=20n nfin=8 ASEJ=7.36e-15 ADEJ=7.36e-15 PSEJ=0.976u PDEJ=0.976u $ clock switch
Nmad ma_q sb_q ma_tail vdd pmos_rvt l=20n nfin=4 ASEJ=3.68e-15 ADEJ=3.68e-15 PSEJ=0.488u PDEJ=0.488u $ beats the 1-fin keeper
Nmadb ma_qb sb_qb ma_tail vdd pmos_rvt l=20n nfin=4 ASEJ=3.68e-15 ADEJ=3.68e-15 PSEJ=0.488u PDEJ=0.488u $ beats the 1-fin keeper
Nmapq ma_q ma_qb vdd vdd pmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Nmanq ma_q ma_qb vss vss nmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Nmapqb ma_qb ma_q vdd vdd pmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Nmanqb ma_qb ma_q vss vss nmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
* slave, open while ck is high
Nsat sa_tail ck vss vss nmos_rvt l=20n nfin=6 ASEJ=5.52e-15 ADEJ=5.52e-15 PSEJ=0.732u PDEJ=0.732u $ clock switch
Nsad sa_qb ma_q sa_tail vss nmos_rvt l=20n nfin=3 ASEJ=2.76e-15 ADEJ=2.76e-15 PSEJ=0.366u PDEJ=0.366u $ beats the 1-fin keeper
Nsadb sa_q ma_qb sa_tail vss nmos_rvt l=20n nfin=3 ASEJ=2.76e-15 ADEJ=2.76e-15 PSEJ=0.366u PDEJ=0.366u $ beats the 1-fin keeper
Nsapq sa_q sa_qb vdd vdd pmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u $ keeper
Nsanq sa_q sa_qb vss vss nmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u $ keeper
Nsapqb sa_qb sa_q vdd vdd pmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u $ keeper
Nsanqb sa_qb sa_q vss vss nmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u $ keeper
Nsar sa_q rst vss vss nmos_rvt l=20n nfin=3 ASEJ=2.76e-15 ADEJ=2.76e-15 PSEJ=0.366u PDEJ=0.366u $ reset wins over a clocked write
Nsard sa_qb vss vss vss nmos_rvt l=20n nfin=3 ASEJ=2.76e-15 ADEJ=2.76e-15 PSEJ=0.366u PDEJ=0.366u $ dummy: q and qb alike

* FLOP B ON ckb: takes flop A's state half a strobe cycle later
* master, open while ck is high, written by pull-ups from the slave A side that falls
Nmbt mb_tail ckb vdd vdd pmos_rvt l=20n nfin=8 ASEJ=7.36e-15 ADEJ=7.36e-15 PSEJ=0.976u PDEJ=0.976u $ clock switch
Nmbd mb_q sa_qb mb_tail vdd pmos_rvt l=20n nfin=4 ASEJ=3.68e-15 ADEJ=3.68e-15 PSEJ=0.488u PDEJ=0.488u $ beats the 1-fin keeper
Nmbdb mb_qb sa_q mb_tail vdd pmos_rvt l=20n nfin=4 ASEJ=3.68e-15 ADEJ=3.68e-15 PSEJ=0.488u PDEJ=0.488u $ beats the 1-fin keeper
Nmbpq mb_q mb_qb vdd vdd pmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Nmbnq mb_q mb_qb vss vss nmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Nmbpqb mb_qb mb_q vdd vdd pmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Nmbnqb mb_qb mb_q vss vss nmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Nmbr mb_q rst vss vss nmos_rvt l=20n nfin=3 ASEJ=2.76e-15 ADEJ=2.76e-15 PSEJ=0.366u PDEJ=0.366u $ reset, master closed in the park
Nmbrd mb_qb vss vss vss nmos_rvt l=20n nfin=3 ASEJ=2.76e-15 ADEJ=2.76e-15 PSEJ=0.366u PDEJ=0.366u $ dummy: q and qb alike
* slave, open while ck is low
Nsbt sb_tail ckb vss vss nmos_rvt l=20n nfin=6 ASEJ=5.52e-15 ADEJ=5.52e-15 PSEJ=0.732u PDEJ=0.732u
Nsbd sb_qb mb_q sb_tail vss nmos_rvt l=20n nfin=3 ASEJ=2.76e-15 ADEJ=2.76e-15 PSEJ=0.366u PDEJ=0.366u
Nsbdb sb_q mb_qb sb_tail vss nmos_rvt l=20n nfin=3 ASEJ=2.76e-15 ADEJ=2.76e-15 PSEJ=0.366u PDEJ=0.366u
Nsbpq sb_q sb_qb vdd vdd pmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Nsbnq sb_q sb_qb vss vss nmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Nsbpqb sb_qb sb_q vdd vdd pmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Nsbnqb sb_qb sb_q vss vss nmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Nsbr sb_q rst vss vss nmos_rvt l=20n nfin=3 ASEJ=2.76e-15 ADEJ=2.76e-15 PSEJ=0.366u PDEJ=0.366u
Nsbrd sb_qb vss vss vss nmos_rvt l=20n nfin=3 ASEJ=2.76e-15 ADEJ=2.76e-15 PSEJ=0.366u PDEJ=0.366u

* OUTPUT INVERTERS
Nprck0 rck0 sa_qb vdd vdd pmos_rvt l=20n nfin=5 ASEJ=4.6e-15 ADEJ=4.6e-15 PSEJ=0.61u PDEJ=0.61u $ drives rck_buf's 12-fin input
Nnrck0 rck0 sa_qb vss vss nmos_rvt l=20n nfin=5 ASEJ=4.6e-15 ADEJ=4.6e-15 PSEJ=0.61u PDEJ=0.61u $ drives rck_buf's 12-fin input
Nprck180 rck180 sa_q vdd vdd pmos_rvt l=20n nfin=5 ASEJ=4.6e-15 ADEJ=4.6e-15 PSEJ=0.61u PDEJ=0.61u $ drives rck_buf's 12-fin input
Nnrck180 rck180 sa_q vss vss nmos_rvt l=20n nfin=5 ASEJ=4.6e-15 ADEJ=4.6e-15 PSEJ=0.61u PDEJ=0.61u $ drives rck_buf's 12-fin input
Nprck90 rck90 sb_qb vdd vdd pmos_rvt l=20n nfin=5 ASEJ=4.6e-15 ADEJ=4.6e-15 PSEJ=0.61u PDEJ=0.61u $ drives rck_buf's 12-fin input
Nnrck90 rck90 sb_qb vss vss nmos_rvt l=20n nfin=5 ASEJ=4.6e-15 ADEJ=4.6e-15 PSEJ=0.61u PDEJ=0.61u $ drives rck_buf's 12-fin input
Nprck270 rck270 sb_q vdd vdd pmos_rvt l=20n nfin=5 ASEJ=4.6e-15 ADEJ=4.6e-15 PSEJ=0.61u PDEJ=0.61u $ drives rck_buf's 12-fin input
Nnrck270 rck270 sb_q vss vss nmos_rvt l=20n nfin=5 ASEJ=4.6e-15 ADEJ=4.6e-15 PSEJ=0.61u PDEJ=0.61u $ drives rck_buf's 12-fin input

* WIRE LOAD, clock nets at 0.3 fF a fanout; the outputs' are placed by rck_buf
Cw_ck ck vss {0.3f*2*kcap*kwire}
Cw_ckb ckb vss {0.3f*2*kcap*kwire}
Cw_ma_tail ma_tail vss {0.15f*kcap*kwire}
Cw_ma_q ma_q vss {0.3f*2*kcap*kwire}
Cw_ma_qb ma_qb vss {0.3f*2*kcap*kwire}
Cw_sa_tail sa_tail vss {0.15f*kcap*kwire}
Cw_sa_q sa_q vss {0.3f*3*kcap*kwire}
Cw_sa_qb sa_qb vss {0.3f*3*kcap*kwire}
Cw_mb_tail mb_tail vss {0.15f*kcap*kwire}
Cw_mb_q mb_q vss {0.3f*2*kcap*kwire}
Cw_mb_qb mb_qb vss {0.3f*2*kcap*kwire}
Cw_sb_tail sb_tail vss {0.15f*kcap*kwire}
Cw_sb_q sb_q vss {0.3f*3*kcap*kwire}
Cw_sb_qb sb_qb vss {0.3f*3*kcap*kwire}
.ends div2
