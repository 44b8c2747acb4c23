* bitdrv: drivers from the logic boundary into the switched loads and comparators
.subckt bitdrv dr5_n dr4_n dr3_n dr2_n dr1_n dr0_n dr5 dr4 dr3 dr2 dr1 dr0
+ df5_n df4_n df3_n df2_n df1_n df0_n df5 df4 df3 df2 df1 df0
+ qi5_n qi4_n qi3_n qi2_n qi1_n qi0_n qi5 qi4 qi3 qi2 qi1 qi0
+ qq5_n qq4_n qq3_n qq2_n qq1_n qq0_n qq5 qq4 qq3 qq2 qq1 qq0
+ cmp_clk cmp_clk_buf chop_n chop dcc_az_n dcc_az qec_az_n qec_az vdd vss

* Every bit line carries its loads' channel charge at each clock edge. One
* PMOS fin per load unit gives every line the same time constant, so the
* charge lost scales with the weight and the carries stay in step. The PMOS
* holds an engaged line at vdd, which is where the channel charge flows.

* DCC rise cell
Npdr5 dr5 dr5_n vdd vdd pmos_lvt nfin=32 l=20n $ 32 load units, one fin each
Nndr5 dr5 dr5_n vss vss nmos_lvt nfin=16 l=20n $ half the PMOS, least carry glitch
Npdr4 dr4 dr4_n vdd vdd pmos_lvt nfin=16 l=20n $ 16 load units, one fin each
Nndr4 dr4 dr4_n vss vss nmos_lvt nfin=8 l=20n $ half the PMOS, least carry glitch
Npdr3 dr3 dr3_n vdd vdd pmos_lvt nfin=8 l=20n $ 8 load units, one fin each
Nndr3 dr3 dr3_n vss vss nmos_lvt nfin=4 l=20n $ half the PMOS, least carry glitch
Npdr2 dr2 dr2_n vdd vdd pmos_lvt nfin=4 l=20n $ 4 load units, one fin each
Nndr2 dr2 dr2_n vss vss nmos_lvt nfin=2 l=20n $ half the PMOS, least carry glitch
Npdr1 dr1 dr1_n vdd vdd pmos_lvt nfin=2 l=20n $ 2 load units, one fin each
Nndr1 dr1 dr1_n vss vss nmos_lvt nfin=1 l=20n $ smallest device
Npdr0 dr0 dr0_n vdd vdd pmos_lvt nfin=1 l=20n $ unit load, one fin
Nndr0 dr0 dr0_n vss vss nmos_lvt nfin=1 l=20n $ smallest device

* DCC fall cell
Npdf5 df5 df5_n vdd vdd pmos_lvt nfin=32 l=20n $ 32 load units, one fin each
Nndf5 df5 df5_n vss vss nmos_lvt nfin=16 l=20n $ half the PMOS, least carry glitch
Npdf4 df4 df4_n vdd vdd pmos_lvt nfin=16 l=20n $ 16 load units, one fin each
Nndf4 df4 df4_n vss vss nmos_lvt nfin=8 l=20n $ half the PMOS, least carry glitch
Npdf3 df3 df3_n vdd vdd pmos_lvt nfin=8 l=20n $ 8 load units, one fin each
Nndf3 df3 df3_n vss vss nmos_lvt nfin=4 l=20n $ half the PMOS, least carry glitch
Npdf2 df2 df2_n vdd vdd pmos_lvt nfin=4 l=20n $ 4 load units, one fin each
Nndf2 df2 df2_n vss vss nmos_lvt nfin=2 l=20n $ half the PMOS, least carry glitch
Npdf1 df1 df1_n vdd vdd pmos_lvt nfin=2 l=20n $ 2 load units, one fin each
Nndf1 df1 df1_n vss vss nmos_lvt nfin=1 l=20n $ smallest device
Npdf0 df0 df0_n vdd vdd pmos_lvt nfin=1 l=20n $ unit load, one fin
Nndf0 df0 df0_n vss vss nmos_lvt nfin=1 l=20n $ smallest device

* QEC I and Ib cells
* A QEC load unit is about three DCC ones (1 fin at 252 nm), so these take
* three fins a unit. Each line feeds mid and out of two cells, and these four nodes
* do not all switch the same way at an edge, so their channel charges partly
* cancel on the line.
Npqi5 qi5 qi5_n vdd vdd pmos_lvt nfin=96 l=20n $ 32 load units, three fins each
Nnqi5 qi5 qi5_n vss vss nmos_lvt nfin=48 l=20n $ half the PMOS, least carry glitch
Npqi4 qi4 qi4_n vdd vdd pmos_lvt nfin=48 l=20n $ 16 load units, three fins each
Nnqi4 qi4 qi4_n vss vss nmos_lvt nfin=24 l=20n $ half the PMOS, least carry glitch
Npqi3 qi3 qi3_n vdd vdd pmos_lvt nfin=24 l=20n $ 8 load units, three fins each
Nnqi3 qi3 qi3_n vss vss nmos_lvt nfin=12 l=20n $ half the PMOS, least carry glitch
Npqi2 qi2 qi2_n vdd vdd pmos_lvt nfin=12 l=20n $ 4 load units, three fins each
Nnqi2 qi2 qi2_n vss vss nmos_lvt nfin=6 l=20n $ half the PMOS, least carry glitch
Npqi1 qi1 qi1_n vdd vdd pmos_lvt nfin=6 l=20n $ 2 load units, three fins each
Nnqi1 qi1 qi1_n vss vss nmos_lvt nfin=3 l=20n $ half the PMOS, least carry glitch
Npqi0 qi0 qi0_n vdd vdd pmos_lvt nfin=3 l=20n $ unit load, three fins
Nnqi0 qi0 qi0_n vss vss nmos_lvt nfin=2 l=20n $ half the PMOS, rounded up

