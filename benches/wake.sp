wake from settled standby, the pump and dac on, the regulator, ring, buffer and preset started as the logic starts them
* benches/wake.py puts the corner's header, the blocks, the kit cell and the bench drivers after this title and
* sets the parameters below

.param supply=1
.param vctrl_start=0.39 vc1_start=0.39
.param band0=0 band1=0 band2=0
.param icp0=0 icp1=0 icp2=0 icp3=0 icp4=0
.param d0=0 d1=0 d2=0 d3=0 d4=0 d5=0
.param edge=0.5n
.param tstop=100n tstep=5p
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

* static levels through 1 kohm: codes kept from standby, presetc1 low, comparator clock and swap low
Vhigh high_source 0 {vdd*supply}
Rhigh high_source high 1k
Rlow low 0 1k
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

* the wake: the pump and the dac stay on through standby, and the logic's request cycle raises reg_en and preset,
* each from its own gate
Vwake wake 0 pwl(0 0 {edge} 0 {edge+20p} {vdd*supply})
Xdrive_reg wake reg_en vdd 0 driver
Xdrive_preset wake preset vdd 0 driver

* the detector stays in reset through the wake and holds up and dn low and their complements high
Xcp low high low high vctrl ibias icp0 icp1 icp2 icp3 icp4 high vbn vdd 0 cp
Xlf vctrl vc1 0 lf
Xdac d0 d1 d2 d3 d4 d5 high preset low vctrl vc1 tap vref vdd 0 dac
Xtsense vctrl low high vref cmp_inp vdd 0 tsense
Xcmp cmp_inp tap low low cmp_outp cmp_outn vdd 0 cmp
Xreg vctrl vreg vbn reg_en vdd 0 reg
Xring vreg band0 band1 band2 outp outn 0 ring
Xbuf outp outn clkout clkdiv vdd 0 buf
Cw_vctrl vctrl 0 {cwire}
Cw_vc1 vc1 0 {cwire}
Cw_tap tap 0 {cwire}
Cw_cmp_inp cmp_inp 0 {cwire}
Cw_outp outp 0 {cwire}
Cw_outn outn 0 {cwire}

* tile clock load, a BUFx12f input and 10 fF of wire
Xtile 0 vdd clkout tile BUFx12f_ASAP7_75t_R
Cwire_tile clkout 0 {10f*cscale}
Ctile tile 0 20f

* divider at N = 12 held in reset, and fb on the detector's edge cell
Xdivider clkdiv high low low high high fb vdd 0 div
Cfb fb 0 {1f*cscale}

* the held nodes where standby left them, floating behind the parked buffer; a switch holds them there for the
* operating point and opens 0.4 ns before the wake
Vheld_vctrl held_vctrl 0 {vctrl_start}
Vheld_vc1 held_vc1 0 {vc1_start}
Vopen open 0 pwl(0 {vdd} 0.1n 0)
Shold_vctrl held_vctrl vctrl open 0 hold
Shold_vc1 held_vc1 vc1 open 0 hold
.model hold sw vt=0.35 vh=0.05 ron=1 roff=1e18

* the standby operating point needs more than the default 100 newton iterations, a guess for the bias input and
* the rail, and 10 gohm on every node for the divider at -40 c (doc/notes/div-ff-operating-point.md), 40 pa on
* vctrl, under 5 uv over the run
.options method=gear itl1=1000 rshunt=1e10
.nodeset v(ibias)=0.22 v(vbn)=0.21 v(vreg)=0.1

.control
save v(wake) v(reg_en) v(vbn) v(vreg) v(vctrl) v(vc1) v(tap) v(outp) v(outn) v(clkout) v(xcp.dump)
tran $&tstep $&tstop 0 $&tstep
wrdata wake.txt v(reg_en) v(vbn) v(vreg) v(vctrl) v(vc1) v(tap) v(outp) v(outn) v(clkout) v(xcp.dump)
rusage totiter traniter tranpoints
echo coctile_run_complete
.endc
.end
