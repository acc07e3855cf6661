.subckt cml2cmos inp inn pd out vdd vss
* POWER DOWN
Npdp pdb pd vdd vdd pmos_rvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u $ pdb drives both tail gates
Npdn pdb pd vss vss nmos_rvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
* Each mirror gets its own supply switch: a shared one would join oa's pull-up to ob's pull-down through the mirrors.
Nsa vma pd vdd vdd pmos_rvt l=20n nfin=40 ASEJ=36.8e-15 ADEJ=36.8e-15 PSEJ=4.88u PDEJ=4.88u $ mirror A supply, a few mV at 30 uA
Nsb vmb pd vdd vdd pmos_rvt l=20n nfin=40 ASEJ=36.8e-15 ADEJ=36.8e-15 PSEJ=4.88u PDEJ=4.88u $ mirror B supply
* AMPLIFIER A, HIGH WHEN INP > INN
Nap da inp sa vss nmos_rvt l=20n nfin=4 ASEJ=3.68e-15 ADEJ=3.68e-15 PSEJ=0.488u PDEJ=0.488u $ input pair
Nan oa inn sa vss nmos_rvt l=20n nfin=4 ASEJ=3.68e-15 ADEJ=3.68e-15 PSEJ=0.488u PDEJ=0.488u
Nat sa pdb vss vss nmos_rvt l=20n nfin=3 ASEJ=2.76e-15 ADEJ=2.76e-15 PSEJ=0.366u PDEJ=0.366u $ self-biased tail, about 30 uA
Nad da da vma vdd pmos_rvt l=20n nfin=3 ASEJ=2.76e-15 ADEJ=2.76e-15 PSEJ=0.366u PDEJ=0.366u $ mirror sets oa near the trip point
Nam oa da vma vdd pmos_rvt l=20n nfin=3 ASEJ=2.76e-15 ADEJ=2.76e-15 PSEJ=0.366u PDEJ=0.366u
* AMPLIFIER B, INPUTS SWAPPED
Nbp db inn sb vss nmos_rvt l=20n nfin=4 ASEJ=3.68e-15 ADEJ=3.68e-15 PSEJ=0.488u PDEJ=0.488u
Nbn ob inp sb vss nmos_rvt l=20n nfin=4 ASEJ=3.68e-15 ADEJ=3.68e-15 PSEJ=0.488u PDEJ=0.488u
Nbt sb pdb vss vss nmos_rvt l=20n nfin=3 ASEJ=2.76e-15 ADEJ=2.76e-15 PSEJ=0.366u PDEJ=0.366u
Nbd db db vmb vdd pmos_rvt l=20n nfin=3 ASEJ=2.76e-15 ADEJ=2.76e-15 PSEJ=0.366u PDEJ=0.366u
Nbm ob db vmb vdd pmos_rvt l=20n nfin=3 ASEJ=2.76e-15 ADEJ=2.76e-15 PSEJ=0.366u PDEJ=0.366u
* IDLE STATE
* With pd high the tails and mirror supplies are off: oa is pulled high and ob low, so xa and xb
* settle at levels the cross-coupled pair agrees with and no stage conducts.
Npoa oa pdb vdd vdd pmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u $ oa high
Nnob ob pd vss vss nmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u $ ob low
Nnoa oa vss vss vss nmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u $ dummy: oa loaded like ob
Npob ob vdd vdd vdd pmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u $ dummy: ob loaded like oa
* SLICERS
Nxap xa oa vdd vdd pmos_rvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
Nxan xa oa vss vss nmos_rvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
Nxbp xb ob vdd vdd pmos_rvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
Nxbn xb ob vss vss nmos_rvt l=20n nfin=2 ASEJ=1.84e-15 ADEJ=1.84e-15 PSEJ=0.244u PDEJ=0.244u
* The weak cross-coupled pair pulls xa and xb to cross together, averaging the mirror amplifiers' unequal rise and fall.
Nkap xa xb vdd vdd pmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Nkan xa xb vss vss nmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Nkbp xb xa vdd vdd pmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
Nkbn xb xa vss vss nmos_rvt l=20n nfin=1 ASEJ=0.92e-15 ADEJ=0.92e-15 PSEJ=0.122u PDEJ=0.122u
* OUTPUT
Nop out xa vdd vdd pmos_rvt l=20n nfin=4 ASEJ=3.68e-15 ADEJ=3.68e-15 PSEJ=0.488u PDEJ=0.488u $ drives a 4+4 predriver
Non out xa vss vss nmos_rvt l=20n nfin=5 ASEJ=4.6e-15 ADEJ=4.6e-15 PSEJ=0.61u PDEJ=0.61u $ 5 fins: equal rise and fall delay
Ndp outd xb vdd vdd pmos_rvt l=20n nfin=4 ASEJ=3.68e-15 ADEJ=3.68e-15 PSEJ=0.488u PDEJ=0.488u $ dummy: loads xb like xa
Ndn outd xb vss vss nmos_rvt l=20n nfin=5 ASEJ=4.6e-15 ADEJ=4.6e-15 PSEJ=0.61u PDEJ=0.61u
* WIRE
Cw1 sa vss {0.15f*kcap*kwire}
Cw2 da vss {0.15f*kcap*kwire}
Cw3 oa vss {0.15f*kcap*kwire}
Cw4 sb vss {0.15f*kcap*kwire}
Cw5 db vss {0.15f*kcap*kwire}
Cw6 ob vss {0.15f*kcap*kwire}
Cw7 xa vss {0.15f*kcap*kwire}
Cw8 xb vss {0.15f*kcap*kwire}
Cw9 outd vss {0.15f*kcap*kwire}
Cw10 out vss {0.15f*kcap*kwire}
Cw11 pdb vss {0.15f*kcap*kwire}
Cw12 vma vss {0.15f*kcap*kwire}
Cw13 vmb vss {0.15f*kcap*kwire}
.ends cml2cmos
