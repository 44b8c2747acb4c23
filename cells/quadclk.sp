* quadclk: quadrature clock generator, top level
.subckt quadclk ck_in out_i out_q out_ib out_qb clk_div8
+ cmp_clk chop_n dcc_az_n qec_az_n
+ dt6 dt5 dt4 dt3 dt2 dt1 dt0 qt6 qt5 qt4 qt3 qt2 qt1 qt0
+ dr5_n dr4_n dr3_n dr2_n dr1_n dr0_n df5_n df4_n df3_n df2_n df1_n df0_n
+ qi5_n qi4_n qi3_n qi2_n qi1_n qi0_n qq5_n qq4_n qq3_n qq2_n qq1_n qq0_n
+ load dcc_dec qec_dec vdd vss

* code latches, written while load is high in each group's quiet phase
xcoderet dr5_n dr4_n dr3_n dr2_n dr1_n dr0_n df5_n df4_n df3_n df2_n df1_n df0_n
+ qi5_n qi4_n qi3_n qi2_n qi1_n qi0_n qq5_n qq4_n qq3_n qq2_n qq1_n qq0_n
+ ldr5_n ldr4_n ldr3_n ldr2_n ldr1_n ldr0_n ldf5_n ldf4_n ldf3_n ldf2_n ldf1_n ldf0_n
+ lqi5_n lqi4_n lqi3_n lqi2_n lqi1_n lqi0_n lqq5_n lqq4_n lqq3_n lqq2_n lqq1_n lqq0_n
+ dr5 dr4 dr3 dr2 dr1 dr0 df5 df4 df3 df2 df1 df0
+ qi5 qi4 qi3 qi2 qi1 qi0 qq5 qq4 qq3 qq2 qq1 qq0
+ ckt ckc load vdd vss coderet

* bit drivers, active low except cmp_clk
xbitdrv ldr5_n ldr4_n ldr3_n ldr2_n ldr1_n ldr0_n dr5 dr4 dr3 dr2 dr1 dr0
+ ldf5_n ldf4_n ldf3_n ldf2_n ldf1_n ldf0_n df5 df4 df3 df2 df1 df0
+ lqi5_n lqi4_n lqi3_n lqi2_n lqi1_n lqi0_n qi5 qi4 qi3 qi2 qi1 qi0
+ lqq5_n lqq4_n lqq3_n lqq2_n lqq1_n lqq0_n qq5 qq4 qq3 qq2 qq1 qq0
+ cmp_clk cmp_clk_buf chop_n chop dcc_az_n dcc_az qec_az_n qec_az vdd vss bitdrv

* input and duty-cycle correction
xibuf ck_in ckb vdd vss ibuf
xdcc_rise ckb cka dr5 dr4 dr3 dr2 dr1 dr0 vdd vss dcc_cell
xdcc_fall cka ckd df5 df4 df3 df2 df1 df0 vdd vss dcc_cell
xsplit ckd ckt ckc vdd vss split

* divider and retiming
xdiv2 ckt ckc d0 d90 d180 d270 vdd vss div2
xrf_i ckt d90 ri vdd vss rflop
xrf_ib ckt d270 rib vdd vss rflop
xrf_q ckc d180 rq vdd vss rflop
xrf_qb ckc d0 rqb vdd vss rflop

* quadrature correction and output drivers
xqec_i ri ei qi5 qi4 qi3 qi2 qi1 qi0 vdd vss qec_cell
xqec_ib rib eib qi5 qi4 qi3 qi2 qi1 qi0 vdd vss qec_cell
xqec_q rq eq qq5 qq4 qq3 qq2 qq1 qq0 vdd vss qec_cell
xqec_qb rqb eqb qq5 qq4 qq3 qq2 qq1 qq0 vdd vss qec_cell
xobuf_i ei out_i vdd vss obuf
xobuf_ib eib out_ib vdd vss obuf
xobuf_q eq out_q vdd vss obuf
xobuf_qb eqb out_qb vdd vss obuf

* detectors and comparators
xdcc_det ckt ckc dcc_avp dcc_avn vdd vss dcc_det
xqec_det out_i out_q out_qb chop qec_avp qec_avn vdd vss qec_det
xdcc_cmp cmp_clk_buf dcc_avp dcc_avn dcc_az dt6 dt5 dt4 dt3 dt2 dt1 dt0 dcc_dec vdd vss sacomp
xqec_cmp cmp_clk_buf qec_avp qec_avn qec_az qt6 qt5 qt4 qt3 qt2 qt1 qt0 qec_dec vdd vss sacomp

* control clock prescaler, fin/8
* The first TSPC stage loads its clock differently in its two states. Straight
* on ckb that alternated the periods of ckt and ckc by +-0.1 to +-0.17 ps and
* split the high times of I and Ib, and of Q and Qb, by twice that. Its own
* buffer keeps the load off the clock path.
xibuf_pre ckb ckp vdd vss ibuf
xtspc1 ckp p1 p1b vdd vss tspc_div2
xtspc2 p1 p2 p2b vdd vss tspc_div2
xtspc3 p2 clk_div8 p3b vdd vss tspc_div2
.ends quadclk
