* rflop: transmission-gate master-slave retiming flop, positive edge
.subckt rflop ck d q vdd vss

* Every device that times q is wide for mismatch, since its threshold
* offset moves each output edge directly. The master's pass gate has settled
* before the clock edge and stays small on div2.

* local clock complement
Npi ck_bar ck vdd vdd pmos_lvt nfin=5 l=20n $ matches Nni
Nni ck_bar ck vss vss nmos_lvt nfin=5 l=20n $ times q fall, 5 fins for mismatch

* master, open while ck is low
Nmn d ck_bar master vss nmos_lvt nfin=1 l=20n $ light load on div2
Nmp d ck master vdd pmos_lvt nfin=1 l=20n $ light load on div2
Npm master_bar master vdd vdd pmos_lvt nfin=8 l=20n $ feeds the wider slave, evens q rise and fall
Nnm master_bar master vss vss nmos_lvt nfin=8 l=20n $ feeds the wider slave, evens q rise and fall

* slave, open while ck is high
* The NMOS switches on ck itself and the PMOS one inverter later on ck_bar,
* so a rising slave edge lags a falling one by a delay that grows at the
* slow corner. The output PMOS below is long to cancel that drift.
Nsn master_bar ck slave vss nmos_lvt nfin=12 l=20n $ early q rise, trims the path's high time
Nsp master_bar ck_bar slave vdd pmos_lvt nfin=8 l=20n $ short clock to q, 8 fins for mismatch

* output
Npo q slave vdd vdd pmos_lvt nfin=14 l=35n $ long l, q rise slows most at ss_hot
Nno q slave vss vss nmos_lvt nfin=18 l=20n $ drives qec_cell, 48 fins

Cw_ck_bar ck_bar vss {cwire}
Cw_master master vss {cwire}
Cw_master_bar master_bar vss {cwire}
Cw_slave slave vss {cwire}
Cw_q q vss {cwire}
.ends rflop
