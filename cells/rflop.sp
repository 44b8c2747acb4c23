* rflop: transmission-gate master-slave retiming flop, positive edge
.subckt rflop ck ckb d q vdd vss

* Every device that times q is wide for mismatch, since its threshold
* offset moves each output edge directly. The master's pass gate has settled
* before the clock edge and stays small on div2.

* The complement comes from the split, not a local inverter, so no flop
* device on the clock offsets q's fall and both slave switches open together.

* master, open while ck is low
Nmn d ckb master vss nmos_lvt nfin=1 l=20n $ light load on div2
Nmp d ck master vdd pmos_lvt nfin=1 l=20n $ light load on div2
Npm master_bar master vdd vdd pmos_lvt nfin=8 l=20n $ feeds the wider slave, evens q rise and fall
Nnm master_bar master vss vss nmos_lvt nfin=8 l=20n $ feeds the wider slave, evens q rise and fall

* slave, open while ck is high
* The output PMOS is long from when the PMOS switched one inverter after
* the NMOS; it still trims the high time at the slow corner.
Nsn master_bar ck slave vss nmos_lvt nfin=12 l=20n $ early q rise, trims the path's high time
Nsp master_bar ckb slave vdd pmos_lvt nfin=8 l=20n $ short clock to q, 8 fins for mismatch

* output
Npo q slave vdd vdd pmos_lvt nfin=14 l=35n $ long l, q rise slows most at ss_hot
Nno q slave vss vss nmos_lvt nfin=18 l=20n $ drives qec_cell, 48 fins

Cw_master master vss {cwire}
Cw_master_bar master_bar vss {cwire}
Cw_slave slave vss {cwire}
Cw_q q vss {cwire}
.ends rflop
