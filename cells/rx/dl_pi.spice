.subckt dl_pi a b fine0 fine1 fine2 out outb vdd vss

* FINE CODE COMPLEMENTS
Npf0 fineb0 fine0 vdd vdd pmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u $ static
Nnf0 fineb0 fine0 vss vss nmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u $ static
Npf1 fineb1 fine1 vdd vdd pmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u $ static
Nnf1 fineb1 fine1 vss vss nmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u $ static
Npf2 fineb2 fine2 vdd vdd pmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u $ static
Nnf2 fineb2 fine2 vss vss nmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u $ static

* WEIGHTED TRISTATE INVERTERS ON NODE x, 8 units in all
* p devices lvt: an rvt p stack is weaker than the n stack, and the slow edge on x
* turns that into several ps of duty error
* the fixed unit always takes a, so fine=7 leaves 1 unit of 8 on a
* group k (2^k units) takes b when fine<k> is high
Npdau phau a vdd vdd pmos_lvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u $ unit
Npeau x vss phau vdd pmos_lvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Nneau x vdd nlau vss nmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Nndau nlau a vss vss nmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Npdbu phbu b vdd vdd pmos_lvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u $ never on: keeps node x alike for a and b
Npebu x vdd phbu vdd pmos_lvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Nnebu x vss nlbu vss nmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Nndbu nlbu b vss vss nmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Npdag0 phag0 a vdd vdd pmos_lvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u $ 1 unit
Npeag0 x fine0 phag0 vdd pmos_lvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Nneag0 x fineb0 nlag0 vss nmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Nndag0 nlag0 a vss vss nmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Npdbg0 phbg0 b vdd vdd pmos_lvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u $ 1 unit
Npebg0 x fineb0 phbg0 vdd pmos_lvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Nnebg0 x fine0 nlbg0 vss nmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Nndbg0 nlbg0 b vss vss nmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Npdag1 phag1 a vdd vdd pmos_lvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u $ 2 units
Npeag1 x fine1 phag1 vdd pmos_lvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
Nneag1 x fineb1 nlag1 vss nmos_rvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
Nndag1 nlag1 a vss vss nmos_rvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
Npdbg1 phbg1 b vdd vdd pmos_lvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u $ 2 units
Npebg1 x fineb1 phbg1 vdd pmos_lvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
Nnebg1 x fine1 nlbg1 vss nmos_rvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
Nndbg1 nlbg1 b vss vss nmos_rvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
Npdag2 phag2 a vdd vdd pmos_lvt l=20n nfin=4 ASEJ=3.68e-15 ADEJ=3.68e-15 PSEJ=0.488u PDEJ=0.488u $ 4 units
Npeag2 x fine2 phag2 vdd pmos_lvt l=20n nfin=4 ASEJ=3.68e-15 ADEJ=3.68e-15 PSEJ=0.488u PDEJ=0.488u
Nneag2 x fineb2 nlag2 vss nmos_rvt l=20n nfin=4 ASEJ=3.68e-15 ADEJ=3.68e-15 PSEJ=0.488u PDEJ=0.488u
Nndag2 nlag2 a vss vss nmos_rvt l=20n nfin=4 ASEJ=3.68e-15 ADEJ=3.68e-15 PSEJ=0.488u PDEJ=0.488u
Npdbg2 phbg2 b vdd vdd pmos_lvt l=20n nfin=4 ASEJ=3.68e-15 ADEJ=3.68e-15 PSEJ=0.488u PDEJ=0.488u $ 4 units
Npebg2 x fineb2 phbg2 vdd pmos_lvt l=20n nfin=4 ASEJ=3.68e-15 ADEJ=3.68e-15 PSEJ=0.488u PDEJ=0.488u
Nnebg2 x fine2 nlbg2 vss nmos_rvt l=20n nfin=4 ASEJ=3.68e-15 ADEJ=3.68e-15 PSEJ=0.488u PDEJ=0.488u
Nndbg2 nlbg2 b vss vss nmos_rvt l=20n nfin=4 ASEJ=3.68e-15 ADEJ=3.68e-15 PSEJ=0.488u PDEJ=0.488u

* OUTPUT PAIR, x is the strobe inverted
* out through an always-on transmission gate and one inverter, outb through two inverters;
* the weak cross-coupled pair pulls the two halves into step
Npi1 y x vdd vdd pmos_rvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u $ restores the interpolated edge
Nni1 y x vss vss nmos_rvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u $ restores the interpolated edge
Nntg z vdd x vss nmos_rvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u $ matches the first inverter's delay
Nptg z vss x vdd pmos_rvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u $ matches the first inverter's delay
Npky y z vdd vdd pmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u $ weak: aligns, never holds
Nnky y z vss vss nmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u $ weak: aligns, never holds
Npkz z y vdd vdd pmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u $ weak: aligns, never holds
Nnkz z y vss vss nmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u $ weak: aligns, never holds
Npou out z vdd vdd pmos_rvt l=20n nfin=3 ASEJ=2.76e-15 ADEJ=2.76e-15 PSEJ=0.366u PDEJ=0.366u $ drives div2's ck
Nnou out z vss vss nmos_rvt l=20n nfin=3 ASEJ=2.76e-15 ADEJ=2.76e-15 PSEJ=0.366u PDEJ=0.366u $ drives div2's ck
Npob outb y vdd vdd pmos_rvt l=20n nfin=3 ASEJ=2.76e-15 ADEJ=2.76e-15 PSEJ=0.366u PDEJ=0.366u $ drives div2's ckb
Nnob outb y vss vss nmos_rvt l=20n nfin=3 ASEJ=2.76e-15 ADEJ=2.76e-15 PSEJ=0.366u PDEJ=0.366u $ drives div2's ckb

* WIRE LOAD
Cw_a a vss {0.3f*4*kcap*kwire}
Cw_b b vss {0.3f*4*kcap*kwire}
Cw_fineb0 fineb0 vss {0.15f*kcap*kwire}
Cw_fineb1 fineb1 vss {0.15f*kcap*kwire}
Cw_fineb2 fineb2 vss {0.15f*kcap*kwire}
Cw_phau phau vss {0.15f*kcap*kwire}
Cw_phbu phbu vss {0.15f*kcap*kwire}
Cw_phag0 phag0 vss {0.15f*kcap*kwire}
Cw_phbg0 phbg0 vss {0.15f*kcap*kwire}
Cw_phag1 phag1 vss {0.15f*kcap*kwire}
Cw_phbg1 phbg1 vss {0.15f*kcap*kwire}
Cw_phag2 phag2 vss {0.15f*kcap*kwire}
Cw_phbg2 phbg2 vss {0.15f*kcap*kwire}
Cw_nlau nlau vss {0.15f*kcap*kwire}
Cw_nlbu nlbu vss {0.15f*kcap*kwire}
Cw_nlag0 nlag0 vss {0.15f*kcap*kwire}
Cw_nlbg0 nlbg0 vss {0.15f*kcap*kwire}
Cw_nlag1 nlag1 vss {0.15f*kcap*kwire}
Cw_nlbg1 nlbg1 vss {0.15f*kcap*kwire}
Cw_nlag2 nlag2 vss {0.15f*kcap*kwire}
Cw_nlbg2 nlbg2 vss {0.15f*kcap*kwire}
Cw_x x vss {0.15f*kcap*kwire}
Cw_y y vss {0.15f*kcap*kwire}
Cw_z z vss {0.15f*kcap*kwire}
Cw_out out vss {0.15f*kcap*kwire}
Cw_outb outb vss {0.15f*kcap*kwire}
.ends dl_pi
