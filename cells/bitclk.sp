* bitclk: local clock for the twelve bit flops of one clock phase
.subckt bitclk in out vdd vss
Np1 mid in vdd vdd pmos_lvt nfin=2 l=20n $ 4 fins on ckt or ckc
Nn1 mid in vss vss nmos_lvt nfin=2 l=20n $ 4 fins on ckt or ckc
Np2 out mid vdd vdd pmos_lvt nfin=8 l=20n $ 72 fins of flop clock gates
Nn2 out mid vss vss nmos_lvt nfin=8 l=20n $ 72 fins of flop clock gates
Cw_mid mid vss {cwire}
Cw_out out vss {cwire}
.ends bitclk