* QEC Q and Qb cells, as the I pair
Npqq5 qq5 qq5_n vdd vdd pmos_lvt nfin=96 l=20n $ 32 load units, three fins each
Nnqq5 qq5 qq5_n vss vss nmos_lvt nfin=48 l=20n $ half the PMOS, least carry glitch
Npqq4 qq4 qq4_n vdd vdd pmos_lvt nfin=48 l=20n $ 16 load units, three fins each
Nnqq4 qq4 qq4_n vss vss nmos_lvt nfin=24 l=20n $ half the PMOS, least carry glitch
Npqq3 qq3 qq3_n vdd vdd pmos_lvt nfin=24 l=20n $ 8 load units, three fins each
Nnqq3 qq3 qq3_n vss vss nmos_lvt nfin=12 l=20n $ half the PMOS, least carry glitch
Npqq2 qq2 qq2_n vdd vdd pmos_lvt nfin=12 l=20n $ 4 load units, three fins each
Nnqq2 qq2 qq2_n vss vss nmos_lvt nfin=6 l=20n $ half the PMOS, least carry glitch
Npqq1 qq1 qq1_n vdd vdd pmos_lvt nfin=6 l=20n $ 2 load units, three fins each
Nnqq1 qq1 qq1_n vss vss nmos_lvt nfin=3 l=20n $ half the PMOS, least carry glitch
Npqq0 qq0 qq0_n vdd vdd pmos_lvt nfin=3 l=20n $ unit load, three fins
Nnqq0 qq0 qq0_n vss vss nmos_lvt nfin=2 l=20n $ half the PMOS, rounded up

* comparator clock into 44 fins of gate on the two sacomp
Npck1 cmp_clk_b cmp_clk vdd vdd pmos_lvt nfin=2 l=20n $ 4 fins on the logic
Nnck1 cmp_clk_b cmp_clk vss vss nmos_lvt nfin=2 l=20n $ 4 fins on the logic
Npck2 cmp_clk_buf cmp_clk_b vdd vdd pmos_lvt nfin=10 l=20n $ 6 ps rise into 44 fins of tail and precharge
Nnck2 cmp_clk_buf cmp_clk_b vss vss nmos_lvt nfin=8 l=20n $ 5 ps fall into the same 44 fins

* chop and auto-zero, static through a decision
Npch chop chop_n vdd vdd pmos_lvt nfin=2 l=20n $ 12 fins of exchange gates
Nnch chop chop_n vss vss nmos_lvt nfin=2 l=20n $ 12 fins of exchange gates
Npdz dcc_az dcc_az_n vdd vdd pmos_lvt nfin=1 l=20n $ one 4-fin tie gate
Nndz dcc_az dcc_az_n vss vss nmos_lvt nfin=1 l=20n $ one 4-fin tie gate
Npqz qec_az qec_az_n vdd vdd pmos_lvt nfin=1 l=20n $ one 4-fin tie gate
Nnqz qec_az qec_az_n vss vss nmos_lvt nfin=1 l=20n $ one 4-fin tie gate

Cw_dr5 dr5 vss {cwire}
Cw_dr4 dr4 vss {cwire}
Cw_dr3 dr3 vss {cwire}
Cw_dr2 dr2 vss {cwire}
Cw_dr1 dr1 vss {cwire}
Cw_dr0 dr0 vss {cwire}
Cw_df5 df5 vss {cwire}
Cw_df4 df4 vss {cwire}
Cw_df3 df3 vss {cwire}
Cw_df2 df2 vss {cwire}
Cw_df1 df1 vss {cwire}
Cw_df0 df0 vss {cwire}
Cw_qi5 qi5 vss {cwire}
Cw_qi4 qi4 vss {cwire}
Cw_qi3 qi3 vss {cwire}
Cw_qi2 qi2 vss {cwire}
Cw_qi1 qi1 vss {cwire}
Cw_qi0 qi0 vss {cwire}
Cw_qq5 qq5 vss {cwire}
Cw_qq4 qq4 vss {cwire}
Cw_qq3 qq3 vss {cwire}
Cw_qq2 qq2 vss {cwire}
Cw_qq1 qq1 vss {cwire}
Cw_qq0 qq0 vss {cwire}
Cw_cmp_clk_b cmp_clk_b vss {cwire}
Cw_cmp_clk_buf cmp_clk_buf vss {cwire}
Cw_chop chop vss {cwire}
Cw_dcc_az dcc_az vss {cwire}
Cw_qec_az qec_az vss {cwire}
.ends bitdrv
