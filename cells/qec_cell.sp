* qec_cell: switched-load delay of both edges
.subckt qec_cell in out b5 b4 b3 b2 b1 b0 vdd vss

* two inverters, one loaded node each
* The loads on out engage late in a falling edge, at vdd less the PMOS
* threshold, and that point moves with the corner. A strong pull-down keeps
* that part of the edge short, so the rise and fall shift track over corners.
Np1 mid in vdd vdd pmos_lvt nfin=24 l=20n $ sets the LSB on mid, 24 fins for mismatch
Nn1 mid in vss vss nmos_lvt nfin=24 l=20n $ sets the LSB on mid, 24 fins for mismatch
Np2 out mid vdd vdd pmos_lvt nfin=40 l=20n $ evens rise and fall shift through bitdrv
Nn2 out mid vss vss nmos_lvt nfin=54 l=20n $ rise and fall shift equal over corners

* A load engages on the low part of a swing, and mid and out swing in
* opposite directions. Each bit loads both nodes alike, so rising and
* falling edges shift by about the same amount. Each bit line carries its
* loads' channel charge at every edge, so bit drivers must be sized in
* proportion to bit weight or the carries lose monotonicity. The loads are
* 252 nm long to keep the LSB behind inverters made wide for mismatch.
* Behind bitdrv the loaded lines move with that charge, which shortens the
* loaded phases' high time. Np2 sets the fall shift a little above the rise
* shift with ideal lines (benches/qec_cell.sp), so the two match behind
* bitdrv at tt.
Nm0 b0 mid b0 vdd pmos_lvt nfin=1 l=252n $ unit load
Nm1 b1 mid b1 vdd pmos_lvt nfin=2 l=252n $ 2 units
Nm2 b2 mid b2 vdd pmos_lvt nfin=4 l=252n $ 4 units
Nm3 b3 mid b3 vdd pmos_lvt nfin=8 l=252n $ 8 units
Nm4 b4 mid b4 vdd pmos_lvt nfin=16 l=252n $ 16 units
Nm5 b5 mid b5 vdd pmos_lvt nfin=32 l=252n $ 32 units
No0 b0 out b0 vdd pmos_lvt nfin=1 l=252n $ unit load
No1 b1 out b1 vdd pmos_lvt nfin=2 l=252n $ 2 units
No2 b2 out b2 vdd pmos_lvt nfin=4 l=252n $ 4 units
No3 b3 out b3 vdd pmos_lvt nfin=8 l=252n $ 8 units
No4 b4 out b4 vdd pmos_lvt nfin=16 l=252n $ 16 units
No5 b5 out b5 vdd pmos_lvt nfin=32 l=252n $ 32 units

Cw_mid mid vss {cwire}
Cw_out out vss {cwire}
.ends qec_cell
