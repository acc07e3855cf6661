.subckt dl_pi a b fine0 fine1 fine2 swap out outb vdd vss

* WEIGHT SELECTS, zig-zag: swap high (odd coarse code) turns the weights over, so the
* input that carries the later tap always takes fine of 8 units
Npsw swapb swap vdd vdd pmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u $ static
Nnsw swapb swap vss vss nmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u $ static
Npf0 fineb0 fine0 vdd vdd pmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Nnf0 fineb0 fine0 vss vss nmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Nnx0a w0 swapb fine0 vss nmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Npx0a w0 swap fine0 vdd pmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Nnx0b w0 swap fineb0 vss nmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Npx0b w0 swapb fineb0 vdd pmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Npw0 wb0 w0 vdd vdd pmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Nnw0 wb0 w0 vss vss nmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Npf1 fineb1 fine1 vdd vdd pmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Nnf1 fineb1 fine1 vss vss nmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Nnx1a w1 swapb fine1 vss nmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Npx1a w1 swap fine1 vdd pmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Nnx1b w1 swap fineb1 vss nmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Npx1b w1 swapb fineb1 vdd pmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Npw1 wb1 w1 vdd vdd pmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Nnw1 wb1 w1 vss vss nmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Npf2 fineb2 fine2 vdd vdd pmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Nnf2 fineb2 fine2 vss vss nmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Nnx2a w2 swapb fine2 vss nmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Npx2a w2 swap fine2 vdd pmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Nnx2b w2 swap fineb2 vss nmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Npx2b w2 swapb fineb2 vdd pmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Npw2 wb2 w2 vdd vdd pmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Nnw2 wb2 w2 vss vss nmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u

* WEIGHTED TRISTATE INVERTERS ON NODE x, 8 units in all
* p devices lvt: an rvt p stack is weaker than the n stack, and the slow edge on x
* turns that into several ps of duty error
* the swap unit takes b when swap is high, a otherwise
* group k (2^k units) takes b when w<k> is high
Npdau phau a vdd vdd pmos_lvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u $ unit
Npeau x swap phau vdd pmos_lvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Nneau x swapb nlau vss nmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Nndau nlau a vss vss nmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Npdbu phbu b vdd vdd pmos_lvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u $ unit
Npebu x swapb phbu vdd pmos_lvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Nnebu x swap nlbu vss nmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Nndbu nlbu b vss vss nmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Npdag0 phag0 a vdd vdd pmos_lvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u $ 1 unit
Npeag0 x w0 phag0 vdd pmos_lvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Nneag0 x wb0 nlag0 vss nmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Nndag0 nlag0 a vss vss nmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Npdbg0 phbg0 b vdd vdd pmos_lvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u $ 1 unit
Npebg0 x wb0 phbg0 vdd pmos_lvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Nnebg0 x w0 nlbg0 vss nmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Nndbg0 nlbg0 b vss vss nmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Npdag1 phag1 a vdd vdd pmos_lvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u $ 2 units
Npeag1 x w1 phag1 vdd pmos_lvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
Nneag1 x wb1 nlag1 vss nmos_rvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
Nndag1 nlag1 a vss vss nmos_rvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
Npdbg1 phbg1 b vdd vdd pmos_lvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u $ 2 units
Npebg1 x wb1 phbg1 vdd pmos_lvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
Nnebg1 x w1 nlbg1 vss nmos_rvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
Nndbg1 nlbg1 b vss vss nmos_rvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
Npdag2 phag2 a vdd vdd pmos_lvt l=20n nfin=4 ASEJ=3.68e-15 ADEJ=3.68e-15 PSEJ=0.488u PDEJ=0.488u $ 4 units
Npeag2 x w2 phag2 vdd pmos_lvt l=20n nfin=4 ASEJ=3.68e-15 ADEJ=3.68e-15 PSEJ=0.488u PDEJ=0.488u
Nneag2 x wb2 nlag2 vss nmos_rvt l=20n nfin=4 ASEJ=3.68e-15 ADEJ=3.68e-15 PSEJ=0.488u PDEJ=0.488u
Nndag2 nlag2 a vss vss nmos_rvt l=20n nfin=4 ASEJ=3.68e-15 ADEJ=3.68e-15 PSEJ=0.488u PDEJ=0.488u
Npdbg2 phbg2 b vdd vdd pmos_lvt l=20n nfin=4 ASEJ=3.68e-15 ADEJ=3.68e-15 PSEJ=0.488u PDEJ=0.488u $ 4 units
Npebg2 x wb2 phbg2 vdd pmos_lvt l=20n nfin=4 ASEJ=3.68e-15 ADEJ=3.68e-15 PSEJ=0.488u PDEJ=0.488u
Nnebg2 x w2 nlbg2 vss nmos_rvt l=20n nfin=4 ASEJ=3.68e-15 ADEJ=3.68e-15 PSEJ=0.488u PDEJ=0.488u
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
Nnou out z vss vss nmos_rvt l=20n nfin=4 ASEJ=3.68e-15 ADEJ=3.68e-15 PSEJ=0.488u PDEJ=0.488u $ 4 fins: ck falls sooner, which sets rck90 in quadrature at ss
Npob outb y vdd vdd pmos_rvt l=20n nfin=3 ASEJ=2.76e-15 ADEJ=2.76e-15 PSEJ=0.366u PDEJ=0.366u $ drives div2's ckb
Nnob outb y vss vss nmos_rvt l=20n nfin=3 ASEJ=2.76e-15 ADEJ=2.76e-15 PSEJ=0.366u PDEJ=0.366u $ drives div2's ckb

* WIRE LOAD, strobe nets at 0.3 fF a fanout; out's and outb's are placed by div2
Cw_a a vss {0.3f*4*kcap*kwire}
Cw_b b vss {0.3f*4*kcap*kwire}
Cw_swapb swapb vss {0.15f*kcap*kwire}
Cw_fineb0 fineb0 vss {0.15f*kcap*kwire}
Cw_w0 w0 vss {0.15f*kcap*kwire}
Cw_wb0 wb0 vss {0.15f*kcap*kwire}
Cw_fineb1 fineb1 vss {0.15f*kcap*kwire}
Cw_w1 w1 vss {0.15f*kcap*kwire}
Cw_wb1 wb1 vss {0.15f*kcap*kwire}
Cw_fineb2 fineb2 vss {0.15f*kcap*kwire}
Cw_w2 w2 vss {0.15f*kcap*kwire}
Cw_wb2 wb2 vss {0.15f*kcap*kwire}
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
Cw_x x vss {0.3f*2*kcap*kwire}
Cw_y y vss {0.3f*2*kcap*kwire}
Cw_z z vss {0.3f*2*kcap*kwire}
.ends dl_pi
