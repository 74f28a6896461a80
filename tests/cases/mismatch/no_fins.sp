.subckt broken in out vdd vss
Nmissing out in vss vss nmos_lvt l=42n
.ends broken
