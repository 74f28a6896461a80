pfd bench, reset pulse, skew, dead zone and rst on the pump's switch array
* benches/pfd.py puts the corner's header and the pfd and cp blocks after this title and sets the parameters below

* ref rises every period from start; fbk is the offset of fb's edge in cycle k from ref's: two cycles held in
* reset, the first edges after the release, the dead-zone sweep, zero, the cycle that rst clears and the one after
.param start=1n
.param period=2n
.param edge=20p
.param high=0.6n
.param cycles=18
.param fb0=300p
.param fb1=300p
.param fb2=300p
.param fb3=-300p
.param fb4=-20p
.param fb5=-16p
.param fb6=-12p
.param fb7=-8p
.param fb8=-4p
.param fb9=0
.param fb10=4p
.param fb11=8p
.param fb12=12p
.param fb13=16p
.param fb14=20p
.param fb15=0
.param fb16=800p
.param fb17=-400p
* rst falls at release, rises at clear and falls again at unclear
.param release=3.3n
.param clear=33.3n
.param unclear=34.2n
* the pump at the heavier of its codes for the detector, its output held at the lock level
.param level=0.399
.param c0=1
.param c1=1
.param c2=1
.param c3=1
.param c4=1
.csparam stop={start+cycles*period}

.subckt driver in out vdd vss
Np1 mid in vdd vdd pmos_lvt nfin=2
Nn1 mid in vss vss nmos_lvt nfin=2
Np2 out mid vdd vdd pmos_lvt nfin=3
Nn2 out mid vss vss nmos_lvt nfin=3
Cw_mid mid vss {cwire}
.ends driver

Vsupply vdd 0 {vdd}
Vdetector vdd_pfd 0 {vdd}

* inputs through two-inverter drivers; fb is one single pulse a cycle, the sources in series
Vref ref_source 0 pulse(0 {vdd} {start-edge/2} {edge} {edge} {high-edge} {period})
Vfb0 fb_source fb_1 pulse(0 {vdd} {start+0*period+fb0-edge/2} {edge} {edge} {high-edge} 1)
Vfb1 fb_1 fb_2 pulse(0 {vdd} {start+1*period+fb1-edge/2} {edge} {edge} {high-edge} 1)
Vfb2 fb_2 fb_3 pulse(0 {vdd} {start+2*period+fb2-edge/2} {edge} {edge} {high-edge} 1)
Vfb3 fb_3 fb_4 pulse(0 {vdd} {start+3*period+fb3-edge/2} {edge} {edge} {high-edge} 1)
Vfb4 fb_4 fb_5 pulse(0 {vdd} {start+4*period+fb4-edge/2} {edge} {edge} {high-edge} 1)
Vfb5 fb_5 fb_6 pulse(0 {vdd} {start+5*period+fb5-edge/2} {edge} {edge} {high-edge} 1)
Vfb6 fb_6 fb_7 pulse(0 {vdd} {start+6*period+fb6-edge/2} {edge} {edge} {high-edge} 1)
Vfb7 fb_7 fb_8 pulse(0 {vdd} {start+7*period+fb7-edge/2} {edge} {edge} {high-edge} 1)
Vfb8 fb_8 fb_9 pulse(0 {vdd} {start+8*period+fb8-edge/2} {edge} {edge} {high-edge} 1)
Vfb9 fb_9 fb_10 pulse(0 {vdd} {start+9*period+fb9-edge/2} {edge} {edge} {high-edge} 1)
Vfb10 fb_10 fb_11 pulse(0 {vdd} {start+10*period+fb10-edge/2} {edge} {edge} {high-edge} 1)
Vfb11 fb_11 fb_12 pulse(0 {vdd} {start+11*period+fb11-edge/2} {edge} {edge} {high-edge} 1)
Vfb12 fb_12 fb_13 pulse(0 {vdd} {start+12*period+fb12-edge/2} {edge} {edge} {high-edge} 1)
Vfb13 fb_13 fb_14 pulse(0 {vdd} {start+13*period+fb13-edge/2} {edge} {edge} {high-edge} 1)
Vfb14 fb_14 fb_15 pulse(0 {vdd} {start+14*period+fb14-edge/2} {edge} {edge} {high-edge} 1)
Vfb15 fb_15 fb_16 pulse(0 {vdd} {start+15*period+fb15-edge/2} {edge} {edge} {high-edge} 1)
Vfb16 fb_16 fb_17 pulse(0 {vdd} {start+16*period+fb16-edge/2} {edge} {edge} {high-edge} 1)
Vfb17 fb_17 0 pulse(0 {vdd} {start+17*period+fb17-edge/2} {edge} {edge} {high-edge} 1)
Vrst rst_source 0 pwl(0 {vdd} {release-edge/2} {vdd} {release+edge/2} 0 {clear-edge/2} 0 {clear+edge/2} {vdd}
+ {unclear-edge/2} {vdd} {unclear+edge/2} 0)
Xref_driver ref_source ref vdd 0 driver
Xfb_driver fb_source fb vdd 0 driver
Xrst_driver rst_source rst vdd 0 driver
Xpfd ref fb rst up upb dn dnb vdd_pfd 0 pfd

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
save v(ref) v(fb) v(rst) v(up) v(upb) v(dn) v(dnb) i(vdetector)
tran 1p $&stop 0 1p
meas tran detector_current avg i(vdetector) from=0 to=$&stop
echo "detector_current = $&detector_current"
wrdata waves.txt v(ref) v(fb) v(rst) v(up) v(upb) v(dn) v(dnb)
echo coctile_run_complete
.endc
.end
