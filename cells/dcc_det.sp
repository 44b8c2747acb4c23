* dcc_det: differential RC average of ckt and ckc
.subckt dcc_det ckt ckc avp avn vdd vss

* Each side is driven from the other clock through an inverter, so avp rises
* with the high time of ckt. The inverters' own rise/fall skew is common to both
* sides and drops out of avp - avn.
Npp sp ckc vdd vdd pmos_lvt nfin=4 l=20n $ 1.9k, under half the first resistor
Nnp sp ckc vss vss nmos_lvt nfin=4 l=20n $ 1.4k, under a third of the first resistor
Npn sn ckt vdd vdd pmos_lvt nfin=4 l=20n $ 1.9k, under half the first resistor
Nnn sn ckt vss vss nmos_lvt nfin=4 l=20n $ 1.4k, under a third of the first resistor

* three RC sections a side, impedance rising along the ladder so the sections
* load each other little. The first resistor is about three times the inverter's
* on-resistance, so the inverter switches a voltage and the average is vdd x duty.
Rp1 sp p1 {5k*rscale}
Cp1 p1 vss {120f*cscale}
Rp2 p1 p2 {28.5k*rscale}
Cp2 p2 vss {21f*cscale}
Rp3 p2 avp {170k*rscale}
Cp3 avp vss {3f*cscale}
Rn1 sn n1 {5k*rscale}
Cn1 n1 vss {120f*cscale}
Rn2 n1 n2 {28.5k*rscale}
Cn2 n2 vss {21f*cscale}
Rn3 n2 avn {170k*rscale}
Cn3 avn vss {3f*cscale}

Cw_sp sp vss {cwire}
Cw_sn sn vss {cwire}
Cw_p1 p1 vss {cwire}
Cw_p2 p2 vss {cwire}
Cw_avp avp vss {cwire}
Cw_n1 n1 vss {cwire}
Cw_n2 n2 vss {cwire}
Cw_avn avn vss {cwire}
.ends dcc_det
