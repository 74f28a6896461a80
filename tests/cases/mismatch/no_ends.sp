.subckt open in out vdd vss
Ndevice out in vss vss nmos_lvt nfin=2
