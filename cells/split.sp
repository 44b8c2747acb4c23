* split: true and complement clock
.subckt split in ckt ckc vdd vss

* The drivers are wide for fast ckt and ckc edges at the flops, whose
* threshold offsets on the clock turn into delay through the edge's slope.
* The first stage and the pass gate scale with them to keep the skew.

* true path, two inverters
Np1 inb in vdd vdd pmos_lvt nfin=6 l=20n $ matches pass gate path delay
Nn1 inb in vss vss nmos_lvt nfin=6 l=20n $ matches pass gate path delay
Np2 ckt inb vdd vdd pmos_lvt nfin=12 l=20n $ drives divider and two wide flops
Nn2 ckt inb vss vss nmos_lvt nfin=12 l=20n $ drives divider and two wide flops

* complement path, pass gate for the missing inversion delay
Npg pass vss in vdd pmos_lvt nfin=4 l=20n $ stands in for one inversion
Nng pass vdd in vss nmos_lvt nfin=4 l=20n $ stands in for one inversion
Np3 ckc pass vdd vdd pmos_lvt nfin=12 l=20n $ same as true driver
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
