* bench drivers of the loop decks

* two inverters for the reference, release and feedback paths, the pfd bench's driver with a stronger output
* for the pfd and divider inputs; kit cells with their extracted networks cut the time step at every edge
.subckt driver in out vdd vss
Np1 mid in vdd vdd pmos_lvt nfin=2 $ input stage, a light load on the source
Nn1 mid in vss vss nmos_lvt nfin=2 $ input stage
Np2 out mid vdd vdd pmos_lvt nfin=4 $ drives the pfd and divider reset inputs with wire in about 10 ps
Nn2 out mid vss vss nmos_lvt nfin=4 $ output stage
Cw_mid mid vss {cwire}
Cw_out out vss {cwire}
.ends driver
