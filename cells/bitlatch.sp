* bitlatch: one code bit held on its bitdrv inverter's input, written by a load pulse
.subckt bitlatch d x line pulse pulse_n vdd vss npass=1

* The bitdrv inverter that x drives is the latch's forward half, and the
* keeper closes the loop from its bit line. The pass gate scales with the
* inverter's gate, so every bit moves in the same time, and the keeper stays
* weak against the smallest pass gate.
Nnp d pulse x vss nmos_lvt nfin={npass} l=20n $ by bit weight, as the bitdrv gate
Npp d pulse_n x vdd pmos_lvt nfin={npass} l=20n $ by bit weight, as the bitdrv gate
Npk x line vdd vdd pmos_lvt nfin=1 l=60n $ keeper, a third of one pass fin
Nnk x line vss vss nmos_lvt nfin=1 l=60n $ keeper, a third of one pass fin

Cw_x x vss {cwire}
.ends bitlatch
