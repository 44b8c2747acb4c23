* split: true and complement clock
.subckt split in ckt ckc vdd vss

* The drivers are wide for fast ckt and ckc edges at the flops, whose
* threshold offsets on the clock turn into delay through the edge's slope.
* The first stage and the pass gate stay small: doubled with the drivers they
* loaded dcc_cell B enough to put 3 ps on ckt's high time at code 0.
* A PMOS fin drives less than an NMOS fin, so the first stage's PMOS and the
* ckc driver's are wider. ckt and ckc then stay within 0.7 ps of half the
* period at code 0 at every corner, which centres the DCC's range on 50 % input.

* true path, two inverters
Np1 inb in vdd vdd pmos_lvt nfin=4 l=20n $ quicker rise of inb, light load on dcc_cell B
Nn1 inb in vss vss nmos_lvt nfin=3 l=20n $ light load on dcc_cell B, matches pass gate path
Np2 ckt inb vdd vdd pmos_lvt nfin=12 l=20n $ drives divider and two wide flops
Nn2 ckt inb vss vss nmos_lvt nfin=12 l=20n $ drives divider and two wide flops

* complement path, pass gate for the missing inversion delay
Npg pass vss in vdd pmos_lvt nfin=2 l=20n $ stands in for one inversion, light load
Nng pass vdd in vss nmos_lvt nfin=2 l=20n $ stands in for one inversion, light load
Np3 ckc pass vdd vdd pmos_lvt nfin=16 l=20n $ ckc rises with ckt's fall
Nn3 ckc pass vss vss nmos_lvt nfin=12 l=20n $ same as true driver

* weak cross-coupled pair aligns the crossings
Np4 ckt ckc vdd vdd pmos_lvt nfin=2 l=20n $ weak against drivers
Nn4 ckt ckc vss vss nmos_lvt nfin=2 l=20n $ weak against drivers
Np5 ckc ckt vdd vdd pmos_lvt nfin=2 l=20n $ weak against drivers
Nn5 ckc ckt vss vss nmos_lvt nfin=2 l=20n $ weak against drivers

Cw_inb inb vss {cwire}
Cw_pass pass vss {cwire}
Cw_ckt ckt vss {cwire}
Cw_ckc ckc vss {cwire}
.ends split
