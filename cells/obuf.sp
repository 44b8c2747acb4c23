* obuf: output driver into 20 fF
.subckt obuf in out vdd vss
Np1 mid in vdd vdd pmos_lvt nfin=30 l=20n $ fanout 2 into last stage, 30 fins for mismatch
Nn1 mid in vss vss nmos_lvt nfin=36 l=20n $ early out rise, offsets qec_cell's fast fall
Np2 out mid vdd vdd pmos_lvt nfin=60 l=20n $ 60 fins for mismatch, weaker p
Nn2 out mid vss vss nmos_lvt nfin=45 l=20n $ 45 fins for mismatch, 9 ps edge at ss_hot
Cw_mid mid vss {cwire}
Cw_out out vss {cwire}
.ends obuf
