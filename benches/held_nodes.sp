held nodes in standby, the filter with everything that hangs on vctrl and vc1, the pump and the dac on
* benches/wake.py puts the corner's header and the blocks after this title and sets the parameters below

.param level=0.39
.param supply=1
* preset low, as in standby: the dac's buffer is parked and both nodes float; high: the buffer holds them at the
* code's tap
.param preset=0
.param band0=0 band1=0 band2=0
.param icp0=0 icp1=0 icp2=0 icp3=0 icp4=0
.param d0=0 d1=0 d2=0 d3=0 d4=0 d5=0
.param hold=100u
.csparam hold={hold}

* supply, bias and reference inputs through their source impedances
Vsupply vdd 0 {vdd*supply}
Iibias vdd ibias 10u
Ribias vdd ibias 10meg
Cibias ibias 0 {100f*cscale}
Vreference vref_source 0 0.5
Rreference vref_source vref 100
Creference vref 0 2p
Cw_vref vref 0 {cwire}

* static logic levels of standby through 1 kohm: pump and dac enabled, regulator off, codes kept
Vhigh high_source 0 {vdd*supply}
Rhigh high_source high_pin 1k
Rlow low 0 1k
Vpreset preset_source 0 {preset*vdd*supply}
Rpreset preset_source preset_pin 1k
Vband0 band0_source 0 {band0*vdd*supply}
Rband0 band0_source band0 1k
Vband1 band1_source 0 {band1*vdd*supply}
Rband1 band1_source band1 1k
Vband2 band2_source 0 {band2*vdd*supply}
Rband2 band2_source band2 1k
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
Vd0 d0_source 0 {d0*vdd*supply}
Rd0 d0_source d0 1k
Vd1 d1_source 0 {d1*vdd*supply}
Rd1 d1_source d1 1k
Vd2 d2_source 0 {d2*vdd*supply}
Rd2 d2_source d2 1k
Vd3 d3_source 0 {d3*vdd*supply}
Rd3 d3_source d3 1k
Vd4 d4_source 0 {d4*vdd*supply}
Rd4 d4_source d4 1k
Vd5 d5_source 0 {d5*vdd*supply}
Rd5 d5_source d5 1k

* one zero-volt source on each block's pin of the held nodes reads the current the block takes from them; the
* comparator's reads the temperature sensor's select with it
Vpump_meter vctrl pump_vctrl 0
Vreg_meter vctrl reg_vctrl 0
Vcmp_meter vctrl cmp_vctrl 0
Vdac_meter vctrl dac_vctrl 0
Vdac_c1_meter vc1 dac_vc1 0

* the detector in reset holds up and dn low and their complements high, so every source and sink runs into the
* dump node, which the follower holds at vctrl
Xcp low high_pin low high_pin pump_vctrl ibias icp0 icp1 icp2 icp3 icp4 high_pin vbn vdd 0 cp
Xlf vctrl vc1 0 lf
Xdac d0 d1 d2 d3 d4 d5 high_pin preset_pin low dac_vctrl dac_vc1 tap vref vdd 0 dac
Xreg reg_vctrl vreg vbn low vdd 0 reg
Xring vreg band0 band1 band2 outp outn 0 ring
* the sensor's enable is the dac's, as in the ip
Xtsense cmp_vctrl low high_pin vref cmp_inp vdd 0 tsense
Xcmp cmp_inp tap low low cmp_outp cmp_outn vdd 0 cmp
Cw_vctrl vctrl 0 {cwire}
Cw_vc1 vc1 0 {cwire}
Cw_tap tap 0 {cwire}
Cw_cmp_inp cmp_inp 0 {cwire}

* with the buffer parked both held nodes start at the level: a switch holds them there for the operating point
* and opens at the start of the hold; with the buffer holding, the switches stay open and the buffer sets them
Vlevel level 0 {level}
Vopen open 0 pwl(0 {vdd*(1-preset)} 0.1n 0)
Shold_vctrl level vctrl open 0 hold
Shold_vc1 level vc1 open 0 hold
.model hold sw vt=0.35 vh=0.05 ron=1 roff=1e18

* in standby the rail and the band plates float but for leakage, so every node gets 1 tohm to ground, 0.4 pa on
* vctrl, and the operating point needs more than the default 100 newton iterations
.options method=gear itl1=1000 rshunt=1e12

.control
tran 10n $&hold 0 1u
meas tran vctrl_start find v(vctrl) at=0
meas tran vc1_start find v(vc1) at=0
meas tran vctrl_end find v(vctrl) at=$&hold
meas tran vc1_end find v(vc1) at=$&hold
meas tran pump_start find i(vpump_meter) at=0
meas tran reg_start find i(vreg_meter) at=0
meas tran cmp_start find i(vcmp_meter) at=0
meas tran dac_start find i(vdac_meter) at=0
meas tran dac_c1_start find i(vdac_c1_meter) at=0
meas tran pump_end find i(vpump_meter) at=$&hold
meas tran reg_end find i(vreg_meter) at=$&hold
meas tran cmp_end find i(vcmp_meter) at=$&hold
meas tran dac_end find i(vdac_meter) at=$&hold
meas tran dac_c1_end find i(vdac_c1_meter) at=$&hold
meas tran vreg_standby find v(vreg) at=$&hold
meas tran vbn_standby find v(vbn) at=$&hold
meas tran dump_standby find v(xcp.dump) at=$&hold
print vctrl_start vc1_start vctrl_end vc1_end
print pump_start reg_start cmp_start dac_start dac_c1_start
print pump_end reg_end cmp_end dac_end dac_c1_end
print vreg_standby vbn_standby dump_standby
* the standby state at the end of the hold, the starting guess of the wake's preset and start-up runs
wrnodev standby.txt
rusage totiter traniter tranpoints
echo coctile_run_complete
.endc
.end
