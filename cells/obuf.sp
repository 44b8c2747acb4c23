* obuf: output driver into 20 fF
.subckt obuf in out vdd vss
Np1 mid in vdd vdd pmos_lvt nfin=10 l=20n $ fanout 4 into last stage
Nn1 mid in vss vss nmos_lvt nfin=12 l=20n $ early out rise, offsets qec_cell's fast fall
Np2 out mid vdd vdd pmos_lvt nfin=40 l=20n $ 15 ps edge at ss_hot, weaker p
Nn2 out mid vss vss nmos_lvt nfin=30 l=20n $ 15 ps edge at ss_hot
Cw_mid mid vss {cwire}
Cw_out out vss {cwire}
.ends obuf
