wake preset from the held level to the release, the dac, its preset buffer, the filter, the pump and the regulator
* benches/wake.py puts the corner's header, the blocks and the bench drivers after this title and sets the
* parameters below

.param supply=1
.param vctrl_start=0.39 vc1_start=0.39
.param icp0=0 icp1=0 icp2=0 icp3=0 icp4=0
* the code held in standby, and the target code that the request cycle loads
.param h0=0 h1=0 h2=0 h3=0 h4=0 h5=0
.param d0=0 d1=0 d2=0 d3=0 d4=0 d5=0
.param edge=0.5n release=68n after=1n
.param tstep=100p
.param tstop={edge+release+after}
.csparam tstop={tstop}
.csparam tstep={tstep}

* supply, bias and reference inputs through their source impedances
Vsupply vdd 0 {vdd*supply}
Iibias vdd ibias 10u
Ribias vdd ibias 10meg
Cibias ibias 0 {100f*cscale}
Vreference vref_source 0 0.5
Rreference vref_source vref 100
Creference vref 0 2p
Cw_vref vref 0 {cwire}

* static levels through 1 kohm: pump and dac enabled through standby, pump code kept, presetc1 low
Vhigh high_source 0 {vdd*supply}
Rhigh high_source high 1k
Rlow low 0 1k
Vicp0 icp0_source 0 {icp0*vdd*supply}
Ricp0 icp0_source icp0 1k
Vicp1 icp1_source 0 {icp1*vdd*supply}
Ricp1 icp1_source icp1 1k
Vicp2 icp2_source 0 {icp2*vdd*supply}
Ricp2 icp2_source icp2 1k
Vicp3 icp3_source 0 {icp3*vdd*supply}
Ricp3 icp3_source icp3 1k
Vicp4 icp4_source 0 {icp4*vdd*supply}
Ricp4 icp4_source icp4 1k

* the request cycle's edge raises reg_en and preset and loads the target code in place of the held one; the
* release edge takes preset low
Vd0 d0_source 0 pwl(0 {h0*vdd*supply} {edge} {h0*vdd*supply} {edge+20p} {d0*vdd*supply})
Rd0 d0_source d0 1k
Vd1 d1_source 0 pwl(0 {h1*vdd*supply} {edge} {h1*vdd*supply} {edge+20p} {d1*vdd*supply})
Rd1 d1_source d1 1k
Vd2 d2_source 0 pwl(0 {h2*vdd*supply} {edge} {h2*vdd*supply} {edge+20p} {d2*vdd*supply})
Rd2 d2_source d2 1k
Vd3 d3_source 0 pwl(0 {h3*vdd*supply} {edge} {h3*vdd*supply} {edge+20p} {d3*vdd*supply})
Rd3 d3_source d3 1k
Vd4 d4_source 0 pwl(0 {h4*vdd*supply} {edge} {h4*vdd*supply} {edge+20p} {d4*vdd*supply})
Rd4 d4_source d4 1k
Vd5 d5_source 0 pwl(0 {h5*vdd*supply} {edge} {h5*vdd*supply} {edge+20p} {d5*vdd*supply})
Rd5 d5_source d5 1k
Vwake wake 0 pwl(0 0 {edge} 0 {edge+20p} {vdd*supply})
Vpreset_wake preset_wake 0 pwl(0 0 {edge} 0 {edge+20p} {vdd*supply} {edge+release} {vdd*supply}
+ {edge+release+20p} 0)
Xdrive_reg wake reg_en vdd 0 driver
Xdrive_preset preset_wake preset vdd 0 driver

* the detector stays in reset through the wake and holds up and dn low and their complements high
Xcp low high low high vctrl ibias icp0 icp1 icp2 icp3 icp4 high vbn vdd 0 cp
Xlf vctrl vc1 0 lf
Xdac d0 d1 d2 d3 d4 d5 high preset low vctrl vc1 tap vref vdd 0 dac
* the regulator's input and its tail on vbn; its standing load holds the rail without the ring
Xreg vctrl vreg vbn reg_en vdd 0 reg
Cw_vctrl vctrl 0 {cwire}
Cw_vc1 vc1 0 {cwire}
Cw_tap tap 0 {cwire}

* the held nodes where standby left them, floating behind the parked buffer; a switch holds them there for the
* operating point and opens 0.4 ns before the wake
Vheld_vctrl held_vctrl 0 {vctrl_start}
Vheld_vc1 held_vc1 0 {vc1_start}
Vopen open 0 pwl(0 {vdd} 0.1n 0)
Shold_vctrl held_vctrl vctrl open 0 hold
Shold_vc1 held_vc1 vc1 open 0 hold
.model hold sw vt=0.35 vh=0.05 ron=1 roff=1e18

.options method=trap chgtol=1e-18 itl1=1000 rshunt=1e10
.nodeset v(ibias)=0.22 v(vbn)=0.21 v(vreg)=0.1

.control
save v(reg_en) v(vbn) v(vreg) v(vctrl) v(vc1) v(tap) v(xcp.dump) v(preset)
tran $&tstep $&tstop 0 $&tstep
wrdata preset.txt v(reg_en) v(vbn) v(vreg) v(vctrl) v(vc1) v(tap) v(xcp.dump) v(preset)
rusage totiter traniter tranpoints
echo coctile_run_complete
.endc
.end
