* coderet: code latches beside the cells, each group written in its cells' quiet phase
.subckt coderet dr5_n dr4_n dr3_n dr2_n dr1_n dr0_n
+ df5_n df4_n df3_n df2_n df1_n df0_n
+ qi5_n qi4_n qi3_n qi2_n qi1_n qi0_n
+ qq5_n qq4_n qq3_n qq2_n qq1_n qq0_n
+ ldr5_n ldr4_n ldr3_n ldr2_n ldr1_n ldr0_n
+ ldf5_n ldf4_n ldf3_n ldf2_n ldf1_n ldf0_n
+ lqi5_n lqi4_n lqi3_n lqi2_n lqi1_n lqi0_n
+ lqq5_n lqq4_n lqq3_n lqq2_n lqq1_n lqq0_n
+ dr5 dr4 dr3 dr2 dr1 dr0
+ df5 df4 df3 df2 df1 df0
+ qi5 qi4 qi3 qi2 qi1 qi0
+ qq5 qq4 qq3 qq2 qq1 qq0
+ ckt ckc load vdd vss

* load delay
* load leaves the logic on the same clock edge as the bits, with up to 25 ps of
* skew either way. The gates see it about 65, 90 and 125 ps later (ff_cold,
* tt, ss_hot), once every bit has settled.
Npd1 ld1 load vdd vdd pmos_lvt nfin=1 l=100n $ long, for delay
Nnd1 ld1 load vss vss nmos_lvt nfin=1 l=100n $ long, for delay
Npd2 ld2 ld1 vdd vdd pmos_lvt nfin=1 l=100n $ long, for delay
Nnd2 ld2 ld1 vss vss nmos_lvt nfin=1 l=100n $ long, for delay
Npd3 ld3 ld2 vdd vdd pmos_lvt nfin=1 l=100n $ long, for delay
Nnd3 ld3 ld2 vss vss nmos_lvt nfin=1 l=100n $ long, for delay
Npd4 load_late ld3 vdd vdd pmos_lvt nfin=1 l=100n $ long, for delay
Nnd4 load_late ld3 vss vss nmos_lvt nfin=1 l=100n $ long, for delay

* write pulses
* Each group is written in the clock phase that starts just after its own cells'
* moving edges: ckt rises after the rise cell's edge and before the Q pair
* switches on ckc, ckc after the fall cell's edge and before the I pair.
xgate_t ckt load_late pulse_t pulse_t_n vdd vss loadgate
xgate_c ckc load_late pulse_c pulse_c_n vdd vss loadgate

* Pass gates follow the bitdrv gate they drive, one fin for about 12 fins of
* DCC gate and 9 of QEC gate, so a bit line moves in the same time whatever
* its weight, and the QEC lines settle inside the 70 ps that ss_hot leaves.
* The QEC LSB latches take two fins against their keepers.

* DCC rise cell, written while ckt is high
xdr5 dr5_n ldr5_n dr5 pulse_t pulse_t_n vdd vss bitlatch npass=4
xdr4 dr4_n ldr4_n dr4 pulse_t pulse_t_n vdd vss bitlatch npass=2
xdr3 dr3_n ldr3_n dr3 pulse_t pulse_t_n vdd vss bitlatch npass=1
xdr2 dr2_n ldr2_n dr2 pulse_t pulse_t_n vdd vss bitlatch npass=1
xdr1 dr1_n ldr1_n dr1 pulse_t pulse_t_n vdd vss bitlatch npass=1
xdr0 dr0_n ldr0_n dr0 pulse_t pulse_t_n vdd vss bitlatch npass=1

* DCC fall cell, written while ckc is high
xdf5 df5_n ldf5_n df5 pulse_c pulse_c_n vdd vss bitlatch npass=4
xdf4 df4_n ldf4_n df4 pulse_c pulse_c_n vdd vss bitlatch npass=2
xdf3 df3_n ldf3_n df3 pulse_c pulse_c_n vdd vss bitlatch npass=1
xdf2 df2_n ldf2_n df2 pulse_c pulse_c_n vdd vss bitlatch npass=1
xdf1 df1_n ldf1_n df1 pulse_c pulse_c_n vdd vss bitlatch npass=1
xdf0 df0_n ldf0_n df0 pulse_c pulse_c_n vdd vss bitlatch npass=1

* QEC I and Ib cells, written while ckc is high
xqi5 qi5_n lqi5_n qi5 pulse_c pulse_c_n vdd vss bitlatch npass=16
xqi4 qi4_n lqi4_n qi4 pulse_c pulse_c_n vdd vss bitlatch npass=8
xqi3 qi3_n lqi3_n qi3 pulse_c pulse_c_n vdd vss bitlatch npass=4
xqi2 qi2_n lqi2_n qi2 pulse_c pulse_c_n vdd vss bitlatch npass=2
xqi1 qi1_n lqi1_n qi1 pulse_c pulse_c_n vdd vss bitlatch npass=2
xqi0 qi0_n lqi0_n qi0 pulse_c pulse_c_n vdd vss bitlatch npass=2

* QEC Q and Qb cells, written while ckt is high
xqq5 qq5_n lqq5_n qq5 pulse_t pulse_t_n vdd vss bitlatch npass=16
xqq4 qq4_n lqq4_n qq4 pulse_t pulse_t_n vdd vss bitlatch npass=8
xqq3 qq3_n lqq3_n qq3 pulse_t pulse_t_n vdd vss bitlatch npass=4
xqq2 qq2_n lqq2_n qq2 pulse_t pulse_t_n vdd vss bitlatch npass=2
xqq1 qq1_n lqq1_n qq1 pulse_t pulse_t_n vdd vss bitlatch npass=2
xqq0 qq0_n lqq0_n qq0 pulse_t pulse_t_n vdd vss bitlatch npass=2

Cw_ld1 ld1 vss {cwire}
Cw_ld2 ld2 vss {cwire}
Cw_ld3 ld3 vss {cwire}
Cw_load_late load_late vss {cwire}
.ends coderet
