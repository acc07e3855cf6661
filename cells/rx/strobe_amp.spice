.subckt strobe_amp inp inn en out outb vdd vss

* ENABLE
Npen enb en vdd vdd pmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u $ static
Nnen enb en vss vss nmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u $ static
Nphd vtop enb vdd vdd pmos_rvt l=20n nfin=8 ASEJ=7.36e-15 ADEJ=7.36e-15 PSEJ=0.976u PDEJ=0.976u $ header: no current when off
Nnft vbot en vss vss nmos_rvt l=20n nfin=8 ASEJ=7.36e-15 ADEJ=7.36e-15 PSEJ=0.976u PDEJ=0.976u $ footer: no current when off

* INPUT INVERTERS, one a leg, sharing header and footer
* their trip points sit near vdd/2, where the legs cross
Npa1 a1 inp vtop vdd pmos_rvt l=20n nfin=3 ASEJ=2.76e-15 ADEJ=2.76e-15 PSEJ=0.366u PDEJ=0.366u $ 3 fins: gain at 0.45 V swing
Nna1 a1 inp vbot vss nmos_rvt l=20n nfin=3 ASEJ=2.76e-15 ADEJ=2.76e-15 PSEJ=0.366u PDEJ=0.366u $ 3 fins: gain at 0.45 V swing
Npb1 b1 inn vtop vdd pmos_rvt l=20n nfin=3 ASEJ=2.76e-15 ADEJ=2.76e-15 PSEJ=0.366u PDEJ=0.366u $ as the other leg
Nnb1 b1 inn vbot vss nmos_rvt l=20n nfin=3 ASEJ=2.76e-15 ADEJ=2.76e-15 PSEJ=0.366u PDEJ=0.366u $ as the other leg

* PARKING: off leaves out low and outb high
Nppa a1 en vdd vdd pmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u $ pulls a1 high when off
Nnda a1 vss vss vss nmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u $ dummy: a1 and b1 alike
Nnmb b1 enb vss vss nmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u $ pulls b1 low when off
Npdb b1 vdd vdd vdd pmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u $ dummy: a1 and b1 alike

* GAIN STAGES, cross-coupled so that the legs' trip-point errors cancel
Npa2 a2 a1 vdd vdd pmos_rvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u $ full swing from a partial one
Nna2 a2 a1 vss vss nmos_rvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u $ full swing from a partial one
Npb2 b2 b1 vdd vdd pmos_rvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u $ full swing from a partial one
Nnb2 b2 b1 vss vss nmos_rvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u $ full swing from a partial one
Npka2 a2 b2 vdd vdd pmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u $ weak: averages the legs' edges
Nnka2 a2 b2 vss vss nmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u $ weak: averages the legs' edges
Npkb2 b2 a2 vdd vdd pmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u $ weak: averages the legs' edges
Nnkb2 b2 a2 vss vss nmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u $ weak: averages the legs' edges
Npa3 a3 a2 vdd vdd pmos_rvt l=20n nfin=3 ASEJ=2.76e-15 ADEJ=2.76e-15 PSEJ=0.366u PDEJ=0.366u $ taper
Nna3 a3 a2 vss vss nmos_rvt l=20n nfin=3 ASEJ=2.76e-15 ADEJ=2.76e-15 PSEJ=0.366u PDEJ=0.366u $ taper
Npb3 b3 b2 vdd vdd pmos_rvt l=20n nfin=3 ASEJ=2.76e-15 ADEJ=2.76e-15 PSEJ=0.366u PDEJ=0.366u $ taper
Nnb3 b3 b2 vss vss nmos_rvt l=20n nfin=3 ASEJ=2.76e-15 ADEJ=2.76e-15 PSEJ=0.366u PDEJ=0.366u $ taper
Npka3 a3 b3 vdd vdd pmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u $ weak: averages the legs' edges
Nnka3 a3 b3 vss vss nmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u $ weak: averages the legs' edges
Npkb3 b3 a3 vdd vdd pmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u $ weak: averages the legs' edges
Nnkb3 b3 a3 vss vss nmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u $ weak: averages the legs' edges

* OUTPUT DRIVERS
Npout out a3 vdd vdd pmos_rvt l=20n nfin=6 ASEJ=5.52e-15 ADEJ=5.52e-15 PSEJ=0.732u PDEJ=0.732u $ drives dline's 5-fin input
Nnout out a3 vss vss nmos_rvt l=20n nfin=6 ASEJ=5.52e-15 ADEJ=5.52e-15 PSEJ=0.732u PDEJ=0.732u $ drives dline's 5-fin input
Npoutb outb b3 vdd vdd pmos_rvt l=20n nfin=6 ASEJ=5.52e-15 ADEJ=5.52e-15 PSEJ=0.732u PDEJ=0.732u $ drives the matching dummy
Nnoutb outb b3 vss vss nmos_rvt l=20n nfin=6 ASEJ=5.52e-15 ADEJ=5.52e-15 PSEJ=0.732u PDEJ=0.732u $ drives the matching dummy

* OUTB LOAD, a copy of dline's input inverter, so both halves carry the same load
Npdum dum outb vdd vdd pmos_lvt l=20n nfin=5 ASEJ=4.6e-15 ADEJ=4.6e-15 PSEJ=0.61u PDEJ=0.61u $ as dl_buf's first inverter
Nndum dum outb vss vss nmos_lvt l=20n nfin=5 ASEJ=4.6e-15 ADEJ=4.6e-15 PSEJ=0.61u PDEJ=0.61u $ as dl_buf's first inverter

* WIRE LOAD, strobe nets at 0.3 fF a fanout; out's is placed by dline
Cw_enb enb vss {0.15f*kcap*kwire}
Cw_vtop vtop vss {0.15f*kcap*kwire}
Cw_vbot vbot vss {0.15f*kcap*kwire}
Cw_a1 a1 vss {0.3f*kcap*kwire}
Cw_b1 b1 vss {0.3f*kcap*kwire}
Cw_a2 a2 vss {0.3f*2*kcap*kwire}
Cw_b2 b2 vss {0.3f*2*kcap*kwire}
Cw_a3 a3 vss {0.3f*2*kcap*kwire}
Cw_b3 b3 vss {0.3f*2*kcap*kwire}
Cw_outb outb vss {0.3f*kcap*kwire}
Cw_dum dum vss {0.15f*kcap*kwire}
.ends strobe_amp
