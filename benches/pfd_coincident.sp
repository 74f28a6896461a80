pfd bench, pulse widths with coincident inputs on the pump's switch array
* benches/model.py, benches/loop.py and benches/mismatch.py put the corner's header and the blocks after this title

* the pump at the heavier of its codes for the detector, its output held at the lock level
.param level=0.399
.param c0=1
.param c1=1
.param c2=1
.param c3=1
.param c4=1
.csparam half={vdd/2}

* the drivers are the bench's, so they stay nominal in the mismatch run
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

* the pump as the loop decks bias it, from a 10 uA source with 10 Mohm and 100 fF of pin and route
Ibias vdd ibias 10u
Rbias vdd ibias 10meg
Cbias ibias 0 {100f*cscale}
Vcode0 icp0 0 {c0*vdd}
Vcode1 icp1 0 {c1*vdd}
Vcode2 icp2 0 {c2*vdd}
Vcode3 icp3 0 {c3*vdd}
Vcode4 icp4 0 {c4*vdd}
Xcp up upb dn dnb vctrl ibias icp0 icp1 icp2 icp3 icp4 vdd vbn vdd 0 cp
Vlevel vctrl 0 {level}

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
