* qec_det: Q/Qb exchange, XOR gates and RC average
.subckt qec_det i q qb chop avp avn vdd vss

* chop complement
Npc chopb chop vdd vdd pmos_lvt nfin=1 l=20n $ static, drives four gates
Nnc chopb chop vss vss nmos_lvt nfin=1 l=20n $ static, drives four gates

* exchange, x1 takes q and x2 takes qb while chop is low
Nn1 q chopb x1 vss nmos_lvt nfin=2 l=20n $ 1.3k with its pair
Np1 q chop x1 vdd pmos_lvt nfin=3 l=20n $ 1.3k with its pair
Nn2 qb chop x1 vss nmos_lvt nfin=2 l=20n $ 1.3k with its pair
Np2 qb chopb x1 vdd pmos_lvt nfin=3 l=20n $ 1.3k with its pair
Nn3 qb chopb x2 vss nmos_lvt nfin=2 l=20n $ 1.3k with its pair
Np3 qb chop x2 vdd pmos_lvt nfin=3 l=20n $ 1.3k with its pair
Nn4 q chop x2 vss nmos_lvt nfin=2 l=20n $ 1.3k with its pair
Np4 q chopb x2 vdd pmos_lvt nfin=3 l=20n $ 1.3k with its pair

* i complement
* Half the I edges reach the gates through this inverter and every Q edge
* through a pass gate. The two paths are balanced by the gate devices that
* load them, not by the inverter alone, so check the static term of
* measure_qec_det at every corner after any change here or in the gates.
Npi ib i vdd vdd pmos_lvt nfin=3 l=20n $ ib delay with the 4p/5n ib gates
Nni ib i vss vss nmos_lvt nfin=3 l=20n $ ib delay with the 4p/5n ib gates

* gate A, sa = not(i x1 + ib x2), XOR(i, q) while chop is low
* Stack order puts one I input and one Q input near the output in each
* network, so rise and fall see the two paths alike. The 1-fin NMOS on x1 and
* x2 holds the static term flat from ss_hot to ff_cold, and the wide i and ib
* devices win back the stack resistance it adds to the first section.
Nna1 sa i ma1 vss nmos_lvt nfin=6 l=20n $ i edge, low stack resistance beside the 1-fin x
Nna2 ma1 x1 vss vss nmos_lvt nfin=1 l=20n $ light x load, flat static over corners
Nna3 sa x2 ma2 vss nmos_lvt nfin=1 l=20n $ light x load, flat static over corners
Nna4 ma2 ib vss vss nmos_lvt nfin=5 l=20n $ loads ib to match Q, shortens the settling
Npa1 ua ib vdd vdd pmos_lvt nfin=4 l=20n $ loads ib to match Q, shortens the settling
Npa2 ua x2 vdd vdd pmos_lvt nfin=5 l=20n $ pull-up strength with the 1-fin x NMOS
Npa3 sa i ua vdd pmos_lvt nfin=4 l=20n $ i edge, trims the static term
Npa4 sa x1 ua vdd pmos_lvt nfin=5 l=20n $ pull-up strength with the 1-fin x NMOS

* gate B, sb = not(i x2 + ib x1), XOR(i, qb) while chop is low
Nnb1 sb i mb1 vss nmos_lvt nfin=6 l=20n $ i edge, low stack resistance beside the 1-fin x
Nnb2 mb1 x2 vss vss nmos_lvt nfin=1 l=20n $ light x load, flat static over corners
Nnb3 sb x1 mb2 vss nmos_lvt nfin=1 l=20n $ light x load, flat static over corners
Nnb4 mb2 ib vss vss nmos_lvt nfin=5 l=20n $ loads ib to match Q, shortens the settling
Npb1 ub ib vdd vdd pmos_lvt nfin=4 l=20n $ loads ib to match Q, shortens the settling
Npb2 ub x1 vdd vdd pmos_lvt nfin=5 l=20n $ pull-up strength with the 1-fin x NMOS
Npb3 sb i ub vdd pmos_lvt nfin=4 l=20n $ i edge, trims the static term
Npb4 sb x2 ub vdd pmos_lvt nfin=5 l=20n $ pull-up strength with the 1-fin x NMOS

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
Cw_x2 x2 vss {cwire}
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
