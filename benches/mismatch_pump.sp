mismatch bench, pump UP and DN currents at the locked level
* benches/mismatch.py puts the corner's header, the seeded blocks and the bias source after this title and sets the
* parameters below

.param level=0.399
.param c0=1
.param c1=0
.param c2=0
.param c3=1
.param c4=0

* one copy sources with UP on, the other sinks with DN on; both are the same seeded pump
Vdd vdd 0 {vdd}
Xup_bias ibias_up vdd 0 bias_source
Xdn_bias ibias_dn vdd 0 bias_source
Vcode0 icp0 0 {c0*vdd}
Vcode1 icp1 0 {c1*vdd}
Vcode2 icp2 0 {c2*vdd}
Vcode3 icp3 0 {c3*vdd}
Vcode4 icp4 0 {c4*vdd}
Xup vdd 0 0 vdd out_up ibias_up icp0 icp1 icp2 icp3 icp4 vdd vbn_up vdd 0 cp
Xdn 0 vdd vdd 0 out_dn ibias_dn icp0 icp1 icp2 icp3 icp4 vdd vbn_dn vdd 0 cp
Vup out_up 0 {level}
Vdn out_dn 0 {level}

.control
op
let icp_up = i(vup)
let icp_dn = -i(vdn)
echo "icp_up = $&icp_up"
echo "icp_dn = $&icp_dn"
echo coctile_run_complete
.endc
.end
