.subckt sized in out vdd vss
Ndevice out in vss vss nmos_lvt nfin={2*width}
.ends sized
