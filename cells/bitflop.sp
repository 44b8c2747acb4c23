* bitflop: TSPC retiming flop for one code bit, positive edge, q follows d
.subckt bitflop ck d q vdd vss nout=1

* The three TSPC stages give not d, and the output inverter puts the
* polarity back, so the flop drops in between the logic and bitdrv.
* Every internal node is dynamic for half a period, which is fine on a
* clock that never stops.

* first stage, follows not d while ck is low
Np1 first_up d vdd vdd pmos_lvt nfin=1 l=20n $ light load on the logic
Np2 first ck first_up vdd pmos_lvt nfin=1 l=20n $ light load on the local clock
Nn1 first d vss vss nmos_lvt nfin=1 l=20n $ light load on the logic

* second stage, precharged while ck is low
Np3 precharge ck vdd vdd pmos_lvt nfin=1 l=20n $ precharge within a half period
Nn2 precharge first second_down vss nmos_lvt nfin=2 l=20n $ fast evaluate, short output glitch
Nn3 second_down ck vss vss nmos_lvt nfin=2 l=20n $ fast evaluate, short output glitch

* third stage, drives not d while ck is high
Np4 qb precharge vdd vdd pmos_lvt nfin=2 l=20n $ into the output inverter
Nn4 qb ck third_down vss nmos_lvt nfin=2 l=20n $ into the output inverter
Nn5 third_down precharge vss vss nmos_lvt nfin=2 l=20n $ into the output inverter

* output, fanout about 4 into the bitdrv input of this bit
Npo q qb vdd vdd pmos_lvt nfin={nout} l=20n $ set per bit by its bitdrv gate
Nno q qb vss vss nmos_lvt nfin={nout} l=20n $ set per bit by its bitdrv gate

Cw_first first vss {cwire}
Cw_first_up first_up vss {cwire}
Cw_precharge precharge vss {cwire}
Cw_second_down second_down vss {cwire}
Cw_qb qb vss {cwire}
Cw_third_down third_down vss {cwire}
Cw_q q vss {cwire}
.ends bitflop
