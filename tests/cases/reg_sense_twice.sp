.subckt reg vctrl vreg vbn en vdd vss
Nsense mirror vreg tail vss nmos_lvt nfin=4 $ senses vreg
Nsense_copy mirror vreg tail vss nmos_lvt nfin=4 $ a second gate on vreg
Npass vreg drive vdd vdd pmos_slvt nfin=8 $ pass
.ends reg
