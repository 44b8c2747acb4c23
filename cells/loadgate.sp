* loadgate: load sampled while ck is low, one full high phase of ck as the write pulse
.subckt loadgate ck load pulse pulse_n vdd vss

* The latch closes as ck rises, so load can only start or end a pulse while
* ck is low, and a pulse always lasts the whole high phase.

* clock complement, the only load on ck
Npi ck_n ck vdd vdd pmos_lvt nfin=3 l=20n $ 6 fins on ckt or ckc, a tenth of the flops
Nni ck_n ck vss vss nmos_lvt nfin=3 l=20n $ 6 fins on ckt or ckc, a tenth of the flops

* latch, open while ck is low
Npl1 la load vdd vdd pmos_lvt nfin=3 l=20n $ drives the pulse gate's 14 fins in 20 ps at ss_hot
Npl2 en_n ck la vdd pmos_lvt nfin=3 l=20n $ drives the pulse gate's 14 fins in 20 ps at ss_hot
Nnl2 en_n ck_n lb vss nmos_lvt nfin=3 l=20n $ drives the pulse gate's 14 fins in 20 ps at ss_hot
Nnl1 lb load vss vss nmos_lvt nfin=3 l=20n $ drives the pulse gate's 14 fins in 20 ps at ss_hot
Npe en en_n vdd vdd pmos_lvt nfin=1 l=20n $ feedback only
Nne en en_n vss vss nmos_lvt nfin=1 l=20n $ feedback only
Npf1 fa en vdd vdd pmos_lvt nfin=1 l=20n $ holds en_n while ck is high
Npf2 en_n ck_n fa vdd pmos_lvt nfin=1 l=20n $ holds en_n while ck is high
Nnf2 en_n ck fb vss nmos_lvt nfin=1 l=20n $ holds en_n while ck is high
Nnf1 fb en vss vss nmos_lvt nfin=1 l=20n $ holds en_n while ck is high

* pulse = ck and the sampled load
Npa na ck_n vdd vdd pmos_lvt nfin=10 l=20n $ stacked, drives 42 fins of pass gate
Npb pulse en_n na vdd pmos_lvt nfin=10 l=20n $ stacked, drives 42 fins of pass gate
Nna pulse ck_n vss vss nmos_lvt nfin=4 l=20n $ ends the pulse as ck falls
Nnb pulse en_n vss vss nmos_lvt nfin=2 l=20n $ ends the pulse as load falls
Npp pulse_n pulse vdd vdd pmos_lvt nfin=10 l=20n $ PMOS gates of 42 pass fins
Nnp pulse_n pulse vss vss nmos_lvt nfin=10 l=20n $ PMOS gates of 42 pass fins

Cw_ck_n ck_n vss {cwire}
Cw_la la vss {cwire}
Cw_lb lb vss {cwire}
Cw_en_n en_n vss {cwire}
Cw_en en vss {cwire}
Cw_fa fa vss {cwire}
Cw_fb fb vss {cwire}
Cw_na na vss {cwire}
Cw_pulse pulse vss {cwire}
Cw_pulse_n pulse_n vss {cwire}
.ends loadgate
