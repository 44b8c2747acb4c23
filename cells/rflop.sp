* rflop: transmission-gate master-slave retiming flop, positive edge
.subckt rflop ck d q vdd vss

* local clock complement
Npi ck_bar ck vdd vdd pmos_lvt nfin=1 l=20n $ light load on ckt, ckc
Nni ck_bar ck vss vss nmos_lvt nfin=1 l=20n $ light load on ckt, ckc

* master, open while ck is low
Nmn d ck_bar master vss nmos_lvt nfin=1 l=20n $ light load on div2
Nmp d ck master vdd pmos_lvt nfin=1 l=20n $ light load on div2
Npm master_bar master vdd vdd pmos_lvt nfin=2 l=20n $ evens q rise and fall
Nnm master_bar master vss vss nmos_lvt nfin=2 l=20n $ evens q rise and fall

* slave, open while ck is high
* The NMOS switches on ck itself and the PMOS one inverter later on ck_bar,
* so a rising slave edge lags a falling one by a delay that grows at the
* slow corner. The output PMOS below is long to cancel that drift.
Nsn master_bar ck slave vss nmos_lvt nfin=3 l=20n $ early q rise, trims the path's high time
Nsp master_bar ck_bar slave vdd pmos_lvt nfin=2 l=20n $ short clock to q

* output
Npo q slave vdd vdd pmos_lvt nfin=3 l=32n $ long l, q rise slows most at ss_hot
Nno q slave vss vss nmos_lvt nfin=4 l=20n $ drives qec_cell, 16 fins

Cw_ck_bar ck_bar vss {cwire}
Cw_master master vss {cwire}
Cw_master_bar master_bar vss {cwire}
Cw_slave slave vss {cwire}
Cw_q q vss {cwire}
.ends rflop
