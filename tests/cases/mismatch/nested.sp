* two cells, one with a weighted subcircuit used twice; the third cell is not seeded

.subckt unit a b vss weight=1
Nsource a b vss vss nmos_lvt nfin={4*weight} l=42n $ four fins a unit
Nswitch b a vss vss nmos_lvt nfin=1 delvtrand=0.5
.ends unit

.subckt pair in out vdd vss
Nleft out in vss vss nmos_lvt nfin=4 $ left half
Xone in out vss unit weight=1
Xtwo in out vss unit weight=4
.ends pair

.subckt plain in out vdd vss
Nup out in vdd vdd pmos_lvt nfin=2
Ndown out in vss vss nmos_lvt nfin=2
.ends plain

.subckt other in out vdd vss
Nkept out in vss vss nmos_lvt nfin=1
.ends other
