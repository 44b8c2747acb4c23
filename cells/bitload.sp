* bitload: bitflop that takes a new code bit only while load is high
.subckt bitload ck load load_n d q vdd vss nout=1

* The logic holds its code steady around every load pulse, and load itself
* is one bit retimed once a clock, so a skewed code can never be caught
* half changed.
Nnd pick load d vss nmos_lvt nfin=1 l=20n $ into one flop input
Npd d load_n pick vdd pmos_lvt nfin=1 l=20n $ into one flop input
Nnq pick load_n q vss nmos_lvt nfin=1 l=20n $ holds the flop's own bit
Npq q load pick vdd pmos_lvt nfin=1 l=20n $ holds the flop's own bit
xflop ck pick q vdd vss bitflop nout={nout}
Cw_pick pick vss {cwire}
.ends bitload
