.subckt reg vctrl vreg vbn en vdd vss
Nsense mirror vreg tail vss nmos_lvt nfin=4 $ senses vreg
Nref drive vctrl tail vss nmos_lvt nfin=4 $ reference side
Npass vreg drive vdd vdd pmos_slvt nfin=8 $ pass
.ends reg
