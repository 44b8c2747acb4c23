* blocks_cell: small cells for the mismatch copy tests
.subckt pair in out vdd vss
Np out in vdd vdd pmos_lvt nfin=3 l=20n $ reference size
Nn out in vss vss nmos_lvt nfin=12 l=20n
Nl vss out vss vdd pmos_lvt nfin=1 l=120n $ long load
Cw_out out vss {cwire}
.ends pair

.subckt other in out vdd vss
Nn out in vss vss nmos_lvt nfin=2 l=20n
.ends other

.subckt nosize in out vdd vss
Nn out in vss vss nmos_lvt l=20n
.ends nosize
