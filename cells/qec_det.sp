* qec_det: Q/Qb exchange, XOR gates and RC average
.subckt qec_det i q qb chop avp avn vdd vss

* chop complement
Npc chopb chop vdd vdd pmos_lvt nfin=1 l=20n $ static, drives four gates
Nnc chopb chop vss vss nmos_lvt nfin=1 l=20n $ static, drives four gates

* exchange, x1 takes q while chop is low and qb while it is high
Nn1 q chopb x1 vss nmos_lvt nfin=2 l=20n $ 1.3k with its pair
Np1 q chop x1 vdd pmos_lvt nfin=3 l=20n $ 1.3k with its pair
Nn2 qb chop x1 vss nmos_lvt nfin=2 l=20n $ 1.3k with its pair
Np2 qb chopb x1 vdd pmos_lvt nfin=3 l=20n $ 1.3k with its pair

* I passes a copy of the exchange with both inputs on i, so the I and Q edges
* see the same stages, loads and gate drive, and any wire load moves both alike
Nn5 i chopb it vss nmos_lvt nfin=2 l=20n $ as Nn1
Np5 i chop it vdd pmos_lvt nfin=3 l=20n $ as Np1
Nn6 i chop it vss nmos_lvt nfin=2 l=20n $ as Nn2
Np6 i chopb it vdd pmos_lvt nfin=3 l=20n $ as Np2

* complements, one inverter each
Npi ib it vdd vdd pmos_lvt nfin=3 l=20n $ same as Npq
Nni ib it vss vss nmos_lvt nfin=3 l=20n $ same as Nnq
Npq x1b x1 vdd vdd pmos_lvt nfin=3 l=20n $ same as Npi
Nnq x1b x1 vss vss nmos_lvt nfin=3 l=20n $ same as Nni

* gate A, sa = not(it x1 + ib x1b), XOR(i, q) while chop is low
* Stack order puts one I input and one Q input near the output in each
* network, so rise and fall see the two paths alike. Every input device has
* the same size, so it, x1, ib and x1b carry equal loads.
Nna1 sa it ma1 vss nmos_lvt nfin=3 l=20n $ symmetric
Nna2 ma1 x1 vss vss nmos_lvt nfin=3 l=20n $ symmetric
Nna3 sa x1b ma2 vss nmos_lvt nfin=3 l=20n $ symmetric
Nna4 ma2 ib vss vss nmos_lvt nfin=3 l=20n $ symmetric
Npa1 ua ib vdd vdd pmos_lvt nfin=4 l=20n $ symmetric
Npa2 ua x1b vdd vdd pmos_lvt nfin=4 l=20n $ symmetric
Npa3 sa it ua vdd pmos_lvt nfin=4 l=20n $ symmetric
Npa4 sa x1 ua vdd pmos_lvt nfin=4 l=20n $ symmetric

* gate B, sb = not(it x1b + ib x1), XOR(i, qb) while chop is low
Nnb1 sb it mb1 vss nmos_lvt nfin=3 l=20n $ symmetric
Nnb2 mb1 x1b vss vss nmos_lvt nfin=3 l=20n $ symmetric
Nnb3 sb x1 mb2 vss nmos_lvt nfin=3 l=20n $ symmetric
Nnb4 mb2 ib vss vss nmos_lvt nfin=3 l=20n $ symmetric
Npb1 ub ib vdd vdd pmos_lvt nfin=4 l=20n $ symmetric
Npb2 ub x1 vdd vdd pmos_lvt nfin=4 l=20n $ symmetric
Npb3 sb it ub vdd pmos_lvt nfin=4 l=20n $ symmetric
Npb4 sb x1b ub vdd pmos_lvt nfin=4 l=20n $ symmetric

* three RC sections a side, impedance rising along the ladder
* The first resistor is several times the gate's stacked on-resistance, so the
* gate switches a voltage and the average is vdd x duty. The later capacitors
* are small so that a chop reversal is 80 % settled 5 ns later at ss_hot, where
* the gate's own resistance adds to the first section.
Rp1 sa p1 {25.7k*rscale}
Cp1 p1 vss {18.1f*cscale}
Rp2 p1 p2 {94k*rscale}
Cp2 p2 vss {5.1f*cscale}
Rp3 p2 avp {337k*rscale}
Cp3 avp vss {1.6f*cscale}
Rn1 sb n1 {25.7k*rscale}
Cn1 n1 vss {18.1f*cscale}
Rn2 n1 n2 {94k*rscale}
Cn2 n2 vss {5.1f*cscale}
Rn3 n2 avn {337k*rscale}
Cn3 avn vss {1.6f*cscale}

Cw_chopb chopb vss {cwire}
Cw_x1 x1 vss {cwire}
Cw_x1b x1b vss {cwire}
Cw_it it vss {cwire}
Cw_ib ib vss {cwire}
Cw_sa sa vss {cwire}
Cw_sb sb vss {cwire}
Cw_ma1 ma1 vss {cwire}
Cw_ma2 ma2 vss {cwire}
Cw_ua ua vss {cwire}
Cw_mb1 mb1 vss {cwire}
Cw_mb2 mb2 vss {cwire}
Cw_ub ub vss {cwire}
Cw_p1 p1 vss {cwire}
Cw_p2 p2 vss {cwire}
Cw_avp avp vss {cwire}
Cw_n1 n1 vss {cwire}
Cw_n2 n2 vss {cwire}
Cw_avn avn vss {cwire}
.ends qec_det
