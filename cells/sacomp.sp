* sacomp: StrongARM comparator with SR latch, auto-zero tie and offset trim
.subckt sacomp clk inp inn az t6 t5 t4 t3 t2 t1 t0 dec vdd vss

* input pair and tail
Ntail tail clk vss vss nmos_lvt nfin=10 l=20n $ holds tail near ground under the wider pair
Ninp dp inp tail vss nmos_lvt nfin=28 l=80n $ 37 units, 2.5 mV sigma each
Ninn dn inn tail vss nmos_lvt nfin=28 l=80n $ 37 units, 2.5 mV sigma each

* regeneration
Nxp xp xn dp vss nmos_lvt nfin=10 l=100n $ refers about 0.7 of its own sigma, so area
Nxn xn xp dn vss nmos_lvt nfin=10 l=100n $ refers about 0.7 of its own sigma, so area
Npxp xp xn vdd vdd pmos_lvt nfin=4 l=60n $ 7.5 mV sigma, divided by the integration
Npxn xn xp vdd vdd pmos_lvt nfin=4 l=60n $ 7.5 mV sigma, divided by the integration

* precharge while clk is low
Nrxp xp clk vdd vdd pmos_lvt nfin=1 l=20n $ low cap, 5 ns to reset
Nrxn xn clk vdd vdd pmos_lvt nfin=1 l=20n $ low cap, 5 ns to reset
Nrdp dp clk vdd vdd pmos_lvt nfin=1 l=20n $ low cap, 5 ns to reset
Nrdn dn clk vdd vdd pmos_lvt nfin=1 l=20n $ low cap, 5 ns to reset

* SR latch, set by xp low
* The X inputs sit at the bottom of the stacks and are 1 fin, so the load on xp
* and xn is the same whichever state the latch holds. A state-dependent load
* there reads as hysteresis.
Npla dec xp vdd vdd pmos_lvt nfin=1 l=20n $ small load on xp
Npfa dec decb vdd vdd pmos_lvt nfin=1 l=20n $ feedback only
Nnfa dec decb sa vss nmos_lvt nfin=2 l=20n $ feedback on top
Nnla sa xp vss vss nmos_lvt nfin=1 l=20n $ small load on xp
Nplb decb xn vdd vdd pmos_lvt nfin=1 l=20n $ small load on xn
Npfb decb dec vdd vdd pmos_lvt nfin=1 l=20n $ feedback only
Nnfb decb dec sb vss nmos_lvt nfin=2 l=20n $ feedback on top
Nnlb sb xn vss vss nmos_lvt nfin=1 l=20n $ small load on xn

* auto-zero tie
Naz inp az inn vss nmos_lvt nfin=4 l=20n $ 2k at mid-rail against the detector

* offset trim, an auxiliary pair with its own tail in parallel with the input
* pair. Its gates take an offset-binary R-2R level on the p side against a fixed
* reference on the n side, so the trim is static and switches nothing on the
* integrating nodes. The separate tail keeps the pair's current off the input
* pair's source and makes the trim odd about code 0.
Ntaux taux clk vss vss nmos_lvt nfin=7 l=20n $ own tail, limits the trim current
Nauxp dp trp taux vss nmos_lvt nfin=20 l=200n $ low gm for its area, 1.8 mV sigma
Nauxn dn trn taux vss nmos_lvt nfin=20 l=200n $ low gm for its area, 1.8 mV sigma
Npt6 t6b t6 vdd vdd pmos_lvt nfin=2 l=20n $ x1 logic drive, matches the other legs
Nnt6 t6b t6 vss vss nmos_lvt nfin=2 l=20n $ x1 logic drive, matches the other legs

* R-2R ladder, legs 800k so the logic's output resistance stays under 0.5 %,
* which holds the code 63 to 64 step within half a code
Rterm r0 vss {800k*rscale}
Rleg0 t0 r0 {800k*rscale}
Rser1 r0 r1 {400k*rscale}
Rleg1 t1 r1 {800k*rscale}
Rser2 r1 r2 {400k*rscale}
Rleg2 t2 r2 {800k*rscale}
Rser3 r2 r3 {400k*rscale}
Rleg3 t3 r3 {800k*rscale}
Rser4 r3 r4 {400k*rscale}
Rleg4 t4 r4 {800k*rscale}
Rser5 r4 r5 {400k*rscale}
Rleg5 t5 r5 {800k*rscale}
Rser6 r5 trp {400k*rscale}
Rleg6 t6b trp {800k*rscale}

* 0.44 of the ladder around 0.78 vdd, 1.15 to 1.36 mV a code behind either
* detector, enough for a dead band of two codes to hold a QEC code inside it
* at ss_hot. The wide swing lets the trim pair run at a low gm, so its own
* mismatch is a small part of the offset. 314k against the ladder's 400k,
* with nothing to ground, puts code 0 at 0.78 vdd.
Rtpu vdd trp {314k*rscale}
Rtnu vdd trn {128k*rscale}
Rtnd trn vss {455k*rscale}
Ctp trp vss {2f*cscale} $ 176k source, the trim pair gate adds to it
Ctn trn vss {2f*cscale} $ 100k source, the trim pair gate adds to it

Cw_tail tail vss {cwire}
Cw_taux taux vss {cwire}
* Integration capacitance. It takes the precharge, PMOS and latch devices out of
* the offset, which they set when dp and dn fell within 10 ps.
Cdp dp vss {4f*cscale}
Cdn dn vss {4f*cscale}
Cw_dp dp vss {cwire}
Cw_dn dn vss {cwire}
Cw_xp xp vss {cwire}
Cw_xn xn vss {cwire}
Cw_sa sa vss {cwire}
Cw_sb sb vss {cwire}
Cw_dec dec vss {cwire}
Cw_decb decb vss {cwire}
Cw_t6b t6b vss {cwire}
Cw_r0 r0 vss {cwire}
Cw_r1 r1 vss {cwire}
Cw_r2 r2 vss {cwire}
Cw_r3 r3 vss {cwire}
Cw_r4 r4 vss {cwire}
Cw_r5 r5 vss {cwire}
Cw_trp trp vss {cwire}
Cw_trn trn vss {cwire}
.ends sacomp
