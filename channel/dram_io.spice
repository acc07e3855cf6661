.subckt dram_io data en pad vddq params: rout=40
* EDGE
* two equal 8.93 ps poles turn a fast data edge into 30 ps 10-90; drive data with edges of 5 ps or less
Ein d0 0 data 0 1
Rp1 d0 d1 1k
Cp1 d1 0 8.93f
Ebuf d2 0 d1 0 1
Rp2 d2 d3 1k
Cp2 d3 0 8.93f
Eout src 0 d3 0 1

* OUTPUT
Rout src drv {rout}                $ the DRAM's 40 ohm; the aggressor sweep sets a host driver's
Sen drv pad en half enable
Ehalf half 0 vddq 0 0.5           $ enable threshold at vddq/2
.model enable sw vt=0 vh=0.02 ron=0.01 roff=1g

* RECEIVER
Crx pad 0 50f                     $ input buffer gates and wiring, beyond the 150 fF pad in the interposer model
.ends dram_io
