mismatch bench, PFD pulse widths with coincident inputs
* benches/mismatch.py puts the corner's header and the seeded blocks after this title

.csparam half={vdd/2}

* the drivers are the bench's, so they stay nominal
.subckt driver in out vdd vss
Np1 mid in vdd vdd pmos_lvt nfin=2
Nn1 mid in vss vss nmos_lvt nfin=2
Np2 out mid vdd vdd pmos_lvt nfin=3
Nn2 out mid vss vss nmos_lvt nfin=3
Cw_mid mid vss {cwire}
.ends driver

Vsupply vdd 0 {vdd}

* ref and fb rise together at 1 ns through two-inverter drivers; rst falls at 0.3 ns
Vref ref_source 0 pwl(0 0 0.99n 0 1.01n {vdd} 1.59n {vdd} 1.61n 0)
Vfb fb_source 0 pwl(0 0 0.99n 0 1.01n {vdd} 1.59n {vdd} 1.61n 0)
Vrst rst_source 0 pwl(0 {vdd} 0.29n {vdd} 0.31n 0)
Xref_driver ref_source ref vdd 0 driver
Xfb_driver fb_source fb vdd 0 driver
Xrst_driver rst_source rst vdd 0 driver
Xpfd ref fb rst up upb dn dnb vdd 0 pfd

* pump switch gates, two nmos_lvt nfin=2 on every output
Nload_up_1 0 up 0 0 nmos_lvt nfin=2
Nload_up_2 0 up 0 0 nmos_lvt nfin=2
Nload_upb_1 0 upb 0 0 nmos_lvt nfin=2
Nload_upb_2 0 upb 0 0 nmos_lvt nfin=2
Nload_dn_1 0 dn 0 0 nmos_lvt nfin=2
Nload_dn_2 0 dn 0 0 nmos_lvt nfin=2
Nload_dnb_1 0 dnb 0 0 nmos_lvt nfin=2
Nload_dnb_2 0 dnb 0 0 nmos_lvt nfin=2

.control
save v(up) v(upb) v(dn) v(dnb)
tran 1p 2.2n 0 1p
meas tran up_width trig v(up) val=$&half rise=1 targ v(up) val=$&half fall=1
meas tran upb_width trig v(upb) val=$&half fall=1 targ v(upb) val=$&half rise=1
meas tran dn_width trig v(dn) val=$&half rise=1 targ v(dn) val=$&half fall=1
meas tran dnb_width trig v(dnb) val=$&half fall=1 targ v(dnb) val=$&half rise=1
echo "up_width = $&up_width"
echo "upb_width = $&upb_width"
echo "dn_width = $&dn_width"
echo "dnb_width = $&dnb_width"
echo coctile_run_complete
.endc
.end
